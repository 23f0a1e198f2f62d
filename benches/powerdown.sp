Dewsar power-down current, clock running and stopped
* ------------------------------------------------------------------------------
* powerdown.sp : analog and reference current with EN low
* ------------------------------------------------------------------------------

.include harness.spice
.include ../analog/channel.spice

* ---- supplies and references
Vdda   vdda      0 {vdd}
Vddd   vddd      0 {vddd}
Vrefp  vrefp_src 0 {vrefp}
Rrefp  vrefp_src vrefp 2
Rrefn  vrefn     0 2

* ---- pins
* Two frames of conversion, then EN low at 2.5 us. The clock stops at 6 us.
Vclk   clk_src   0 pulse(0 {vddd} 0 1n 1n 30.25n 62.5n 96)
Rclk   clk_src   clkin 50
Vinp   vinp_src  0 1.3
Rinp   vinp_src  vinp 50
Vinn   vinn_src  0 0.3
Rinn   vinn_src  vinn 50
Ven    en        0 pwl(0 0 50n 0 51n {vddd} 2.5u {vddd} 2.501u 0)
Vmode  mode      0 0

.save i(vdda) i(vrefp)
.option xtrtol=7
.tran 0.1n 9u 0 5n

* ---- currents
.meas tran ivdda_run  avg i(vdda)  from=3.5u to=5.5u
.meas tran iref_run   avg i(vrefp) from=3.5u to=5.5u
.meas tran ivdda_stop avg i(vdda)  from=7u   to=9u
.meas tran iref_stop  avg i(vrefp) from=7u   to=9u
.meas tran irun_ua    param='(abs(ivdda_run) + abs(iref_run)) * 1e6'
.meas tran istop_ua   param='(abs(ivdda_stop) + abs(iref_stop)) * 1e6'
.meas tran ianalog_ua param='max(irun_ua, istop_ua)'

.end
