* ------------------------------------------------------------------------------
* tp_reset.spice : top-plate and LSB-node reset, VCM dividers
* ------------------------------------------------------------------------------

.subckt tp_reset TOPP TOPN LSBP LSBN RSTTOP HOLDLSB ENA VCMSTART VCM VREFP VREFN VDDA VSSA

* ------------------------------------------------------------------------------
* Complements
* ------------------------------------------------------------------------------

* High-threshold PMOS keep the power-down leakage low, as in the kit cells.

XMNR  RST_N   RSTTOP   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width
XMPR  RST_N   RSTTOP   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width
XMNH  HOLD_N  HOLDLSB  VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width
XMPH  HOLD_N  HOLDLSB  VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width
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

* Low-threshold pairs, because a regular pair at VCM = 0.8 V and 1.62 V has
* almost no overdrive at -40 C (about 270 kOhm and 10 MOhm for 1 um).
XMTPN TOPP  RSTTOP  VCM  VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ 29 kOhm/um at slow_cold, leakage run
XMTPP TOPP  RST_N   VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ 61 kOhm/um at slow_cold, minimum length
XMTNN TOPN  RSTTOP  VCM  VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ as XMTPN
XMTNP TOPN  RST_N   VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ as XMTPP
XMLPN LSBP  HOLDLSB VCM  VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ as XMTPN
XMLPP LSBP  HOLD_N  VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ as XMTPP
XMLNN LSBN  HOLDLSB VCM  VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ as XMTPN
XMLNP LSBN  HOLD_N  VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ as XMTPP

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
