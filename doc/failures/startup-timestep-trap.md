# Faster solver settings stopped the chopped start-up on "timestep too small" at ibias

- **What failed.** The chop deck with trap at reltol 1e-3 (or gear at 2e-3), 20 and 15 % faster than gear at 1e-3
  (known-traps.md), stopped some mismatch samples with `doAnalyses: TRAN: Timestep too small ... trouble with node
  "ibias"`. On the extracted core of step 3 (commit e8f022e), the chop deck cut to 120 us, 10 samples at each of the
  three corners (the seeds CI runs; scratch runs under build/ci/x2): trap at 1e-3 stopped 7 of 30 (ss samples 1, 2,
  3, 4, 6; tt sample 2; ff sample 2), gear at 2e-3 stopped ss sample 2; gear at 1e-3 (as landed) none.
- **Cause.** Numerical, in the first microseconds, and in two places. (1) During the supply ramp (0.31 us, the supply
  at 0.33 V; ss samples 2 and 3): the step had doubled to 0.1 us through the ramp. (2) When the bias tree and the
  stage-1 tail turn on, 3.4 to 5.6 us after power-up: PB and PBT fall by 0.3 V and the tail's source PS rises from
  0.5 to 0.87 V within about 1 us, and trap's truncation-error estimate let the step grow to the 0.5 us maximum
  there (PS moved 0.27 V in one step, and trap's ringing showed on PREB). In both, Newton then failed at every
  shorter step down to 1e-18 s, so the run stopped rather than slowed. Which samples stop depends on the step
  sequence alone (a 10 ns print step, an independent IBIAS source, ITL4 = 100 or rshunt each moved the failures
  between samples without removing them): the start-up was only just converging.
- **Fix.** Breakpoints in the supply's own waveform (benches/common/supply.inc): the 1 us ramp written as 20
  segments of 50 ns and the settled supply repeated every 0.25 us up to 10 us. The waveform is the same; each
  breakpoint restarts the integration at first order (backward Euler, which damps trap's ringing) with a step of a
  tenth of the spacing, so the ramp runs in steps of 5 to 20 ns and the bias start-up in steps under about 0.1 us.
  With it trap at 1e-3 (also with chgtol 1e-13, as the chop deck now runs) and gear at 2e-3 ran all 30 start-ups
  (to 120 us, past PRE's end) with none stopped, and trap the three nominal start-ups (build/ci/x3); the
  ramp's segments alone (no breakpoints after 1 us) still stopped 4 of 30 at 5.5 us. The cost is about the same as
  the landed settings' start-up: 30 runs to 120 us summed 237 s with trap and the breakpoints, 242 s with gear at 1e-3
  (ngspice's analysis time, two at a time).
- **Again, on the core with its MIM plates 0.6 um apart.** The clean-clone CI run at 84f8186 stopped chop at
  ss_1v08_0c sample 10 at 4.38 us, "timestep too small" at ibias, with breakpoints every 0.25 us; the rows offset,
  ripple and psrr had no value there. A run of that sample with 2 ns steps shows the nodes inside bias's twelve-unit
  trim string (PX1 to PX11, little capacitance each) swinging one after the other, about 0.1 us each, from 3.8 to
  4.8 us, the stage-1 tail's source PS and the CMFB's O1P/O1N with them. The start-ups of that run's 44 chopped
  decks and of 300 more chop mismatch seeds (11 to 110 at each corner), cut to 120 us (scratch runs, 8 at a time):
  with no breakpoints after 1 us 54 of 104 stopped (the 44 and seeds 11 to 30), at 2.3 to 6.4 us; every 0.25 us 2
  of 344; every 0.1 us 1 of 104 (the pd deck at ss, at 26.1 us, 1.1 us after PD rises, past the breakpoints); every
  50 ns none of 344. Moving the kink of IBIAS's source (min(1, v(vdd)/vdd), which the settled supply sits on)
  to 0.9 vdd did not help (27 of 44 stopped with no breakpoints after 1 us). supply.inc now holds a breakpoint every
  50 ns from 1 to 10 us, about 3 s more per start-up (4.4 against 7.1 s to 120 us at tt, one run alone).
