# ======================================================================================================================
# flow/constraint.sdc: kedra_timing's clocks, ports and derates
# ======================================================================================================================
# Read by the flow at each step and by flow/report.tcl at each corner on its own. Units: ns and pF (Liberty's).

current_design kedra_timing

# ---- clocks ----------------------------------------------------------------------------------------------------------
set clk_period  48.828                                             ;# 20.48 MHz
set io_budget   [expr {0.2 * $clk_period}]                         ;# each port's share of the period outside

create_clock -name clk -period $clk_period [get_ports clk]
# No divider: every clock inside is clk through a gate (pd's sg13g2_lgcp_1, then sg13g2_or2 gates whose enables
# change only while their clock is high, and the RRL enable's sg13g2_nor2b on the inverted clock), so clk itself
# reaches every flip-flop and STA times each path at clk's full rate, a bound on the gated clocks' fewer edges. The
# gates' enables are checked by the clock-gating checks that STA infers on them (and the lgcp's own Liberty checks).
set_clock_uncertainty -setup 0.20 [get_clocks clk]                 ;# jitter of the outside oscillator
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# rrlp = clk & rrl_en leaves as a clock: a generated clock on its port lets STA trace it through the AND gate
# (-combinational: never through rrl_en's register); the gate's own checks follow below
create_generated_clock -name rrlp -source [get_ports clk] -combinational [get_ports rrlp]

# ---- the RRL clock gate: rrlp = clk & rrl_en -------------------------------------------------------------------------
# OpenSTA infers a clock-gating check only where the gated clock reaches a register, and rrlp reaches only its port,
# so the gate's two checks are written out: rrl_en steady from clk's rise at the gate to clk's fall there. The gate
# is the AND cell that drives rrlp, behind the port's buffers (followed back from the port: rrlp's wider fan-in, which
# runs through the enable's flip-flop into its decoding, holds other AND cells); its clock pin is the input that
# carries clk.
set rrl_drv [get_pins -quiet -of_objects [get_nets rrlp] -filter "direction == output"]  ;# the port's net
for {set hop 0} {$hop < 8 && [llength $rrl_drv] == 1} {incr hop} {
    set rrl_cell [get_cells -of_objects $rrl_drv]
    if {![string match sg13g2_buf_* [get_property $rrl_cell ref_name]] &&
        ![string match sg13g2_dlygate* [get_property $rrl_cell ref_name]]} { break }
    set rrl_in  [get_pins -of_objects $rrl_cell -filter "direction == input"]
    set rrl_drv [get_pins -quiet -of_objects [get_nets -of_objects $rrl_in] -filter "direction == output"]
}
set rrl_gate {}
if {[llength $rrl_drv] == 1} {
    set rrl_cell [get_cells -of_objects $rrl_drv]
    if {[string match sg13g2_and2_* [get_property $rrl_cell ref_name]]} { set rrl_gate $rrl_cell }
}
if {[llength $rrl_gate] != 1} { error "constraint.sdc: no AND cell drives rrlp (behind its buffers)" }
set rrl_gate_clk {}
set rrl_gate_en  {}
foreach pin [get_pins -of_objects [lindex $rrl_gate 0] -filter "direction == input"] {
    if {[llength [get_property $pin clocks]] > 0} { lappend rrl_gate_clk $pin } else { lappend rrl_gate_en $pin }
}
if {[llength $rrl_gate_clk] != 1 || [llength $rrl_gate_en] != 1} { error "constraint.sdc: no clock and enable pin" }

set_data_check -rise_from $rrl_gate_clk -to $rrl_gate_en -setup 0.0  ;# rrl_en set up before clk rises at the gate
set_data_check -fall_from $rrl_gate_clk -to $rrl_gate_en -hold  0.0  ;# rrl_en held until clk has fallen there
# A data check is a zero-cycle check: these two move its edges so that rrl_en, launched at clk's fall, is checked
# against the next rise (setup) and against the same fall that launched it (hold). OpenSTA warns that the pin is
# no valid end point (STA-1551) and applies them all the same: report.tcl's gate_* figures show the two checks.
set_multicycle_path -setup  1 -to $rrl_gate_en                    ;# setup: the rise after the launching fall
set_multicycle_path -hold  -1 -to $rrl_gate_en                    ;# hold: the launching fall itself

# ---- ports -----------------------------------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]               ;# an ordinary on-chip driver, clock included
set_load         0.02 [all_outputs]                                ;# an sg13g2_inv_1 in the core and its wire

# ph1, ph2, pre and fs change with clk's rising edge and must settle within a fifth of the period
set_output_delay -max $io_budget -clock clk [get_ports {ph1 ph2 pre fs}]
set_output_delay -min 0.0        -clock clk [get_ports {ph1 ph2 pre fs}]

# rst_n is asynchronous: asserted at any time and released through the two-stage synchroniser, so its only
# bound is a maximum delay to the flip-flops' clear pins; its hold (removal) check has no meaning
set_input_delay  0.0 -clock clk [get_ports rst_n]
set_max_delay    $io_budget -ignore_clock_latency -from [get_ports rst_n]  ;# asynchronous input: a bound only
set_false_path   -hold -from [get_ports rst_n]                             ;# asynchronous input: no hold check

# pd is asynchronous as rst_n (it resets through the same synchroniser) and also reaches the clock gate's latch,
# which samples it while clk is low; fsr is asynchronous and sampled by a two-stage synchroniser once a period
set_input_delay  0.0 -clock clk [get_ports {pd fsr}]
set_max_delay    $io_budget -ignore_clock_latency -from [get_ports {pd fsr}]
set_false_path   -hold -from [get_ports {pd fsr}]

# ---- derates ---------------------------------------------------------------------------------------------------------
set_timing_derate -early 0.95                                      ;# 5 % on cells and nets, on early paths
set_timing_derate -late  1.05                                      ;# and on late ones
