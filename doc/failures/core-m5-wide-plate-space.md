# The MIM units' Metal5 plates stood 0.44 um apart (M5.f)

- **What failed.** Issue 22: the kit's rule M5.f (0.6 um of space beside a Metal5 line wider than 10 um, over a run
  of more than 10 um) had 505 markers on the drawn core of commit 9f1268a, at the gaps between the cap_cmim units of
  the unit array and of C_INT. signoff's drc check passed.
- **Cause.** The cap_cmim PCell draws its Metal5 bottom plate 0.6 um round the MIM (MIM.c), so the 9.24 um unit's
  plate is 10.44 um wide and C_INT's 25.8 um unit's 27 um, both over M5.f's 10 um. `layout/kedra_core.py` set both
  arrays' pitch to the plate plus 0.44 um, from the narrow-line space. The kit's KLayout deck, which signoff's drc
  check runs, writes M5.f (and M1.e/f, Mn.e/f) as a separation between the metal and its own wide part, which under
  this machine's KLayout 0.30.8 gives no marker: run as signoff runs it (`ihp-sg13g2.drc`, flat) on 9f1268a's GDS,
  it reported none.
- **Fix.** Both arrays' pitch is the plate plus 0.6 um (the core 351.8 x 345.3 um, from 349.0 x 344.0).
  `layout/wide_metal.py` checks M1.e, M1.f, Mn.e and Mn.f on the core in `make test` and `make core` (0 markers;
  505 on 9f1268a's GDS), with drawn cases and the planted bug `tests/faults/core_m5_plates_044.patch` in
  `tests/test_layout.py` (README, "Known issues").
