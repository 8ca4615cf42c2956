# ngspice's PULSE sources skipped RRL pulses and clock edges

- **What failed.** rrl_settle at all three corners (70 to 86 periods, `signoff sim signoff/kedra.toml settle --corner
  C`): after settling by period 20, the per-period mean of RRP-RRN left its 5 % band in a burst from period 44 to
  70, at the same periods at every corner and with other solver settings (a 0.4 us maximum step, tighter abstol
  and vntol: scratch copies of the deck).
- **Cause.** GN's and GP's step at each RRL pulse (a scratch run with the gates saved, tt) showed whole pulses
  missing: the pulse at T/4 of period 45, both of periods 51, 57, 61, 63 and 67 moved GN by the 1.3 uV of leakage
  alone instead of the 150 uV of charge a pulse moves. A bare deck with the same sources and transient settings
  (tran 100n 2.5m 0 0.5u) reproduces it: ngspice 45 steps over 17 of 96 PULSE(0 1 106.25u 2n 2n 20.4n 50u) pulses
  and puts no time point on 15 of 100 PH1 edges of PULSE(0 1 100n 5n 5n 12.29u 25u); a PWL source repeated with
  r=0 puts points on every edge and every pulse. The first cut's chopped benches used the same PULSE sources.
- **Fix.** benches/common/supply_clocks.inc makes PH1, PH2 and RRLP from PWL sources repeated with r=0 (RRLP with
  td=100u), which the bare deck resolves on every edge.
