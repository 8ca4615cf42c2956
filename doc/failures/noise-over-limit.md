# Input-referred noise over 25 nV/rtHz at the typical corner

- **What failed.** noise row at tt_1v20_27c: 29.4 nV/rtHz in the first transistor cut (`signoff sim
  signoff/kedra.toml noise --corner tt_1v20_27c`), 25.7 after the changes below, against 25.
- **Cause.** The per-device output noise at 20 kHz of the same deck (a scratch copy of benches/noise.sp with a
  one-point `.noise` and its device summary), input-referred, as shares of the total power:

  | source | first cut, nV/rtHz | now, nV/rtHz |
  |---|---|---|
  | stage-1 PMOS pair (thermal, flicker at f_CH, gate-current noise) | 19.9 | 19.1 |
  | stage-1 NMOS pair | 13.2 | 12.6 |
  | amp2 (input pair, R_z, second stage: not shielded above its f_u) | 13.0 | 9.5 |
  | R_eff on GP (GP's node is high-impedance at f_CH) | 8.8 | 6.8 |
  | CH1 | 4.7 | 4.7 |
  | R_eff on GN | 4.5 | 4.5 |
  | total | 29.4 | 25.7 |

  The kit's PMOS has gamma = 1.27 (NMOS 0.70), its flicker at 20 kHz is as large as its thermal noise at these
  areas, and the gate tunnelling current adds shot noise at the high-impedance GP node. A1 is about 70 (NMOS
  gm/gds 36 at 0.3 V), so amp2's noise is divided by less than the plan's 100.
- **Fix so far.** amp2's C_c from 11.2 to 5.6 pF a side (f_u 15 kHz: its first stage now shields the second stage at
  f_CH; the main loop crosses at 6.9 kHz, 0.35 f_CH, as DR7 asks), C_INT from 5 to 10 pF (lowers GP's impedance),
  the stage-1 PMOS from w 64 to 128 um (halves its flicker). Still 0.7 nV over at tt; ss and ff are in the
  README table. Next levers, each with its cost: stage-1 current 3 to 3.5 uA a side (about -0.6 nV, +1.2 uW);
  amp2's input current doubled with C_c back to 11.2 pF (about -0.6 nV); a larger NMOS for its flicker
  (about -0.8 nV, but more C_par at GN).
