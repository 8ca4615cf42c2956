# Start-ups at ss_1v08_0c stopped on "timestep too small"

- **What failed.** Chopped runs at ss_1v08_0c stopped a few microseconds after power-up with `doAnalyses: TRAN:
  Timestep too small ... trouble with node "ibias"`: in the first full `signoff run`, settle (nominal) and psrr
  samples 2 and 6; after the GN switch change, chop samples 1, 2 and 4 (`signoff sim ... chop --corner
  ss_1v08_0c`).
- **Cause.** Numerical, not electrical: a run of the failing sample with a 5 ns step shows IBIAS, NB, PB, VGN and
  VBP moving smoothly through the failure time. With reltol 1e-3 and a 1 us maximum step, Newton fails at one
  time point during the start-up and the step collapses. ITL4 = 100, a larger gmin or maxord 2 did not help.
- **Fix.** A 0.5 us maximum step in the chopped decks: samples 1 and 4, which failed at 1 us, run to the end
  (sample 4 took 153 s, about what the 1 us runs took). The IBIAS source of the benches also ramps with the
  supply and carries 1 pF of pin capacitance (benches/common/supply_clocks.inc), as a bias pin does.
