| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst-case resolution-limited self-interference cancellation over every code | at least 25 | 27.093 | dB | tt temp=27 | 27.093 | 27.093 | met |
| in-band IIP3 at full code, 2.4 GHz LO, ideal virtual grounds | at least 10 | 14.883 | dBm | tt temp=27 | 14.883 | 16 | met |
| worst slice-weight error, every one of 3 fixed-seed Monte Carlo samples | at most 0.5 | 0.0211 | LSB | tt temp=27 sample 1 | 0.0072 | 0.0211 | met |
| full-code gain spread across the four rotator quadrants | at most 0.3 | 1.0261e-06 | dB | tt temp=27 | 4e-12 | 1.0261e-06 | met |
| LO-driver supply current at 2.4 GHz | at most 10 | 9.1671 | mA | tt temp=-40 | 8.3353 | 9.1671 | met |
| VM area, 0.08 mm2 | at most 80000 | 51980 | um2 | the bounding box of vm | 51980 | 51980 | met |
| share of the LO period that the narrowest of the four mixer phases spends above half the supply (25%-duty four-phase LO) | at least 20 | 22.864 | % | tt temp=27 | 22.864 | 23.4 | met |
| longest time that two adjacent mixer phases are both above half the supply in one LO period | at most 4 | 1.5 | ps | ss temp=27 | 0 | 1.5 | met |
| in-band IIP3 at full code, 2.4 GHz LO, ideal virtual grounds | at least 20 | 14.883 | dBm | tt temp=27 | 14.883 | 16 | missed (stretch) |
| noise figure that the VM adds to the receiver at full code | no limit | 3.5053 | dB | tt temp=-40 | 3.36 | 3.5053 | measured (stretch) |
