* ------------------------------------------------------------------------------
* channel.spice : Dewsar channel, four analog blocks and their kit drivers
* ------------------------------------------------------------------------------

* Ports ending in _L are the logic side of the kit buffers, where the
* controller's bridges connect. CLKIN is the clock pin, CLK_L its buffered copy.
* VCM is brought out for probing and for the wake-up bench's initial state.

.subckt dewsar_channel VINP VINN VREFP VREFN VDDA VSSA VDDD VSSD CLKIN CLK_L
+ SAMPLE_L RSTTOP_L HOLDLSB_L CMPCLK_L ENA_L VCMSTART_L
+ DACP_L11 DACP_L10 DACP_L9 DACP_L8 DACP_L7 DACP_L6 DACP_L5 DACP_L4 DACP_L3 DACP_L2 DACP_L1 DACP_L0 TERMP_L
+ DACN_L11 DACN_L10 DACN_L9 DACN_L8 DACN_L7 DACN_L6 DACN_L5 DACN_L4 DACN_L3 DACN_L2 DACN_L1 DACN_L0 TERMN_L
+ OUTP_L OUTN_L VCM

* ---- analog blocks
Xbsp     VINP TOPP SAMPLE ENA VDDA VSSA bootstrap
Xbsn     VINN TOPN SAMPLE ENA VDDA VSSA bootstrap
Xdacp    TOPP LSBP DP11 DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 TERMP VREFP VREFN cdac
Xdacn    TOPN LSBN DN11 DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 TERMN VREFP VREFN cdac
Xcmp     TOPP TOPN CMPCLK OUTP OUTN VDDA VSSA comparator
Xrst     TOPP TOPN LSBP LSBN RSTTOP HOLDLSB ENA VCMSTART VCM VREFP VREFN VDDA VSSA tp_reset

* ---- joins between blocks
* The channel level is not drawn, so these routes keep their estimates here
* whether or not the blocks they join are drawn.
Cwtopp   TOPP VSSA 4f    $ bootstrap, reset switches and comparator to the array, estimated
Cwtopn   TOPN VSSA 4f
Cwlsbp   LSBP VSSA 2f    $ reset switch to the LSB section, estimated
Cwlsbn   LSBN VSSA 2f
Cwoutp   OUTP VSSA 3f    $ comparator to the decision buffers, estimated
Cwoutn   OUTN VSSA 3f

* ---- clock pin
* Only the controller's input bridge loads the clock buffer.
Xckin    CLKIN VSSD VSSD VDDD VDDD CLK_L sky130_fd_sc_hd__clkbuf_1

* ---- sampling, reset and bias controls
* One buffer drives both bootstraps, so both sides sample at the same instant.
Xbsample SAMPLE_L VSSD VSSD VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_4
Xbrst    RSTTOP_L VSSD VSSD VDDD VDDD RSTTOP sky130_fd_sc_hd__buf_2
* The delay gate opens the LSB hold after the sampling switches, which fall on
* the same clock edge, so no charge leaves the held nodes.
Xbhold   HOLDLSB_L VSSD VSSD VDDD VDDD HOLDLSB sky130_fd_sc_hd__dlygate4sd3_1
Xbcmp    CMPCLK_L VSSD VSSD VDDD VDDD CMPCLK sky130_fd_sc_hd__clkbuf_4
Xbena    ENA_L VSSD VSSD VDDD VDDD ENA sky130_fd_sc_hd__buf_2
Xbvcm    VCMSTART_L VSSD VSSD VDDD VDDD VCMSTART sky130_fd_sc_hd__buf_2

* ---- DAC drivers, matched on both sides
* Each bit goes through one kit inverter, the cheapest kit driver, which keeps
* the channel transient within its CPU budget, and then through the array's
* own predriver and driver. The P array's inverters take DACP and the N
* array's take DACN, so a logic 1 pulls that plate to VREFN and both sides see
* the same cell delay.
Xbdp11   DACP_L11 VSSD VSSD VDDD VDDD DP11 sky130_fd_sc_hd__inv_1
Xbdp10   DACP_L10 VSSD VSSD VDDD VDDD DP10 sky130_fd_sc_hd__inv_1
Xbdp9    DACP_L9 VSSD VSSD VDDD VDDD DP9 sky130_fd_sc_hd__inv_1
Xbdp8    DACP_L8 VSSD VSSD VDDD VDDD DP8 sky130_fd_sc_hd__inv_1
Xbdp7    DACP_L7 VSSD VSSD VDDD VDDD DP7 sky130_fd_sc_hd__inv_1
Xbdp6    DACP_L6 VSSD VSSD VDDD VDDD DP6 sky130_fd_sc_hd__inv_1
Xbdp5    DACP_L5 VSSD VSSD VDDD VDDD DP5 sky130_fd_sc_hd__inv_1
Xbdp4    DACP_L4 VSSD VSSD VDDD VDDD DP4 sky130_fd_sc_hd__inv_1
Xbdp3    DACP_L3 VSSD VSSD VDDD VDDD DP3 sky130_fd_sc_hd__inv_1
Xbdp2    DACP_L2 VSSD VSSD VDDD VDDD DP2 sky130_fd_sc_hd__inv_1
Xbdp1    DACP_L1 VSSD VSSD VDDD VDDD DP1 sky130_fd_sc_hd__inv_1
Xbdp0    DACP_L0 VSSD VSSD VDDD VDDD DP0 sky130_fd_sc_hd__inv_1
Xbtp     TERMP_L VSSD VSSD VDDD VDDD TERMP sky130_fd_sc_hd__inv_1
Xbdn11   DACN_L11 VSSD VSSD VDDD VDDD DN11 sky130_fd_sc_hd__inv_1
Xbdn10   DACN_L10 VSSD VSSD VDDD VDDD DN10 sky130_fd_sc_hd__inv_1
Xbdn9    DACN_L9 VSSD VSSD VDDD VDDD DN9 sky130_fd_sc_hd__inv_1
Xbdn8    DACN_L8 VSSD VSSD VDDD VDDD DN8 sky130_fd_sc_hd__inv_1
Xbdn7    DACN_L7 VSSD VSSD VDDD VDDD DN7 sky130_fd_sc_hd__inv_1
Xbdn6    DACN_L6 VSSD VSSD VDDD VDDD DN6 sky130_fd_sc_hd__inv_1
Xbdn5    DACN_L5 VSSD VSSD VDDD VDDD DN5 sky130_fd_sc_hd__inv_1
Xbdn4    DACN_L4 VSSD VSSD VDDD VDDD DN4 sky130_fd_sc_hd__inv_1
Xbdn3    DACN_L3 VSSD VSSD VDDD VDDD DN3 sky130_fd_sc_hd__inv_1
Xbdn2    DACN_L2 VSSD VSSD VDDD VDDD DN2 sky130_fd_sc_hd__inv_1
Xbdn1    DACN_L1 VSSD VSSD VDDD VDDD DN1 sky130_fd_sc_hd__inv_1
Xbdn0    DACN_L0 VSSD VSSD VDDD VDDD DN0 sky130_fd_sc_hd__inv_1
Xbtn     TERMN_L VSSD VSSD VDDD VDDD TERMN sky130_fd_sc_hd__inv_1

* ---- decision to the logic
Xboutp   OUTP VSSD VSSD VDDD VDDD OUTP_L sky130_fd_sc_hd__buf_2
Xboutn   OUTN VSSD VSSD VDDD VDDD OUTN_L sky130_fd_sc_hd__buf_2

.ends dewsar_channel
