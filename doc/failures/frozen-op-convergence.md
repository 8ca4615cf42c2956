# The frozen benches' operating point did not converge

- **What failed.** noise and pm decks at tt_1v20_27c (`signoff sim`): "gmin stepping failed", "source stepping
  failed", then "Transient op failed, timestep too small"; the node voltages went to nan.
- **Cause.** GN and GP have only R_eff (1 to 2.2 Gohm) as their DC path, inside the RRL loop and the CM keepers'
  high-gain loops; Newton does not find the op from zero. With a 1 Mohm R_eff the same circuit converges.
- **Fix.** benches/common/frozen.inc gives each gate a second DC path, a noiseless 1 Mohm behind 1e12 H (open above
  1 Hz, 6e15 ohm at 1 kHz), beside the noisy R_eff that the AC and noise analyses see. It ends on the RRL
  outputs' centres (VGN for GN, VBP for GP) rather than on the RRL outputs: with the RRL loop closed at DC the op
  still failed at ss_1v08_0c (second attempt), and these benches have no mismatch, so the RRL's correction is nil
  and its outputs sit at those centres anyway. GN's path also carries the frozen main loop's DC term
  (0.01 x the output's differential, bounded), the CM keepers are bounded (tanh), and .nodeset gives starting
  guesses. The op then converges by gmin stepping at ss, with no transient-op fallback (noise.py and pm.py fail
  the run if there is one). The price: the op leaves out the gate current's drop across R_eff (mV); the chopped
  settle bench prints GN's common mode against VGN for comparison.
