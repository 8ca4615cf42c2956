# The frozen benches held R_eff at 446 Mohm at every corner

**What failed.** The noise and pm benches stand in for the RRL's switched resistors with a resistor R_eff
(benches/common/frozen.inc), 446 Mohm at every corner, from R_eff = 1/(2 f_CH C_sw) with C_sw = t_p/R + C_body/4
worked out once with a hand value of R. The model bench (step 3) measures C_sw at each corner (block run csw: the
switched rhigh with its transmission gates, four 24.4 ns pulses between fixed ends 20 mV apart, both ways): GN's
R_eff is 481, 600 and 386 Mohm and GP's 485, 539 and 392 Mohm at tt, ss and ff (signoff sim model, this step). At
ff_1v32_70c the rhigh's bcs sheet resistance lets more charge through each pulse, so R_eff is 14 % under the
stand-in and its noise was counted low: the noise figure at ff read 24.00 nV/rtHz (CI run at bddb645).

**Cause.** One hand-derived R_eff for all corners, with R from 1360 ohm/sq over the drawn width
(doc/failures/rhigh-values-in-comments.md), where C_sw follows the resistor's corner and the switches' charge.

**Fix.** frozen.inc picks reffn (GN) and reffp (GP) by vdd, the way its nodesets already follow the corners:
480, 600 and 390 Mohm for GN and 480, 540 and 390 Mohm for GP at tt, ss and ff (the measured values to two
figures). A first cut took quadratics through the exact values; the pm bench's op at ff then failed (NaN through
gmin and source stepping) with 385/390 Mohm and converged with 390/390 and 446/446 (scratch copies of pm.sp at
ff), so the frozen op stays on a knife edge there (signoff/pending, kedra_frozen_op_crossings) and the values are
now exact constants. signoff sim noise afterwards: vn_nv 21.04, 23.03 and 24.12 nV/rtHz at tt, ss and ff (met;
split_reff_gp_nv 5.35 and split_reff_gn_nv 4.29 at ff, from 5.0 and 4.0), vn_10hz_nv 22.23, 24.34 and 25.19 (the
project row vn_10hz misses at ff by more than before, 25.19 against 25.07: signoff/pending); signoff sim pm: the
same margins as before to 0.03 deg. At the corners' crossings (outside CI) the pick by vdd takes the R_eff of the
corner with that supply, not of its resistors.
