Dewsar comparator: held decision at the capture edge for inputs of 0 and 1 uV
* ------------------------------------------------------------------------------
* metastable.sp : comparator outputs at the capture edge, tiny inputs
* ------------------------------------------------------------------------------

* Eight strobes. A large input sets the held state before each tiny one, and
* each tiny input is read at its capture edge, 28.1 ns after the strobe (the
* shortest half clock at 45 % duty), at the decision buffers' outputs, which
* is what the controller's input flip-flops see.
*   strobe  1       2     3       4     5       6      7       8
*   input   +10 mV  0     -10 mV  0     -10 mV  +1 uV  +10 mV  -1 uV

.include ../analog/comparator.spice

.param vcm=0.8 tclk=62.5n tdelay=10n

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* inputs change 20 ns before each strobe
vsrcp srcp 0 pwl(0 {vcm+5m} 52.5n {vcm+5m} 53.5n {vcm} 115n {vcm} 116n {vcm-5m} 
+ 177.5n {vcm-5m} 178.5n {vcm} 240n {vcm} 241n {vcm-5m} 302.5n {vcm-5m} 303.5n {vcm+0.5u} 
+ 365n {vcm+0.5u} 366n {vcm+5m} 427.5n {vcm+5m} 428.5n {vcm-0.5u})
vsrcn srcn 0 pwl(0 {vcm-5m} 52.5n {vcm-5m} 53.5n {vcm} 115n {vcm} 116n {vcm+5m} 
+ 177.5n {vcm+5m} 178.5n {vcm} 240n {vcm} 241n {vcm+5m} 302.5n {vcm+5m} 303.5n {vcm-0.5u} 
+ 365n {vcm-0.5u} 366n {vcm-5m} 427.5n {vcm-5m} 428.5n {vcm+0.5u})
rsrcp srcp inp 1k
rsrcn srcn inn 1k
xctopp inp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xctopn inn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

vclk    clksrc 0 pulse(0 {vddd} {tdelay} 1n 1n 30.25n {tclk})
rclk    clksrc clkin 50
xclkbuf clkin 0 0 vddd vddd cmpclk sky130_fd_sc_hd__clkbuf_4

xdut inp inn cmpclk outp outn vdda 0 comparator

xbufp outp 0 0 vddd vddd bufp sky130_fd_sc_hd__buf_2
xbufn outn 0 0 vddd vddd bufn sky130_fd_sc_hd__buf_2
cbufp bufp 0 5f
cbufn bufn 0 5f
cwtopp inp  0 4f
cwtopn inn  0 4f
cwoutp outp 0 3f
cwoutn outn 0 3f

.tran 5p 520n

* capture edges of strobes 2, 4, 6 and 8, and the latch nodes for the 0 inputs
.meas tran regp2 find v(xdut.regp) at=100.6n
.meas tran regn2 find v(xdut.regn) at=100.6n
.meas tran regp4 find v(xdut.regp) at=225.6n
.meas tran regn4 find v(xdut.regn) at=225.6n
.meas tran p2 find v(bufp) at=100.6n
.meas tran n2 find v(bufn) at=100.6n
.meas tran p4 find v(bufp) at=225.6n
.meas tran n4 find v(bufn) at=225.6n
.meas tran p6 find v(bufp) at=350.6n
.meas tran n6 find v(bufn) at=350.6n
.meas tran p8 find v(bufp) at=475.6n
.meas tran n8 find v(bufn) at=475.6n

* the higher of the two buffer outputs, at its lowest after the first strobe
.meas tran higher_min_v min par('max(v(bufp), v(bufn))') from=15n to=520n

.end
