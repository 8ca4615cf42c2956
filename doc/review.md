# kedra: the project's review table

One row per finding of the plan's design review (`../shared/design-review.md`, DR1 to DR9) and per case of the
second review (issue 4), with the test or run that shows it and its result as measured. "open" means not shown
yet. Figures come from the clean-clone CI run (`.ci/run`, `signoff run`) at commit ca1d818, schematic netlists
(the core is not drawn yet), unless the row names another run (`signoff sim signoff/kedra.toml BENCH --corner C`,
or a block bench).

## First review (design-review.md)

| DR | Finding | Shown by | Result as measured |
|---|---|---|---|
| DR1 | GN's common mode and GP sit outside every loop | settle bench (power-up, PRE for two periods, GN common mode and GP drift printed); power row | PRE ties GN to VGN and GP to VBP (transmission gates on GN). settle: GN's common mode 15.7 mV above VGN at tt, -4.7 at ss, 9.7 at ff (gate tunnelling current through R_eff); GP's drift from period 60 to 91-100: -0.6, -1.1, -0.2 mV. Power at tt 10.8 uW, met. The drift still keeps the settle row unmet (84 to 94 periods, doc/failures/gp-cm-drift.md): open |
| DR2 | a switched rhigh is mostly a switched capacitor | design note (C_sw = t_p/R + C_R,end derived, L chosen to minimise it); noise bench with R_eff in place of the switches; settle bench prints k S | R_eff = 1.0 Gohm from C_sw = 25 fF (10 ns, 790 kohm); R_eff's noise is in the noise bench (about 7 nV/rtHz for GP's pair, 4.5 for GN's at tt, from the bench's per-device noise) |
| DR3 | the frozen benches leave GN and GP without a DC path | noise and pm benches: R_eff from each gate to its RRL output, op printed, transient-op fallback fails the run (noise.py, pm.py and their pytest case) | both converge with no fallback at tt; the op values are printed by the noise bench. The 2 % comparison of the frozen op with the chopped steady state (risk 5) is open |
| DR4 | the RRL loop gain has a ceiling | settle row at three corners; settle prints the measured suppression rrl_s and k S | A_RRL = 0.54 (rrl_ota block bench, tt); settle at ss: rrl_s = 34, k_s = 0.048 per pulse (fit of the error's decay), far under 0.5; tt and ff: README table. The settle row itself is unmet (gate-leakage drift, signoff/pending) |
| DR5 | the RRL OTA's own offset escapes S; the ripple is triangular | ripple row (three corners, ten samples); rrl_ota block bench with 5 mV at its input | block bench (benches/blocks/rrl_ota_offset.sp, plain ngspice, tt, ss, ff): 5 mV of OTA offset leaves 0.45 to 1.3 uV in the pulse-pair average. Ripple row, worst of ten samples: 26.1 uV at tt, 17.9 at ss, 17.9 at ff against 50 |
| DR6 | the CM keeper of the op-based benches resonates | pm bench (every crossing printed, a loop with other than one crossing fails); pytest case of pm.py with two crossings | the keeper is a bounded gain keeper through 1e15 H (resonance near 1 Hz) and the loops are broken by Middlebrook's double injection; pm at tt shows one crossing per loop. pytest: `test_pm_two_crossings_fail` passes |
| DR7 | amp2's bandwidth has no upper bound | pm bench prints the main-loop crossover at three corners | fc_main 6.9 kHz at tt, 6.3 at ss, 7.2 at ff (0.32 to 0.36 f_CH) with 91 to 94 degrees of margin, after amp2's C_c went from 11.2 to 5.6 pF (3.7 kHz before) |
| DR8 | the offset budget at ff_1v32_70c is 28 uV | offset row (three corners, ten samples); an amp2 block mismatch run | amp2 alone, 10 seeds (benches/blocks/amp2_offset.sp, plain ngspice, the helper's run before C_c was halved): sigma 0.26 mV at tt, 0.26 at ss, 0.27 at ff, under the 0.45 mV budget. Offset row, worst of ten samples: 9.6 uV at tt, 9.9 at ss, 8.9 at ff against 30 |
| DR9 | smaller corrections (PSRR floor, CH1 noise, CI time) | psrr bench prints its DFT floor; noise bench; .ci/run prints the total time | psrr: worst sample 87.4 dB (ss); the DFT floor at 1.5 kHz is at most 4.4 uV at the output, 43 dB under the 0.63 mV that 70 dB allows. CH1's noise is in the noise bench (4.7 nV/rtHz at tt). A chopped run takes 125 to 190 s (design note); this CI run took 1620 s on 8 cores |

## Second review (issue 4)

| Case | Finding | Status | Shown by, result |
|---|---|---|---|
| 1 | GP's bias resistors undo half of the RRL's correction | fixed | rrl_ota has a second output pair centred on VBP that drives GP's switched resistors. Settle bench at tt with behavioural amp2 (first cut): final correction RRP-RRN of -4.6 mV with the fix against -10.3 mV with GP returned to VBP, at the same offset current: GN no longer has to carry the whole correction. Kept as the project's row `rrl_gp_share_tt` (GP's final differential over GN's, settle bench, at least 0.8): about 0.48 with GP returned to VBP (trajectory of that run), 1.50 with the fix at ss (`signoff sim ... settle --corner ss_1v08_0c`); tt in the README table. The reference of the settle figure is still periods 91 to 100, as the specification defines it |
| 2 | the timing logic has no input that tells it when to start PRE | not built yet; the rule is in the design note ("Timing logic") and the case in signoff/pending | the timing logic is step 3 |
