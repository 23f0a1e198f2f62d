# ------------------------------------------------------------------------------
# figures.tcl : slack, layout checks and power of routed sar_ctrl
# ------------------------------------------------------------------------------

# One corner for each session, so that the forwarded strobe's latency never
# mixes a slow clock with fast data.

set corner  $::env(FIGURES_CORNER)
set folder  $::env(FIGURES_DIR)

# ------------------------------------------------------------------------------
# Design at one corner
# ------------------------------------------------------------------------------

read_liberty $::env(FIGURES_LIBERTY)
read_db      $::env(FIGURES_ODB)
read_sdc     $::env(FIGURES_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Routing DRC, antennas and unrouted nets
# ------------------------------------------------------------------------------

# These run before extraction, which splits the routed wires and leaves the
# router's checker reporting hundreds of false shorts.
if {$::env(FIGURES_TASK) eq "layout"} {
    drt::check_drc -output_file $folder/drc.rpt
    check_antennas -report_file $folder/antenna.rpt

    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net getSigType] in {POWER GROUND}} {
            continue
        }
        set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$terminals > 1 && [$net getWire] eq "NULL"} {
            puts "unrouted net [$net getName]"
            incr unrouted
        }
    }
    puts "unrouted nets = $unrouted"
}

# ---- parasitics from the routed layout
if {$::env(FIGURES_TASK) ne "layout"} {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(FIGURES_RC_RULES)
    write_spef $folder/$corner.spef
    read_spef  $folder/$corner.spef
}

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

if {$::env(FIGURES_TASK) eq "timing"} {
    report_worst_slack -max -digits 3
    report_worst_slack -min -digits 3
    report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
        > $folder/${corner}_setup.rpt
    report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
        > $folder/${corner}_hold.rpt
}

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

if {$::env(FIGURES_TASK) eq "power"} {
    read_vcd -scope $::env(FIGURES_VCD_SCOPE) $::env(FIGURES_VCD)
    report_power -digits 4
}

puts "figures complete"
