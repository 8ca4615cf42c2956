# rhigh values in the netlists' comments were 8 to 19 % low

**What failed.** A review of the netlists' comments in the style pass of step 3 found rhigh values that did not
follow from the devices beside them. An op of the kit's rhigh at 27 C with 0.1 V across (a scratch deck, the three
resistor corners) gives: l 882 um (bias, XRV) 2.86 Mohm where the comment said 2.4 (3.57 wcs, 2.14 bcs); l 588 um
(kedra_core, the RRL's switched resistors) 1.90 Mohm where it said 1.74; l 127 um (amp2, R_z) 412 kohm where it
said 345. The l 800 um degeneration resistors of amp2 (2.59 Mohm, stated 2.6) were right.

**Cause.** Those values were worked out as 1360 ohm/sq times length over the drawn width of 0.5 um; the kit's
model narrows the width (w - 0.04 um) and adds its ends.

**Fix.** The comments and the design note now give the op's values, and say what each size was derived with. No
device changed: every figure of the benches already came from the kit's model. What the corrected values move:
VBP's source sits 0.29 V under VDD at tt rather than 0.24 V (the settle bench prints the PMOS tail's least V_DS at
every corner, vds_ptail_mv, from the simulation itself); the RRL's R_eff is 466 Mohm rather than 446 (the frozen
benches keep 446 Mohm, which gives them the higher R_eff noise); amp2's R_z is 1.3/gm6 rather than 1.1/gm6 (the
pm rows are simulated, not derived).
