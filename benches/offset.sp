Dewsar comparator: input-referred offset by a trip-point search
* ------------------------------------------------------------------------------
* offset.sp : comparator offset, one mismatch sample a run
* ------------------------------------------------------------------------------

* The search is a bisection over the differential input, one strobe a step.
* Each step re-reads the circuit with alterparam and reset, which keeps the
* sample's mismatch, so the whole search sees one comparator.

.include ../analog/comparator.spice

.param vcm=0.8 vdiff=0

* ------------------------------------------------------------------------------
* Sources and loads, as in the comparator bench
* ------------------------------------------------------------------------------

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

vsrcp srcp 0 {vcm+vdiff/2}
vsrcn srcn 0 {vcm-vdiff/2}
rsrcp srcp inp 1k
rsrcn srcn inn 1k
xctopp inp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xctopn inn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* one strobe at 5 ns
vclk    clksrc 0 pulse(0 {vddd} 5n 1n 1n 30.25n 62.5n)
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

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------

* Both ends of the 100 mV window are strobed first, and must decide opposite
* ways, so an offset outside it or a dead comparator leaves no figure.
.control
* Loop state lives in the constant plot, and each strobe's plot is read into
* a shell variable and destroyed, since a vector made after a tran belongs to
* that tran's plot and is gone from the next one.
let bound = 0.05
let low = -bound
let high = bound
let ends = vector(2)
let index = 0
while index < 2
  let level = -bound + 2*bound*index
  alterparam vdiff = $&level
  reset
  tran 20p 19n
  meas tran highside find v(outp) at=18.9n
  meas tran lowside find v(outn) at=18.9n
  let decision = highside - lowside
  set value = "$&decision"
  destroy all
  let ends[index] = $value
  let index = index + 1
end
if ends[0] ge 0
  echo "offset search: the low end did not decide low"
  quit 1
end
if ends[1] le 0
  echo "offset search: the high end did not decide high"
  quit 1
end

* 17 halvings of 100 mV leave 0.8 uV
let step = 0
while step < 17
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  reset
  tran 20p 19n
  meas tran highside find v(outp) at=18.9n
  meas tran lowside find v(outn) at=18.9n
  let decision = highside - lowside
  set value = "$&decision"
  destroy all
  if $value gt 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

let offset_mv = (low + high)/2*1e3
echo "offset_mv = $&offset_mv"
.endc

.end
