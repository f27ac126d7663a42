* LO driver bench: four phases from ideal quadrature clocks into the VM's mixer switches and the LO wire
* herds sets the first .param line and the stop time of tran, and includes the driver netlist

.param flo=2.4e9 cwire0=100f cwire1=100f cwire2=100f cwire3=100f enable=1.2 vcm=0.15 switch_w=2.18u switch_l=0.13u switch_ng=1 gates=62
.param vsupply=1.2 tedge=20p period={1/flo} high={period/2-tedge}

vvdd_lo vdd_lo 0 {vsupply}
ven en 0 {enable}
vvcm vcm 0 {vcm}
vlo0 lo_0 0 pulse(0 {vsupply} 0 {tedge} {tedge} {high} {period})
vlo90 lo_90 0 pulse(0 {vsupply} {period/4} {tedge} {tedge} {high} {period})
vlo180 lo_180 0 pulse(0 {vsupply} {period/2} {tedge} {tedge} {high} {period})
vlo270 lo_270 0 pulse(0 {vsupply} {3*period/4} {tedge} {tedge} {high} {period})

xlo0 lo_0 en clock_3 clock_0 ph_0 vdd_lo 0 vm_lo_driver
xlo1 lo_90 en clock_0 clock_1 ph_1 vdd_lo 0 vm_lo_driver
xlo2 lo_180 en clock_1 clock_2 ph_2 vdd_lo 0 vm_lo_driver
xlo3 lo_270 en clock_2 clock_3 ph_3 vdd_lo 0 vm_lo_driver

* every mixer gate of a phase as one device, its channel held at VCM as the virtual grounds hold it
xload0 vcm ph_0 vcm 0 sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng} m={gates}
xload1 vcm ph_1 vcm 0 sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng} m={gates}
xload2 vcm ph_2 vcm 0 sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng} m={gates}
xload3 vcm ph_3 vcm 0 sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng} m={gates}
cwire0 ph_0 0 {cwire0}
cwire1 ph_1 0 {cwire1}
cwire2 ph_2 0 {cwire2}
cwire3 ph_3 0 {cwire3}

.control
set wr_singlescale
set wr_vecnames
tran 0.5p 2.08333333e-09
linearize v(ph_0) v(ph_1) v(ph_2) v(ph_3) v(vdd_lo) i(vvdd_lo)
wrdata pulses.txt v(ph_0) v(ph_1) v(ph_2) v(ph_3) v(vdd_lo) i(vvdd_lo)
let points = length(time)
print points
.endc
.end
