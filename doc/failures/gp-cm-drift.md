# Gate tunnelling on the Gohm gate nodes: the RRL's final value wanders

- **What failed.** The rrl_settle row at tt_1v20_27c: 84 periods against 60 (`signoff sim signoff/kedra.toml settle
  --corner tt_1v20_27c`). The per-period mean of RRP-RRN reaches its 5 % band by about period 20, holds it to
  about period 75, then leaves it as the value it is compared with (periods 91 to 100) moves.
- **Cause.** A 12 ms run of the same deck (240 periods, scratch copy of benches/settle.sp) shows the slow part:
  GN's common mode sits 21 to 23 mV above its RRL target and GP's climbs from 1 to 6 mV above its own over
  240 periods without settling, and O1's common mode drifts from 595 to 584 mV. Both gates hang on R_eff = 1 Gohm;
  the kit's PSP models carry gate tunnelling currents of tens of pA on the 108 um^2 NMOS and 256 um^2 PMOS
  input devices, so each gate sits I_g R_eff away from its target and reaches it only with tau = R_eff C, about
  100 to 200 periods. The stage-1 current follows GP's common mode (weak inversion: 10 % per 4 mV), so Gm, and
  with the settle bench's current-type offset (0.2 uA) the needed correction, drift by 10 to 20 % through the run.
- **Fix.** Not found yet; the row stays pending. The levers each cost noise: a lower R_eff (faster, smaller I R
  offsets, but its noise on GP and GN grows), smaller input devices (less gate current, more flicker at f_CH).
  Attempts so far, each a full settle run at tt: (1) 50 ns pulses every 5 periods, R_eff 2.2 Gohm: 101 periods
  (doc/failures/rrl-pulse-every-5.md), behavioural amp2; (2) 10 ns pulses every period, R_eff 1.0 Gohm, GP on
  the VBP-centred RRL pair: 84 periods with a behavioural amp2, 97 with the transistor amp2 (C_c 11.2 pF,
  C_INT 5 pF); (3) the same with GP returned to VBP (the plan's circuit before the second review), behavioural
  amp2: 84 periods, final correction twice as large; (4) the current circuit (C_c 5.6 pF, C_INT 10 pF, PMOS
  w 128 um): 84 periods (`make sim` at tt).
- **Also seen.** The power row at tt read 10.8 uW in the first clean-clone CI run (commit 84442a7) against 9.5 uW
  a few changes earlier: after GN's switches became transmission gates and GP's PMOS switches grew to 1 um, GP's
  common mode drifts down by 4.7 mV over the run instead of up, so the stage-1 PMOS current is about 12 % higher in
  periods 61 to 100. The row is met, with little margin; it stands in signoff/pending as kedra_power_margin.
