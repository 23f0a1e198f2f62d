* ------------------------------------------------------------------------------
* tp_reset.spice : top-plate and LSB-node reset, VCM dividers
* ------------------------------------------------------------------------------

.subckt tp_reset TOPP TOPN LSBP LSBN RSTTOP HOLDLSB ENA VCMSTART VCM VREFP VREFN VDDA VSSA

* ------------------------------------------------------------------------------
* Complements
* ------------------------------------------------------------------------------

* High-threshold PMOS keep the power-down leakage low, as in the kit cells.

XMNE  ENA_N   ENA      VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width
XMPE  ENA_N   ENA      VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width

* START_N = NAND(ENA, VCMSTART), START = its complement
XMNS1 START_N ENA      SSTACK VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum width
XMNS2 SSTACK  VCMSTART VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width
XMPS1 START_N ENA      VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width
XMPS2 START_N VCMSTART VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width
XMNS  START   START_N  VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width
XMPS  START   START_N  VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width

* ------------------------------------------------------------------------------
* Reset switches
* ------------------------------------------------------------------------------

* NMOS alone, so that nothing on a top or LSB node can conduct when a DAC
* step throws the node above VDDA. Low threshold, because a regular device at
* VCM = 0.8 V and 1.62 V has almost no overdrive at -40 C (about 270 kOhm for
* 1 um).
XMTPN TOPP  RSTTOP  VCM  VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ 29 kOhm at slow_cold, tau 44 ns on the top node
XMTNN TOPN  RSTTOP  VCM  VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ as XMTPN
XMLPN LSBP  HOLDLSB VCM  VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ as XMTPN, 4 clocks of reset and sampling
XMLNN LSBN  HOLDLSB VCM  VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ as XMTPN

* ------------------------------------------------------------------------------
* Start-up string, 17 kOhm at VCM
* ------------------------------------------------------------------------------

XMSP  SU_HI  START_N  VREFP VREFP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drop equal to XMSN at slow_cold, vcmstart run
XRSU1 SU_HI  VCM      VSSA  sky130_fd_pr__res_high_po w=0.35 l=36.7                                  $ 34 kOhm leg, charges both 1.5 pF LSB nodes by the first sampling (wakeup run)
XRSU2 VCM    SU_LO    VSSA  sky130_fd_pr__res_high_po w=0.35 l=36.7                                  $ 34 kOhm leg
XMSN  SU_LO  START    VREFN VSSA  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XMSP at slow_cold, vcmstart run

* ------------------------------------------------------------------------------
* Hold divider, 1.5 uA
* ------------------------------------------------------------------------------

XMHP  HD_HI  ENA_N    VREFP VREFP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ 1 % of the leg at slow_cold, vcmstart run
XRHD1 HD_HI  VCM      VSSA  sky130_fd_pr__res_high_po w=0.35 l=537                                   $ 540 kOhm leg, 1.63 uA at fast_hot (vcmstart run)
XRHD2 VCM    HD_LO    VSSA  sky130_fd_pr__res_high_po w=0.35 l=537                                   $ 540 kOhm leg
XMHN  HD_LO  ENA      VREFN VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width

.ends tp_reset
