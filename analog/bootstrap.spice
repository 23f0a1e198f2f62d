* ------------------------------------------------------------------------------
* bootstrap.spice : bootstrapped NMOS sampling switch
* ------------------------------------------------------------------------------

.subckt bootstrap VIN TOP SAMPLE ENA VDDA VSSA

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* Logic PMOS are high-threshold, as in the kit cells: a regular 0.84 um PMOS
* leaked 37 nA at fast_hot with its inverter output low.

* ENA sits next to the output in the NAND stack, so a SAMPLE edge with ENA low
* moves no charge from VDDA.
XMNA1 ON_N    ENA     STACK   VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum width
XMNA2 STACK   SAMPLE  VSSA    VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum width
* STACK is tied down with ENA low. Left floating, SAMPLE edges pulled it to
* -0.36 V, which XMNA1 then saw against ON_N at VDDA.
XMNAS STACK   ENA_N   VSSA    VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum width
XMPA1 ON_N    ENA     VDDA    VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum width
XMPA2 ON_N    SAMPLE  VDDA    VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum width

XMNON ON      ON_N    VSSA    VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ drives XMPGU, XMPG1 and ONB, 2.5 fF
XMPON ON      ON_N    VDDA    VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94   $ loads ON_N against the SAMPLE feedthrough, bootstrap bench

XMNEN ENA_N   ENA     VSSA    VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum width
XMPEN ENA_N   ENA     VDDA    VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum width

* KICK follows ON through ONB, so at turn-off XMPGU has lifted PGATE before
* the cascode starts to discharge GATE.
XMNB  ONB     ON      VSSA    VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum width, delay only
XMPB  ONB     ON      VDDA    VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum width, delay only

* KICK drives the source of the gate cascode. Its pull-down works as a current
* sink, so the cascode discharges GATE as a follower with KICK near VDDA minus
* a low threshold.
XMNK  KICK    ONB     VSSA    VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ sink for the GATE discharge, aperture_ps against XMOFC Vds
XMPK  KICK    ONB     VDDA    VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ inverter table

* RELEASE follows KICK alone. A series PMOS stack left a floating node that
* edges pushed 0.24 V above VDDA.
XMNR  RELEASE KICK    VSSA    VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum; l=0.5 coupled KICK into RELEASE, -0.07 V at turn-off
XMPR  RELEASE KICK    VDDA    VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum width

* ------------------------------------------------------------------------------
* Boost capacitor and its charge path
* ------------------------------------------------------------------------------

XCB   BOOST   BOTTOM  sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                                            $ 295 fF, about ten times the boosted-node load, estimated
* The header leaves the boost side unpowered with ENA low, because its
* off-state leakage at fast_hot was 170 nA through XMTOP and XMPG1/2.
XMHD  VBOOST  ENA_N   VDDA    VDDA sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ precharge run, in series with XMCH
XMCH  BOOST   GATE    VBOOST  BOOST sky130_fd_pr__pfet_01v8    w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ precharge run, 1.620 V in one clock at slow_cold
XMCL  BOTTOM  RELEASE VSSA    VSSA sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ holds BOTTOM against the turn-on charge, bootstrap bench

* ------------------------------------------------------------------------------
* Boosted gate
* ------------------------------------------------------------------------------

XMTOP GATE    PGATE   BOOST   BOOST sky130_fd_pr__pfet_01v8    w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ not swept; Ron 250 ohm at slow_cold was measured with this size (bootstrap bench)
XMBIN BOTTOM  GATE    VIN     VSSA sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ holds BOTTOM on VIN while the boost charge moves, bootstrap bench
XMPG1 PGATE   ON      BOTTOM  VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ turn-on kick
* XMPG2 is long so that XMPGU can overcome it at turn-off while GATE is still
* high. That cuts XMTOP at low VIN before the cascode empties the boost
* capacitor through it and drags BOTTOM below ground.
XMPG2 PGATE   GATE    BOTTOM  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ holds PGATE on BOTTOM at high VIN, yields to XMPGU
* XMPGP holds XMTOP off during precharge. Its source is VBOOST, not BOOST, so
* PGATE never rises above VDDA while ON is low.
XMPGP PGATE   GATE    VBOOST  BOOST sky130_fd_pr__pfet_01v8    w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ holds PGATE at VBOOST against the ON edge, bootstrap bench
XMPGU PGATE   ON      VBOOST  VDDA sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ overcomes XMPG2 at turn-off, bootstrap bench
XMOFC GATE    VDDA    KICK    VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ discharge cascode, 8 um keeps KICK near VDDA minus a low threshold

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------

XMSW  TOP     GATE    VIN     VSSA sky130_fd_pr__nfet_01v8     w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ 251 ohm schematic, 292 ohm extracted at slow_cold; 0.061 LSB droop at fast_hot extracted (bootstrap bench)

.ends bootstrap
