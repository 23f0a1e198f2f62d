Dewsar tp_reset alone: VCM at the end of the first sampling after EN
* ------------------------------------------------------------------------------
* tp_reset.sp : VCM start-up of the reset block alone
* ------------------------------------------------------------------------------

.include ../analog/tp_reset.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vvdda  vdda  0 {vdd}
Vvddd  vddd  0 {vddd}
Vvrefp vrefp 0 {vrefp}
Vvrefn vrefn 0 0

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------

* Every node starts at 0 V with ENA low. ENA rises at 500 ns with RSTTOP
* falling, the first sampling ends at 718.75 ns after 1.5 clocks of precharge,
* and ENA falls again at 2.5 us after two frames.

Vena  ena_l   0 pwl(0 0 500n 0 500.2n {vddd} 2500n {vddd} 2500.2n 0)
Vvcm  vcms_l  0 pwl(0 0 500n 0 500.2n {vddd} 718.75n {vddd} 718.95n 0)
Vrst  rst_l   0 pwl(0 {vddd} 500n {vddd} 500.2n 0
+ 1500n 0 1500.2n {vddd} 1593.75n {vddd} 1593.95n 0
+ 2500n 0 2500.2n {vddd})
Vsmp  smp_l   0 pwl(0 0 593.75n 0 593.95n {vddd} 718.75n {vddd} 718.95n 0
+ 1593.75n 0 1593.95n {vddd} 1718.75n {vddd} 1718.95n 0)
Vhold hold_l  0 pwl(0 {vddd} 718.75n {vddd} 718.95n 0
+ 1500n 0 1500.2n {vddd} 1718.75n {vddd} 1718.95n 0
+ 2500n 0 2500.2n {vddd})

Xbena  ena_l  0 0 vddd vddd ena      sky130_fd_sc_hd__buf_2
Xbvcm  vcms_l 0 0 vddd vddd vcmstart sky130_fd_sc_hd__buf_2
Xbrst  rst_l  0 0 vddd vddd rsttop   sky130_fd_sc_hd__buf_2
Xbhold hold_l 0 0 vddd vddd holdlsb  sky130_fd_sc_hd__dlygate4sd3_1
Xbsmp  smp_l  0 0 vddd vddd sample   sky130_fd_sc_hd__buf_4
Xismp  sample 0 0 vddd vddd sample_n sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Sampling path and array stand-ins
* ------------------------------------------------------------------------------

* The top nodes sample a 0.8 V common mode through kit transmission gates,
* which stand in for the bootstraps so that this block can be judged alone. An
* initial condition would not do, because RSTTOP ties the top nodes to VCM
* through the whole power-down and would dump a precharge into it.
Vin   vsrc  0 0.8
Rin   vsrc  vin 50
XMSNP vin  sample   topp 0    sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ with XMSPP, top node at 0.8 V by the end of the first sampling
XMSPP vin  sample_n topp vddd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ twice XMSNP for the lower hole mobility
XMSNN vin  sample   topn 0    sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as XMSNP
XMSPN vin  sample_n topn vddd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XMSPP

Xdut  topp topn lsbp lsbn rsttop holdlsb ena vcmstart vcm vrefp vrefn vdda 0 tp_reset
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
.tran 0.2n 3000n

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.control
run
let iref = -i(vvrefp)
let ianalog = -i(vvrefp) - i(vvdda)
meas tran vcm_end_sample_v find v(vcm) at=718.75n
meas tran top_end_sample_v find v(topp) at=718.75n
meas tran q_start integ iref from=500n to=718.75n
meas tran idiv avg iref from=1593.75n to=2468.75n
meas tran ipd_before avg ianalog from=100n to=500n
meas tran ipd_after avg ianalog from=2700n to=3000n
let q_start_pc = q_start * 1e12
let idiv_ua = abs(idiv) * 1e6
let ipd_na = max(abs(ipd_before), abs(ipd_after)) * 1e9
echo "q_start_pc = $&q_start_pc"
echo "idiv_ua = $&idiv_ua"
echo "ipd_na = $&ipd_na"
.endc

.end
