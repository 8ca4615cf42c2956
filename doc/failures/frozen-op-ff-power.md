# The frozen benches' op at ff lost by a change that moves no current

- **What failed.** With the tail's diode written as two rows of m=4 (the four strings of two) and its trim as one
  w=1.33u l=24u device, 14 instances fewer for the same circuit (the tail's current within 0.4 % at the three
  corners, ops of the frozen set-up with the schematic core), the noise bench at ff_1v32_70c with the extracted core
  did not finish in 10 minutes (build/p_noise_ff_f: gmin and source stepping failed before a transient op). A plain op
  of the frozen set-up with that extraction failed the same way (build/explore/opx_ff.sp in the power worktree);
  with either the bias block or amp2 of the previous commit in its place it converged.
- **Cause.** Not found: the frozen set-up's op at ff is fragile (doc/failures/frozen-op-*.md), and a change in the
  matrix's order or size alone moves Newton's path.
- **Fix.** The diode kept as twenty instances (eight in four strings of two, twelve in the trim string), with which
  the extracted op converges at the three corners and the step's noise, pm and boost runs finish. The cost is run
  time: 14 more MOS in every chopped run (about 5 % of the about 300 MOS that a chopped run loads).
