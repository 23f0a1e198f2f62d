Dewsar comparator: strobe to decision for 0.4 mV about the trip point
* ------------------------------------------------------------------------------
* comparator.sp : comparator trip point and strobe-to-decision time
* ------------------------------------------------------------------------------

.include ../analog/comparator.spice

.param vcm=0.8
.param voff=0 swing=0
.param tclk=62.5n tdelay=10n

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* inputs
* The differential input is voff - swing, then voff + swing from 51 ns and
* voff - swing again from 113 ns, so strobes 2 and 3 must each change the held
* decision. The search runs with swing at zero.
vsrcp srcp 0 pwl(0 {vcm+(voff-swing)/2} 50n {vcm+(voff-swing)/2} 51n {vcm+(voff+swing)/2} 112n {vcm+(voff+swing)/2} 113n {vcm+(voff-swing)/2})
vsrcn srcn 0 pwl(0 {vcm-(voff-swing)/2} 50n {vcm-(voff-swing)/2} 51n {vcm-(voff+swing)/2} 112n {vcm-(voff+swing)/2} 113n {vcm-(voff-swing)/2})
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
* Trip point
* ------------------------------------------------------------------------------

* Each step reloads the circuit with alterparam and reset, which keeps its
* mismatch, and reads the decision of strobe 1 at 25 ns. The time step is the
* one of the speed run, so the trip point holds there. The search vectors are
* made before the first analysis because only those outlive its plot.
.control
save outp outn cmpclk vdda vdda#branch
let bound  = 0.04
let ends   = vector(2)
let index  = 0
let low    = -bound
let high   = bound
let middle = 0
let step   = 0
let trip   = 0

* both ends of the 80 mV window must decide opposite ways
while index < 2
  let level = -bound + 2*bound*index
  alterparam voff = $&level
  reset
  tran 5p 25n
  let decision = v(outp) - v(outn)
  let ends[index] = decision[length(decision)-1]
  let index = index + 1
end
if ends[0] ge 0
  echo "trip search: the low end of the window did not decide low"
  quit 1
end
if ends[1] le 0
  echo "trip search: the high end of the window did not decide high"
  quit 1
end

* 14 halvings of 80 mV leave 4.9 uV
while step < 14
  let middle = (low + high)/2
  alterparam voff = $&middle
  reset
  tran 5p 25n
  let decision = v(outp) - v(outn)
  if decision[length(decision)-1] gt 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip = (low + high)/2

* ------------------------------------------------------------------------------
* Strobes at 0.4 mV either side of the trip point
* ------------------------------------------------------------------------------

alterparam voff = $&trip
alterparam swing = 0.4m
reset
tran 5p 170n
let half = 0.5*v(vdda)[0]

* Every measure starts negative, because a failed one keeps its old value.
let pos_outp = -1
let pos_outn = -1
let neg_outp = -1
let neg_outn = -1
let qvdda    = 1

* strobe 2 sets OUTP, strobe 3 clears it; each takes the later output
meas tran pos_outp trig v(cmpclk) val=$&half rise=2 targ v(outp) val=$&half td=65n  rise=1
meas tran pos_outn trig v(cmpclk) val=$&half rise=2 targ v(outn) val=$&half td=65n  fall=1
meas tran neg_outp trig v(cmpclk) val=$&half rise=3 targ v(outp) val=$&half td=127n fall=1
meas tran neg_outn trig v(cmpclk) val=$&half rise=3 targ v(outn) val=$&half td=127n rise=1
if pos_outp le 0 | pos_outn le 0 | neg_outp le 0 | neg_outn le 0
  echo "speed run: a decision at 0.4 mV about the trip point did not arrive"
  quit 1
end

* VDDA charge over one full strobe cycle
meas tran qvdda integ i(vdda) from=65n to=127.5n
if qvdda ge 0
  echo "speed run: no charge drawn from VDDA"
  quit 1
end

let resolve_pos_ns = 0.5*(pos_outp + pos_outn + abs(pos_outp - pos_outn))*1e9
let resolve_neg_ns = 0.5*(neg_outp + neg_outn + abs(neg_outp - neg_outn))*1e9
let resolve_ns     = 0.5*(resolve_pos_ns + resolve_neg_ns + abs(resolve_pos_ns - resolve_neg_ns))
let offset_mv      = trip*1e3
let charge_fc      = -qvdda*1e15
echo "offset_mv = $&offset_mv"
echo "resolve_pos_ns = $&resolve_pos_ns"
echo "resolve_neg_ns = $&resolve_neg_ns"
echo "resolve_ns = $&resolve_ns"
echo "charge_fc = $&charge_fc"
.endc

.end
