# The boost latches on the schematic core: its loop gain is set by the X nodes' wiring

- **What failed.** The boost bench (benches/boost.sp, the open-input loop gain, row boost_loop_open at most 0.95)
  on the schematic core with C_B one unit and a 3.3 um trim: 1.104 (tt), 1.107 (ss), 1.094 (ff) (`signoff sim
  signoff/kedra.toml boost --corner C --schematic`). A scratch chopped run at tt with each input through 1 Gohm
  and BST high latched: OUTP-OUTN left zero near period 10 and sat at 1.173 V (OUTP 1.184, OUTN 0.012 V) from
  period 40 on (build/eoff_bare_tt). With the inputs driven, zin from charge at tt read 9.54 Mohm as a magnitude
  and -8.51 - j4.33 Mohm as a complex value: a negative input resistance, which a magnitude alone passes
  (build/zq_bare_tt). The first cut's 2.1 um trim (7 fF), with step 3's wiring estimated, read
  0.868/0.882/0.846, under DR29's 0.93, and zin would have been about 7 Mohm at tt.
- **Cause.** T = G C_B/(C_S + C_p + C_B) with C_p the X node's capacitance and C_B net of any coupling from X to
  a node that carries the output with the opposite sign. The schematic has almost no C_p (T 1.104 gives
  C_S + C_p + C_B = 13.1 pF, C_S + C_B alone). Step 3's drawn core put about 0.75 pF of wiring on each X and 18 fF
  from X to Y, C_F's chopped end, which is the output with the sign opposite to C_B's drive, so a negative C_B:
  at tt the X wiring alone reads 0.930, without its X-to-Y part 1.052 (scratch runs with the estimates on a copy
  of the core schematic). One femtofarad of X-to-Y moves T by 0.0067.
- **Fix.** The trim is fitted on the estimate of the drawn wiring (3.3 um, T 0.930/0.946/0.907 at tt/ss/ff with
  step 3's wiring; |zin| 13.4/11.2/14.7 Mohm), and must be refitted with the boost bench on the redrawn core's
  extraction before the row is judged; the redraw should shield X from Y and FB (then one unit without a trim
  gives T 0.931/0.938/0.918 and |zin| 11.25 Mohm at ss, 18.1 at ff, on the same estimate) or hold that coupling at step 3's 18 fF. The row is judged extracted: on the schematic it fails, as
  it should, since the schematic is not the product. zin is to be printed with its real part beside its
  magnitude (the design note's table gives both for the chosen trim: 10.29 - j8.56 Mohm at tt).
