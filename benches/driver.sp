Dewsar C11 bottom-plate driver, rise and fall
* ------------------------------------------------------------------------------
* driver.sp : rise and fall of the C11 plate through its predriver
* ------------------------------------------------------------------------------

.include ../analog/cdac.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

* VDDD equals VDDA at every corner, and the second array's kit inverters run
* from 1.98 V whatever the corner, so every corner also shows the driver
* behind the fastest logic supply.

Vvddd  vddd   0 {vdd}
Vvddh  vddh   0 1.98
Vrefp  refp_s 0 {vrefp}
Rrefp  refp_s vrefp 2
Rrefn  vrefn  0 2

* ------------------------------------------------------------------------------
* Arrays, tops held
* ------------------------------------------------------------------------------

* Both floating nodes sit on 100 pF, so C11's plate drives its own capacitor
* alone, as in a code change whose plates move both ways and leave the top
* nearly still. Only bit 11 moves, as each kit inverter drives one predriver.

Xdac   top  lsb  d  0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn cdac
Ctop   top  0 100p
Clsb   lsb  0 100p
Rtop   top  0 1g
Rlsb   lsb  0 1g
Xdach  toph lsbh dh 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn cdac
Ctoph  toph 0 100p
Clsbh  lsbh 0 100p
Rtoph  toph 0 1g
Rlsbh  lsbh 0 1g

* ------------------------------------------------------------------------------
* Logic through kit inverters
* ------------------------------------------------------------------------------

* The input rises at 5 ns, so the plate falls, and falls at 30 ns.
Vin    in   0 pwl(0 0 5n 0 5.3n {vdd} 30n {vdd} 30.3n 0)
Vinh   inh  0 pwl(0 0 5n 0 5.3n 1.98 30n 1.98 30.3n 0)
Xinv   in  0 0 vddd vddd d  sky130_fd_sc_hd__inv_1
Xinvh  inh 0 0 vddh vddh dh sky130_fd_sc_hd__inv_1

.option reltol=1e-5
.save v(in) v(inh) v(xdac.b11) v(xdach.b11)
.tran 5p 55n

* ------------------------------------------------------------------------------
* Edge to 63 % of the 1.6 V swing
* ------------------------------------------------------------------------------

.meas tran t_in_rise  when v(in)='vdd/2' rise=1
.meas tran t_in_fall  when v(in)='vdd/2' fall=1
.meas tran t_inh_rise when v(inh)=0.99 rise=1
.meas tran t_inh_fall when v(inh)=0.99 fall=1
.meas tran t_fall     when v(xdac.b11)='vrefp*0.37' fall=1
.meas tran t_rise     when v(xdac.b11)='vrefp*0.63' rise=1
.meas tran t_fall_h   when v(xdach.b11)='vrefp*0.37' fall=1
.meas tran t_rise_h   when v(xdach.b11)='vrefp*0.63' rise=1

.meas tran c11_fall_ns         param='(t_fall - t_in_rise) * 1e9'
.meas tran c11_rise_ns         param='(t_rise - t_in_fall) * 1e9'
.meas tran c11_fall_rise       param='c11_fall_ns / c11_rise_ns'
.meas tran c11_fall_1v98_ns    param='(t_fall_h - t_inh_rise) * 1e9'
.meas tran c11_rise_1v98_ns    param='(t_rise_h - t_inh_fall) * 1e9'
.meas tran c11_fall_rise_1v98  param='c11_fall_1v98_ns / c11_rise_1v98_ns'

.end
