| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst-case resolution-limited self-interference cancellation over every code | at least 25 | 27.092 | dB | ff temp=85 | 27.092 | 27.093 | met |
| in-band IIP3 at full code, 2.4 GHz LO, ideal virtual grounds | at least 10 | 12.639 | dBm | ss temp=85 | 12.639 | 19.005 | met |
| worst slice-weight error, every one of 40 fixed-seed Monte Carlo samples | at most 0.5 | 0.029212 | LSB | tt temp=-40 sample 27 | 0.0044048 | 0.029212 | met |
| full-code gain spread across the four rotator quadrants | at most 0.3 | 2.466e-09 | dB | ss temp=-40 | 4.0212e-12 | 2.466e-09 | met |
| LO-driver supply current at 2.4 GHz | at most 10 | 8.8687 | mA | ff temp=-40 | 7.7717 | 8.8687 | met |
| VM area, 0.08 mm2 | at most 80000 | 53238 | um2 | the bounding box of vm | 53238 | 53238 | met |
| share of the LO period that the narrowest of the four mixer phases spends above half the supply (25%-duty four-phase LO) | at least 20 | 22.956 | % | ss temp=85 | 22.956 | 24.226 | met |
| longest time that two adjacent mixer phases are both above half the supply in one LO period | at most 4 | 0 | ps | tt temp=-40 | 0 | 0 | met |
| wanted tone over its image at full code; above 27 dB the image does not limit the analog cancellation | at least 27 | 34.175 | dB | ss temp=85 | 34.175 | 49.881 | met |
| in-band IIP3 at full code, 2.4 GHz LO, ideal virtual grounds | at least 20 | 12.639 | dBm | ss temp=85 | 12.639 | 19.005 | missed (stretch) |
| noise figure that the VM adds to the receiver at full code | no limit | 3.5053 | dB | tt temp=-40 | 3.3153 | 3.6254 | measured (stretch) |
