# The frozen benches' operating point did not converge

- **What failed.** noise and pm decks at tt_1v20_27c (`signoff sim`): "gmin stepping failed", "source stepping
  failed", then "Transient op failed, timestep too small"; the node voltages went to nan.
- **Cause.** GN and GP have only R_eff (1 to 2.2 Gohm) as their DC path, inside the RRL loop and the CM keepers'
  high-gain loops; Newton does not find the op from zero. With a 1 Mohm R_eff the same circuit converges.
- **Fix.** benches/common/frozen.inc gives each gate a second DC path, a noiseless 1 Mohm behind 1e12 H (open above
  1 Hz, 6e15 ohm at 1 kHz), beside the noisy R_eff that the AC and noise analyses see, and .nodeset starting
  guesses for O1, OUT, GN, GP and the CMC nets. The op then converges by source stepping, with no transient-op
  fallback (noise.py fails the run if there is one). The price: the op leaves out the gate current's drop across
  R_eff (mV); the chopped settle bench prints GN's common mode against VGN for comparison.
