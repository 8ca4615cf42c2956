# ======================================================================================================================
# flow/report.tcl: one corner's figures of the routed kedra_timing
# ======================================================================================================================
# Run by flow/report.py as `openroad -no_init -exit flow/report.tcl`, once for each corner, with one Liberty loaded:
#   KEDRA_RESULTS  the flow's results folder (6_final.odb, 6_final.spef)
#   KEDRA_SDC      flow/constraint.sdc (clocks, ports, the RRL gate's checks and the 5 % derates)
#   KEDRA_LIB      the corner's Liberty file
#   KEDRA_WHAT     timing (worst slacks), layout (cells, area, antennas, DRC) or power (report_power)
#   KEDRA_VCD      power only: the value change dump of the gate-level run (flow/power_tb.sv) to read
# Each figure is printed as `kedra_figure NAME = NUMBER`; report.py reads these and nothing else. Any error stops
# openroad with a non-zero exit.

# ---- load one corner -------------------------------------------------------------------------------------------------
set results $::env(KEDRA_RESULTS)
set what    $::env(KEDRA_WHAT)

read_liberty $::env(KEDRA_LIB)
read_db      $results/6_final.odb
read_sdc     $::env(KEDRA_SDC)
set_propagated_clock [all_clocks]                                  ;# the built tree, as in sign-off
read_spef    $results/6_final.spef                                 ;# the flow's extraction of the routed nets

proc figure {name value} {
    if {![string is double -strict $value]} { error "report.tcl: $name is '$value', not a number" }
    puts [format "kedra_figure %s = %.6g" $name $value]
}

# ---- timing: worst setup and hold slack over every check, the RRL gate's own checks among them -----------------------
proc worst_ns {min_max} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $min_max]]
    if {abs($slack) > 1e6} { error "report.tcl: no $min_max path is constrained" }  ;# INF: nothing was timed
    return $slack
}

proc gate_slack_ns {min_max} {
    set ends [find_timing_paths -to $::rrl_gate_en -path_delay $min_max]
    if {[llength $ends] == 0} { error "report.tcl: the RRL gate has no $min_max check" }
    return [get_property [lindex $ends 0] slack]
}

if {$what eq "timing"} {
    figure setup_ws_ns       [worst_ns max]
    figure hold_ws_ns        [worst_ns min]
    figure gate_setup_ns     [gate_slack_ns max]                   ;# rrl_en set up before clk rises at the gate
    figure gate_hold_ns      [gate_slack_ns min]                   ;# rrl_en held until clk has fallen there
}

# ---- layout: cells, core area, antennas and the router's own DRC of the final database -------------------------------
if {$what eq "layout"} {
    set block [ord::get_db_block]
    set dbu   [$block getDbUnitsPerMicron]
    set cells 0
    set cell_area 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} { continue }  ;# filler and taps hold no logic
        incr cells
        set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
    set core [$block getCoreArea]
    figure cell_count        $cells
    figure cell_area_um2     $cell_area
    figure core_area_um2     [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

    check_antennas
    figure antenna_violations [ant::antenna_violation_count]

    set drc_file [file join $results 6_final_check_drc.rpt]
    file delete -force $drc_file
    drt::check_drc -output_file $drc_file
    set count 0
    if {[file exists $drc_file]} {                                  ;# the checker writes its file on any marker
        set fh [open $drc_file]
        foreach line [split [read $fh] "\n"] { if {[string match "*violation type*" $line]} { incr count } }
        close $fh
    }
    figure final_drc_violations $count
}

# ---- power: every net's activity from the gate-level run of the routed netlist (flow/power_tb.sv) --------------------
# KEDRA_VCD names the dump of one window (run: 8 periods of chopping after PRE and FS; pd: 8 periods' time with pd
# high and clk running), scope kedra_power_tb/dut. The dump covers every net of the netlist, the clock port and
# every gated clock among them, so no activity is assumed: a gated clock carries the edges it has, and clk at the
# input its 20.48 MHz. report_power's total is printed with its leakage part.
if {$what eq "power"} {
    read_vcd -scope kedra_power_tb/dut $::env(KEDRA_VCD)
    set total {}
    set leak {}
    set tmp [file join $results 6_final_power_[file rootname [file tail $::env(KEDRA_VCD)]].rpt]
    report_power -digits 6 > $tmp
    set fh [open $tmp]
    foreach line [split [read $fh] "\n"] {
        if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> internal switching leakage sum]} {
            set total $sum
            set leak  $leakage
        }
    }
    close $fh
    if {$total eq ""} { error "report.tcl: no Total line in report_power" }
    figure power_uw          [expr {$total * 1e6}]
    figure leakage_uw        [expr {$leak * 1e6}]
}
