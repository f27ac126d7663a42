* LO driver bench: four phases from ideal quadrature clocks into their gate and wire load
* herds sets flo, cload, enable and cycles on the first .param line and includes the driver netlist

.param flo=2.4e9 cload=328f enable=1.2 cycles=5
.param vsupply=1.2 tedge=20p period={1/flo} high={period/2-tedge}

vvdd_lo vdd_lo 0 {vsupply}
ven en 0 {enable}
vlo0 lo_0 0 pulse(0 {vsupply} 0 {tedge} {tedge} {high} {period})
vlo90 lo_90 0 pulse(0 {vsupply} {period/4} {tedge} {tedge} {high} {period})
vlo180 lo_180 0 pulse(0 {vsupply} {period/2} {tedge} {tedge} {high} {period})
vlo270 lo_270 0 pulse(0 {vsupply} {3*period/4} {tedge} {tedge} {high} {period})

xlo0 lo_0 en nlo_3 nlo_0 ph_0 vdd_lo 0 vm_lo_driver
xlo1 lo_90 en nlo_0 nlo_1 ph_1 vdd_lo 0 vm_lo_driver
xlo2 lo_180 en nlo_1 nlo_2 ph_2 vdd_lo 0 vm_lo_driver
xlo3 lo_270 en nlo_2 nlo_3 ph_3 vdd_lo 0 vm_lo_driver

cph0 ph_0 0 {cload}
cph1 ph_1 0 {cload}
cph2 ph_2 0 {cload}
cph3 ph_3 0 {cload}

.tran 1p {cycles*period}

.control
set wr_singlescale
set wr_vecnames
run
linearize v(ph_0) v(ph_1) v(ph_2) v(ph_3) i(vvdd_lo)
wrdata pulses.txt v(ph_0) v(ph_1) v(ph_2) v(ph_3) i(vvdd_lo)
let points = length(time)
print points
.endc
.end
