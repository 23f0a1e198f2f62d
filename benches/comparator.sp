Dewsar comparator: strobe to decision for a 0.4 mV input
* ------------------------------------------------------------------------------
* comparator.sp : comparator strobe-to-decision time
* ------------------------------------------------------------------------------

.include ../analog/comparator.spice

.param vcm=0.8 vdiff=0.4m
.param tclk=62.5n tdelay=10n

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* inputs
* The sign flips in each low phase, so strobes 2 and 3 must each change the
* held decision.
vsrcp srcp 0 pwl(0 {vcm-vdiff/2} 50n {vcm-vdiff/2} 51n {vcm+vdiff/2} 112n {vcm+vdiff/2} 113n {vcm-vdiff/2})
vsrcn srcn 0 pwl(0 {vcm+vdiff/2} 50n {vcm+vdiff/2} 51n {vcm-vdiff/2} 112n {vcm-vdiff/2} 113n {vcm+vdiff/2})
rsrcp srcp inp 1k
rsrcn srcn inn 1k

* top-node capacitance of each DAC, about 1 pF
xctopp inp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xctopn inn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* strobe, 16 MHz with 50 % duty and 1 ns edges
vclk    clksrc 0 pulse(0 {vddd} {tdelay} 1n 1n 30.25n {tclk})
rclk    clksrc clkin 50
xclkbuf clkin 0 0 vddd vddd cmpclk sky130_fd_sc_hd__clkbuf_4

* ------------------------------------------------------------------------------
* Comparator and its loads
* ------------------------------------------------------------------------------

xdut inp inn cmpclk outp outn vdda 0 comparator

xbufp outp 0 0 vddd vddd bufp sky130_fd_sc_hd__buf_2
xbufn outn 0 0 vddd vddd bufn sky130_fd_sc_hd__buf_2
cbufp bufp 0 5f
cbufn bufn 0 5f

* joins to the array and the decision buffers, as in the channel
cwtopp inp  0 4f
cwtopn inn  0 4f
cwoutp outp 0 3f
cwoutn outn 0 3f

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.tran 5p 170n

* strobe 2 sets OUTP, strobe 3 clears it; each takes the later output
.meas tran pos_outp trig v(cmpclk) val={vdd/2} rise=2 targ v(outp) val={vdd/2} td=65n  rise=1
.meas tran pos_outn trig v(cmpclk) val={vdd/2} rise=2 targ v(outn) val={vdd/2} td=65n  fall=1
.meas tran neg_outp trig v(cmpclk) val={vdd/2} rise=3 targ v(outp) val={vdd/2} td=127n fall=1
.meas tran neg_outn trig v(cmpclk) val={vdd/2} rise=3 targ v(outn) val={vdd/2} td=127n rise=1
.meas tran resolve_pos_ns param='max(pos_outp, pos_outn)*1e9'
.meas tran resolve_neg_ns param='max(neg_outp, neg_outn)*1e9'
.meas tran resolve_ns     param='max(resolve_pos_ns, resolve_neg_ns)'

* VDDA charge over one full strobe cycle
.meas tran qvdda     integ i(vdda) from=65n to=127.5n
.meas tran charge_fc param='-qvdda*1e15'

.end
