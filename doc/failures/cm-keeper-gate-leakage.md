# The 5e-15 S common-mode keeper cannot hold the CMC nets

- **What failed.** The plan's keeper for the op-based benches (a VCCS of about 5e-15 S from the CM error into each
  CMC net) left the op latched: in the sc_cmfb block bench the op put the CM about 600 mV high with the tail
  nearly off; in the first noise deck it would not converge.
- **Cause.** The kit's PSP models carry gate tunnelling current: the stage-1 tail (w 30 um, l 8 um) draws about
  50 to 150 pA into its gate at 0.3 V (47 pA at tt and 129 pA at ff measured on a 40-unit tail in
  benches/blocks/sc_cmfb_tran.sp). A 5e-15 S keeper needs a CM error of I_g/g = tens of volts to supply it.
- **Fix.** The keeper is a voltage E = NB + 1e3 x (CM error) fed to the CMC net through 1e15 H (benches/common/
  frozen.inc): at DC it holds the CM to about 0.1 mV whatever the gate current, and the inductor opens it above
  about 1 Hz (its resonance with the CMC net), under the 100 Hz floor of the pm search. The pm bench breaks each
  loop by Middlebrook's double injection, so the keeper is never part of a measured loop.
