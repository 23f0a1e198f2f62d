* ------------------------------------------------------------------------------
* comparator.spice : StrongArm latch with NAND SR output latch
* ------------------------------------------------------------------------------

.subckt comparator INP INN CMPCLK OUTP OUTN VDDA VSSA

* ------------------------------------------------------------------------------
* StrongArm latch
* ------------------------------------------------------------------------------

* input pair
* W*L = 1.2 um^2 sets the pair offset sigma to 4.3 mV. It runs near gm/ID 14
* in the integration phase (gmid_nfet_01v8_tt, L 0.15, Vgs 0.76 V) and shows
* about 8 fF at each input (cmpnoise frozen copy, AC at typical).
XM1  intp INP    tail VSSA sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
XM2  intn INN    tail VSSA sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58

* tail
* The tail works in triode. A narrow one lifts the tail node, so the pair sits
* at higher gm/ID and integrates longer (cmpnoise at fast_hot: 0.50 mV with
* 4 um and a 4 um pair, 0.38 mV with 2 um and an 8 um pair, 0.36 mV here).
XM0  tail CMPCLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58

* cross-coupled NMOS
* 3 um adds source capacitance to the integration nodes. Its threshold
* mismatch refers to the input at 0.06 V/V (injected 10 mV, typical).
XM3  regp regn   intp VSSA sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
XM4  regn regp   intn VSSA sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* cross-coupled PMOS
* 2 um only restores the high node, at a third of the NMOS current per um
* (gmid tables, tt, |Vgs| 1.8 V). Its threshold mismatch refers to the input
* below 0.03 V/V (injected 10 mV, typical).
XM5  regp regn   VDDA VDDA sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XM6  regn regp   VDDA VDDA sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* precharge, 1 um settles under 30 fF well within the 28 ns low phase
XM7  regp CMPCLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM8  regn CMPCLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM9  intp CMPCLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM10 intn CMPCLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* integration capacitors
* About 9 fF each lengthens the integration, so the noise estimate drops from
* 0.36 to 0.33 mV at fast_hot (cmpnoise) for 0.33 ns more at slow_cold.
XC1  intp VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2  intn VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

* isolation inverters
* The SR latch must not load regp and regn directly, because a NAND input
* capacitance follows the held state and made a state-dependent offset above
* 0.4 mV at fast_hot. These inputs see the same state on both sides every
* cycle. Smallest NMOS, and a PMOS of 1 um for an early trip on the falling
* node (inverter_ss, 0.42 um: 0.11 to 0.15 ns into 10 fF).
XM19 bufp regp   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM20 bufp regp   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM21 bufn regn   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM22 bufn regn   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch drivers, 1 um NMOS pulls the NAND input down in 0.06 ns into 10 fF (inverter_ss)
XM23 setb bufp   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM24 setb bufp   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM25 resetb bufn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM26 resetb bufn VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* SR latch
* 1 um devices drive the other NAND and a buf_2 input, about 10 fF, in
* 0.06 to 0.09 ns at slow_cold (inverter_ss). The set input is on the bottom
* NMOS so its stack node sits at VSSA in either state.
XM11 OUTP setb   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM12 OUTP OUTN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM13 OUTP OUTN   stkp VSSA sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM14 stkp setb   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM15 OUTN resetb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM16 OUTN OUTP   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM17 OUTN OUTP   stkn VSSA sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM18 stkn resetb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

.ends comparator
