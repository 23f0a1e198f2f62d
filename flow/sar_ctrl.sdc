# ------------------------------------------------------------------------------
# sar_ctrl.sdc : timing constraints of the conversion controller
# ------------------------------------------------------------------------------

current_design sar_ctrl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk -period 62.5 -waveform {0 31.25} [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# CMPCLK is CLK gated by the search enable and strobes the comparator. The
# decisions are timed from this forwarded copy, so its gate and port delay
# count against them.
create_generated_clock -name cmpclk -source [get_ports clk] -combinational [get_ports cmpclk]

# The frame uses both edges, and CLK may run at any duty cycle from 45 % to
# 55 %, so either half clock can be as short as 28.125 ns. Paths between
# opposite edges take the 3.125 ns difference as setup uncertainty, on top of
# the 0.1 ns for jitter.
set_clock_uncertainty -setup 3.225 -rise_from [get_clocks clk]    -fall_to [get_clocks clk]
set_clock_uncertainty -setup 3.225 -fall_from [get_clocks clk]    -rise_to [get_clocks clk]
set_clock_uncertainty -setup 3.225 -rise_from [get_clocks cmpclk] -fall_to [get_clocks clk]

# ------------------------------------------------------------------------------
# Strobe gate
# ------------------------------------------------------------------------------

# The gate that makes CMPCLK drives only the port, so OpenSTA infers no clock
# gating check there. Data checks stand in for it: the search enable must
# change after CLK has fallen at the gate and settle before CLK rises again,
# or the comparator sees a spurious strobe. OpenSTA makes data checks zero-cycle,
# so the multicycle pair moves setup to the next rising edge and hold to the
# launching falling edge.
proc strobe_gate_inputs {port} {
    set net [get_nets $port]
    while {1} {
        set driver [get_pins -of_objects $net -filter "direction==output"]
        if {[llength $driver] != 1} {
            error "no single driver found behind $port"
        }
        set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction==input"]
        if {[llength $inputs] > 1} {
            return $inputs
        }
        set net [get_nets -of_objects $inputs]
    }
}

set strobe_clock  {}
set strobe_enable {}
foreach pin [strobe_gate_inputs cmpclk] {
    if {[llength [get_property $pin clocks]] > 0} {
        lappend strobe_clock $pin
    } else {
        lappend strobe_enable $pin
    }
}
if {[llength $strobe_clock] != 1 || [llength $strobe_enable] != 1} {
    error "the gate behind cmpclk has no single clock and enable input"
}
set_data_check -from $strobe_clock -to $strobe_enable -setup 0.0
set_data_check -from $strobe_clock -to $strobe_enable -hold 0.0
set_multicycle_path -setup 1  -to $strobe_enable
set_multicycle_path -hold  -1 -to $strobe_enable

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads in the channel
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X [get_ports {en mode outp outn}]

# Every output drives one kit cell (inv_1, buf_2, buf_4, clkbuf_4 or
# dlygate4sd3_1, at most 2.4 fF) over a short route of the channel.
set_load 0.005 [all_outputs]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# Port delays come from the strobe-to-capture and capture-to-strobe budgets of
# the Dewsar architecture, section 4 (Budgets), taken at the 28.1 ns half clock.

# OUTP and OUTN are valid 7 ns after the strobe at slow_cold (comparator 5 ns,
# SR latch 2 ns), and 0.5 ns more covers the strobe's own kit buffer. They are
# captured on the falling edge.
set_input_delay -clock cmpclk -max 7.5 [get_ports {outp outn}]
set_input_delay -clock cmpclk -min 0.0 [get_ports {outp outn}]

# MODE comes from the receiver's logic on CLK and is read only on the falling
# edge that starts a frame. The budget does not cover it, so it is given half
# of the shortest half clock.
set_input_delay -clock clk -max 14.0 [get_ports mode]
set_input_delay -clock clk -min 0.0  [get_ports mode]

# EN is asynchronous. Its fall clears both synchroniser stages without a clock,
# and its rise is resynchronised by them, so recovery and removal at those two
# stages are not timed. Its route is bounded to the 5 ns that the budget gives
# a flip-flop and its kit buffer.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# The array must settle to 0.1 LSB (18 ns) with a 5 ns margin before the next
# strobe, behind the kit inverter and the array's own driver (2 ns). That
# leaves 3.1 ns of the shortest half clock for the clock tree, the flip-flop
# and the port buffer, inside the budget's 5 ns for flip-flop, kit buffer and
# driver.
set dac_outputs [get_ports {dacp[*] dacn[*] termp termn}]
set_output_delay -clock clk -max 25.0 $dac_outputs
set_output_delay -clock clk -min 0.0  $dac_outputs

# Switch controls and the word reach a kit buffer and then a switch or the
# receiver's register. The budget does not split these, so they are allowed
# 10 ns and must settle before either edge.
set other_outputs [get_ports {sample holdlsb rsttop ena vcmstart dout[*] dir valid}]
set_output_delay -clock clk -max 10.0 $other_outputs
set_output_delay -clock clk -min 0.0  $other_outputs
set_output_delay -clock clk -clock_fall -add_delay -max 10.0 $other_outputs
set_output_delay -clock clk -clock_fall -add_delay -min 0.0  $other_outputs
