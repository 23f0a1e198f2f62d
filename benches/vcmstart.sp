Dewsar tp_reset: VCM start-up from power-down, divider and power-down currents
* ------------------------------------------------------------------------------
* vcmstart.sp : VCM start-up and top-plate reset review run
* ------------------------------------------------------------------------------

* Every node starts at 0 V with ENA low. ENA rises at 500 ns and RSTTOP falls
* with it, as sar_ctrl does; 1.5 clocks of bootstrap precharge and the first
* sampling of two clocks follow, then normal frames of 16 clocks. ENA falls
* again at 5.5 us for a second power-down window.

.include ../analog/tp_reset.spice
.include ../analog/bootstrap.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vvdda  vdda  0 {vdd}
Vvddd  vddd  0 {vddd}
Vvrefp vrefp 0 {vrefp}
Vvrefn vrefn 0 0

* The top nodes sample a common-mode input through the bootstraps, as in the
* channel, so the first reset sees them near 0.8 V.
Vin    vsrc  0 0.8
Rinp   vsrc  vinp 50
Rinn   vsrc  vinn 50

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------

* Frame k starts at 593.75 ns + k * 1 us: sampling for 2 clocks, 12 decisions,
* then RSTTOP for the last 1.5 clocks. HOLDLSB is high from reset to the end of
* the next sampling.
Vena  ena_l   0 pwl(0 0 500n 0 500.2n {vddd} 5500n {vddd} 5500.2n 0)
Vvcm  vcms_l  0 pwl(0 0 500n 0 500.2n {vddd} 718.75n {vddd} 718.95n 0)
Vrst  rst_l   0 pwl(0 {vddd} 500n {vddd} 500.2n 0
+ 1500n 0 1500.2n {vddd} 1593.75n {vddd} 1593.95n 0
+ 2500n 0 2500.2n {vddd} 2593.75n {vddd} 2593.95n 0
+ 3500n 0 3500.2n {vddd} 3593.75n {vddd} 3593.95n 0
+ 4500n 0 4500.2n {vddd} 4593.75n {vddd} 4593.95n 0
+ 5500n 0 5500.2n {vddd})
Vsmp  smp_l   0 pwl(0 0 593.75n 0 593.95n {vddd} 718.75n {vddd} 718.95n 0
+ 1593.75n 0 1593.95n {vddd} 1718.75n {vddd} 1718.95n 0
+ 2593.75n 0 2593.95n {vddd} 2718.75n {vddd} 2718.95n 0
+ 3593.75n 0 3593.95n {vddd} 3718.75n {vddd} 3718.95n 0
+ 4593.75n 0 4593.95n {vddd} 4718.75n {vddd} 4718.95n 0)
Vhold hold_l  0 pwl(0 {vddd} 718.75n {vddd} 718.95n 0
+ 1500n 0 1500.2n {vddd} 1718.75n {vddd} 1718.95n 0
+ 2500n 0 2500.2n {vddd} 2718.75n {vddd} 2718.95n 0
+ 3500n 0 3500.2n {vddd} 3718.75n {vddd} 3718.95n 0
+ 4500n 0 4500.2n {vddd} 4718.75n {vddd} 4718.95n 0
+ 5500n 0 5500.2n {vddd})

Xbena  ena_l  0 0 vddd vddd ena     sky130_fd_sc_hd__buf_2
Xbvcm  vcms_l 0 0 vddd vddd vcmstart sky130_fd_sc_hd__buf_2
Xbrst  rst_l  0 0 vddd vddd rsttop  sky130_fd_sc_hd__buf_2
Xbhold hold_l 0 0 vddd vddd holdlsb sky130_fd_sc_hd__dlygate4sd3_1
Xbsmp  smp_l  0 0 vddd vddd sample  sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* Blocks and array stand-ins
* ------------------------------------------------------------------------------

Xdut  topp topn lsbp lsbn rsttop holdlsb ena vcmstart vcm vrefp vrefn vdda 0 tp_reset
Xbsp  vinp topp sample ena vdda 0 bootstrap
Xbsn  vinn topn sample ena vdda 0 bootstrap
Xtp   topp 0 sky130_fd_pr__cap_mim_m3_1 w=26.96 l=26.96
Xtn   topn 0 sky130_fd_pr__cap_mim_m3_1 w=26.96 l=26.96
Xlp   lsbp 0 sky130_fd_pr__cap_mim_m3_1 w=27.14 l=27.14
Xln   lsbn 0 sky130_fd_pr__cap_mim_m3_1 w=27.14 l=27.14

* joins, as in the channel
Cwtp  topp 0 4f
Cwtn  topn 0 4f
Cwlp  lsbp 0 2f
Cwln  lsbn 0 2f

.ic v(vcm)=0 v(topp)=0 v(topn)=0 v(lsbp)=0 v(lsbn)=0
.tran 0.2n 6000n

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.control
run
let iref = -i(vvrefp)
let ianalog = -i(vvrefp) - i(vvdda)
meas tran vcm_end_sample_v find v(vcm) at=718.75n
meas tran q_start integ iref from=500n to=718.75n
meas tran idiv avg iref from=4593.75n to=5468.75n
meas tran ipd_before avg ianalog from=100n to=500n
meas tran ipd_after avg ianalog from=5700n to=6000n
let q_start_pc = q_start * 1e12
let idiv_ua = abs(idiv) * 1e6
let ipd_na = max(abs(ipd_before), abs(ipd_after)) * 1e9
echo "q_start_pc = $&q_start_pc"
echo "idiv_ua = $&idiv_ua"
echo "ipd_na = $&ipd_na"
.endc

.end
