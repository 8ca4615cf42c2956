# PD's first two switches for amp2's CM control: flicker into CMC, then an op that did not converge

- **What failed.** (1) With PD's switch from amp2's CMC to VSS (an NMOS of w=0.15u l=1u, off in operation), the
  noise bench at ff_1v32_70c (`signoff sim signoff/kedra.toml noise --corner ff_1v32_70c`, extracted core,
  build/p_noise_ff_a in the power worktree) read amp2_10hz_nv 57.9 against 7.6 without it (vn_10hz_nv 62.7 against
  25.2) and amp2_bb_nv 4.25 against 3.32: the switch's flicker was the largest of amp2's sources at 10 Hz, 12 times
  amp2's input pair at the output. (2) Moved into MC's source (an NMOS in series, on in operation), the frozen op at
  ff_1v32_70c did not converge (gmin and source stepping failed, the run fell back to a transient op and the noise
  run was void: build/p_noise_ff_b; a plain op of the frozen set-up with the schematic core failed the same way,
  and converged with that one switch removed).
- **Cause.** (1) The off switch's leakage current carries flicker straight into CMC, which in the frozen bench is
  held only by capacitors and a keeper open above 1 Hz: gigaohms at 10 Hz. (2) Not found; the frozen set-up's op
  is known to be fragile (doc/failures/frozen-op-*.md), and a new node between MC and VSS was enough to lose it.
- **Fix.** A PMOS switch in M10's and M11's common source (XPGS, w=1u l=0.5u, on in operation: both carry 50 nA
  through it, so the mirror keeps its ratio and its noise is common mode). With it the frozen op converges at the
  three corners (schematic) and at ff extracted, and amp2_10hz_nv is 7.73 at ff (build/p_noise_ff_c).
