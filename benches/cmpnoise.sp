Dewsar comparator: input-referred noise estimate from .noise
* ------------------------------------------------------------------------------
* cmpnoise.sp : comparator input-referred noise estimate
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so vn_mv is an estimate. The input
* pair integrates its noise current on the integration nodes until the latch
* regenerates. A second copy of the comparator is frozen in that phase
* (CMPCLK high, integration nodes held 0.3 V below VDDA by noiseless sources,
* so the cross-coupled pair is off) and .noise gives the input-referred
* density of the held-node currents. The integration time T_int runs from the
* strobe to the falling regeneration node dropping by the latch PMOS
* threshold, which turns on the other side's PMOS, taken from a transient of
* the first copy. The nodes' common mode is no marker: it settles at VDDA/2
* after a decision, and where the PMOS threshold is above VDDA/2 (typical at
* -40 C) it never crossed the level, and T_int read 30 ns. The density is weighted by sinc^2(pi f T_int),
* the response of an integrator over T_int, and integrated from 10 kHz to
* 200 GHz. White noise then gives exactly S/(2 T_int).

.include ../analog/comparator.spice

.param vcm=0.8 vdiff=0.4m tclk=62.5n hold=0.3

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* ------------------------------------------------------------------------------
* Transient copy, for T_int
* ------------------------------------------------------------------------------

vsrcp srcp 0 {vcm+vdiff/2}
vsrcn srcn 0 {vcm-vdiff/2}
rsrcp srcp inp 1k
rsrcn srcn inn 1k
xctopp inp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xctopn inn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

vclk    clksrc 0 pulse(0 {vddd} 10n 1n 1n 30.25n {tclk})
rclk    clksrc clkin 50
xclkbuf clkin 0 0 vddd vddd cmpclk sky130_fd_sc_hd__clkbuf_4

xdut  inp inn cmpclk outp outn vdda 0 comparator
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
* Noise copy, frozen in the integration phase
* ------------------------------------------------------------------------------

* The 50 ohm source resistors are noiseless, so only the comparator is counted.
vnoisep nsrcp 0 dc {vcm} ac 1
vnoisen nsrcn 0 dc {vcm}
rnoisep nsrcp ninp 50 noisy=0
rnoisen nsrcn ninn 50 noisy=0

xnclkbuf vddd 0 0 vddd vddd ncmpclk sky130_fd_sc_hd__clkbuf_4

xnoise ninp ninn ncmpclk noutp noutn vdda 0 comparator
xnbufp noutp 0 0 vddd vddd nbufp sky130_fd_sc_hd__buf_2
xnbufn noutn 0 0 vddd vddd nbufn sky130_fd_sc_hd__buf_2
cnbufp nbufp 0 5f
cnbufn nbufn 0 5f
cnwoutp noutp 0 3f
cnwoutn noutn 0 3f

* held integration nodes, their currents read out at 1 kV/A
vholdp  xnoise.intp 0 {vdd-hold}
vholdn  xnoise.intn 0 {vdd-hold}
hsensep sensep 0 vholdp 1k
hsensen sensen 0 vholdn 1k

* latch PMOS threshold, same size as the latch PMOS at zero bias
xvthp vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
op
let vthp = abs(@m.xvthp.msky130_fd_pr__pfet_01v8[vth])
print vthp
set vthp_value = "$&vthp"

* integration time at strobe 2
* The run ends with that strobe's half clock, which holds the longest
* integration time the check below accepts.
tran 5p 104n
let lower = v(xdut.regp) + (v(xdut.regn) - v(xdut.regp)) * (v(xdut.regn) lt v(xdut.regp))
let level = v(vdda)[0] - $vthp_value
let half  = v(vdda)[0]/2
meas tran tstrobe when v(cmpclk)=$&half rise=2
meas tran tend    when lower=$&level td=70n fall=1
let tint_ns = (tend - tstrobe)*1e9
print tint_ns
if tint_ns le 0 | tint_ns gt 28
  echo "integration time outside the strobe's half clock"
  quit 1
end
set tint_value = "$&tint_ns"

* weighted input-referred noise
noise v(sensep,sensen) vnoisep dec 200 10k 200g
setplot noise1
let x          = pi*frequency*$tint_value*1e-9
let weighted   = inoise_spectrum^2*(sin(x)/x)^2
let total      = integ(weighted)
let vn_mv      = sqrt(total[length(total)-1])*1e3
let density_nv = inoise_spectrum[1000]*1e9
print density_nv vn_mv
.endc

.end
