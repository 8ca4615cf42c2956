# The RRL clock gate had no timing check in the flow

- **What failed.** First cut of flow/constraint.sdc (`bash flow/run.sh`, 6_final.odb read at the slow corner):
  `report_checks -through` the AND gate's enable pin (rrlp = clk & rrl_en) found no check at all; the only path
  through it ended unconstrained at the port's buffer. The gate that must pass exactly clk's high phase of
  cycles 128 and 384 was left untimed, with setup and hold slacks that looked clean.
- **Cause.** OpenSTA infers a clock-gating check only where the gated clock goes on to a register's clock pin
  (`hasDownstreamClkPin` in VisitPathEnds::visitGatedClkEnd); rrlp reaches only its output port, so the generated
  clock on it brought no check. Written out by hand as `set_data_check`, the checks came out at the wrong edges
  (setup slack -25.07 ns at slow): a data check is a zero-cycle check, so rrl_en, launched at clk's fall, was
  compared with the rise before it, and its hold with the fall a period earlier.
- **Fix.** flow/constraint.sdc finds the gate (the one sg13g2_and2 in rrlp's fan-in; its clock pin is the input
  that carries clk) and sets `set_data_check -rise_from CLK -to EN -setup 0` and `-fall_from CLK -to EN -hold 0`,
  with `set_multicycle_path -setup 1` and `-hold -1` to EN, which put setup at the next rise and hold at the
  launching fall. report.py prints the two as gate_setup_slow_ns (23.76) and gate_hold_fast_ns (0.12), and
  report.tcl stops if either is missing.
