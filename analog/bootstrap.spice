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
XMNA1 ON_N    ENA    STACK   VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width, drives two gates
XMNA2 STACK   SAMPLE VSSA    VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width
* STACK is tied down with ENA low. Left floating, SAMPLE edges pulled it to
* -0.36 V, which XMNA1 then saw against ON_N at VDDA.
XMNAS STACK   ENA_N  VSSA    VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width
XMPA1 ON_N    ENA    VDDA    VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width
XMPA2 ON_N    SAMPLE VDDA    VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width

XMNON ON      ON_N   VSSA    VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width
XMPON ON      ON_N   VDDA    VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ inverter table, 0.15 ns into 10 fF

XMNEN ENA_N   ENA    VSSA    VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width
XMPEN ENA_N   ENA    VDDA    VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width

* KICK drives the source of the gate cascode. Its pull-down works as a current
* sink, so the cascode discharges GATE as a follower with KICK near VDDA minus
* a low threshold, which keeps the cascode Vds below 1.98 V at VIN = 1.6 V.
XMNK  KICK    ON_N   VSSA    VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ bootstrap bench, aperture_ps 73 at fast_hot against XMOFC Vds
XMPK  KICK    ON_N   VDDA    VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ inverter table

* RELEASE follows KICK alone. A series PMOS stack left a floating node that
* edges pushed 0.24 V above VDDA. The slow pull-down holds the bottom plate
* on VSSA while GATE starts to rise, to limit its dip below ground.
XMNR  RELEASE KICK   VSSA    VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ bootstrap bench, turn-on dip of BOTTOM -0.28 V at l=0.15, -0.10 V here
XMPR  RELEASE KICK   VDDA    VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width

* ------------------------------------------------------------------------------
* Boost capacitor and its charge path
* ------------------------------------------------------------------------------

XCB   BOOST   BOTTOM sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                               $ 295 fF, about ten times the boosted-node load, estimated
* The header leaves the boost side unpowered with ENA low, because its
* off-state leakage at fast_hot was 170 nA through XMTOP and XMPG1/2.
XMHD  VBOOST  ENA_N  VDDA    VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ precharge run, in series with XMCH
XMCH  BOOST   GATE   VBOOST  BOOST sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ precharge run, 1.620 V in one clock at slow_cold
XMCL  BOTTOM  RELEASE VSSA   VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ precharge run

* ------------------------------------------------------------------------------
* Boosted gate
* ------------------------------------------------------------------------------

XMTOP GATE    PGATE  BOOST   BOOST sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ not swept; Ron 250 ohm at slow_cold was measured with this size (bootstrap bench)
XMBIN BOTTOM  GATE   VIN     VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ not swept; ties the boost capacitor's bottom to VIN while on, Ron and aperture measured with this size (bootstrap bench)
XMPG1 PGATE   ON     BOTTOM  VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ turn-on kick, twice XMPGU
XMPG2 PGATE   GATE   BOTTOM  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds PGATE on BOTTOM at high VIN
* Once GATE falls a threshold below BOOST, XMPGP lifts PGATE to BOOST and
* turns XMTOP off, so the boost capacitor is not discharged with GATE at high
* VIN. XMPGU alone reaches only VDDA, which leaves XMTOP on at high VIN.
XMPGP PGATE   GATE   BOOST   BOOST sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ overcomes XMPG2, bootstrap bench aperture_ps
XMPGU PGATE   ON     VBOOST  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
XMOFC GATE    VDDA   KICK    VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bootstrap bench, Vds 1.95 V at slow_cold, 2.12 V at w=4

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------

XMSW  TOP     GATE   VIN     VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 250 ohm at slow_cold, 0.069 LSB droop at fast_hot (bootstrap bench)

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

CWG   GATE    VSSA 4f    $ gate wiring, estimated
CWB   BOOST   VSSA 4f    $ boosted-node wiring, estimated
CWBB  BOTTOM  VSSA 6f    $ MIM met3 plate to substrate, about 2 %, estimated

.ends bootstrap
