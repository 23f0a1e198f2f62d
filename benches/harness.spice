* ------------------------------------------------------------------------------
* harness.spice : sar_ctrl in d_cosim, its bridges and the channel
* ------------------------------------------------------------------------------

* Included by the channel benches, which supply the pins: vinp, vinn, clkin,
* en, mode, vrefp, vrefn, vdda and vddd. $ROOT is the project's root. The
* common-mode node vcm is left to the bench.

* ---- channel
Xchan vinp vinn vrefp vrefn vdda 0 vddd 0 clkin clk_l
+ sample_l rsttop_l holdlsb_l cmpclk_l ena_l vcmstart_l
+ dacp_l11 dacp_l10 dacp_l9 dacp_l8 dacp_l7 dacp_l6 dacp_l5 dacp_l4 dacp_l3 dacp_l2 dacp_l1 dacp_l0 termp_l
+ dacn_l11 dacn_l10 dacn_l9 dacn_l8 dacn_l7 dacn_l6 dacn_l5 dacn_l4 dacn_l3 dacn_l2 dacn_l1 dacn_l0 termn_l
+ outp_l outn_l vcm dewsar_channel

* ---- logic inputs
abin [clk_l en mode outp_l outn_l] [d_clk d_en d_mode d_outp d_outn] logic_in
.model logic_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)

* ---- controller
* vlnggen places out_word ahead of out_control; the Makefile checks this order.
actrl [d_clk d_en d_mode d_outp d_outn]
+ [dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dir valid
+  d_sample d_rsttop d_holdlsb d_cmpclk d_ena d_vcmstart
+  d_dacp11 d_dacp10 d_dacp9 d_dacp8 d_dacp7 d_dacp6 d_dacp5 d_dacp4 d_dacp3 d_dacp2 d_dacp1 d_dacp0 d_termp
+  d_dacn11 d_dacn10 d_dacn9 d_dacn8 d_dacn7 d_dacn6 d_dacn5 d_dacn4 d_dacn3 d_dacn2 d_dacn1 d_dacn0 d_termn] controller
.model controller d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

* ---- logic outputs
* The bridges stand in for the controller's output flip-flops; the kit
* buffers inside the channel are the real drivers of every analog input.
about [d_sample d_rsttop d_holdlsb d_cmpclk d_ena d_vcmstart
+  d_dacp11 d_dacp10 d_dacp9 d_dacp8 d_dacp7 d_dacp6 d_dacp5 d_dacp4 d_dacp3 d_dacp2 d_dacp1 d_dacp0 d_termp
+  d_dacn11 d_dacn10 d_dacn9 d_dacn8 d_dacn7 d_dacn6 d_dacn5 d_dacn4 d_dacn3 d_dacn2 d_dacn1 d_dacn0 d_termn]
+ [sample_l rsttop_l holdlsb_l cmpclk_l ena_l vcmstart_l
+  dacp_l11 dacp_l10 dacp_l9 dacp_l8 dacp_l7 dacp_l6 dacp_l5 dacp_l4 dacp_l3 dacp_l2 dacp_l1 dacp_l0 termp_l
+  dacn_l11 dacn_l10 dacn_l9 dacn_l8 dacn_l7 dacn_l6 dacn_l5 dacn_l4 dacn_l3 dacn_l2 dacn_l1 dacn_l0 termn_l] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)
