kedra: design review table
==========================

Every finding of kedra's design reviews, in the project's own words: the failing case, its severity, the fix, and
the test or run that shows it with its result as measured. The reviews: one of the plan before any circuit existed
(DR1 to DR9), one of the first cut (DR10 to DR16), one of the revision of the plan that followed it (DR17 to DR20),
one of steps 2 and 3 as built (DR21 to DR27) and a reading of the revision for steps 4 to 6 (DR28 to DR32); a second
reading of the first cut added two cases (S1, S2), an issue on step 5 one more (DR33) and an issue on the drawn core
one more (DR34). Steps 4 and 5 record their results; a finding left open says so.

Severity: *blocking* means a locked row of the specification fails or cannot be measured without the fix; *major*
means a row is at risk or a figure would be wrong; *minor* means a margin, a cost or a document.

Where a result names "the CI run" it is the signoff run whose results table is in the README (the drawn core
extracted, the other blocks schematic). "signoff sim" is ``signoff sim signoff/kedra.toml BENCH --corner C`` on the
same netlists. A "scratch run" is a copy of a bench's deck changed as the row says, run by hand outside CI.

.. list-table:: Review of the plan
   :header-rows: 1
   :widths: 5 18 7 22 20 28

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Shown by
     - Result as measured
   * - DR1
     - GN's common mode and GP sit outside every loop: a start from 0 V leaves them tens of mV off, the settle
       figure misses and, with GP on the PMOS sources' gate, the stage-1 current moves.
     - blocking
     - PRE ties GN to VGN and GP to VBP after power-up (four periods at 40 kHz, DR20), with a start-up boost of
       both references (doc/failures/pre-bias-too-weak.md); the PMOS tail takes the current off GP (DR12).
     - settle bench: gn_cm_err_mv and gp_drift_mv printed; settle row; power row.
     - GN's common mode against VGN over periods 91 to 100: see gn_cm_err_mv in the CI run's settle figures (-24.6,
       -32.6 and -8.2 mV at tt, ss and ff in the CI run at 04970bb, from a held reset). The settle row and the power
       row are met (README).
   * - DR2
     - A switched rhigh is mostly a switched capacitor: its body moves charge at each pulse, so R_eff is far under
       R/D and its noise far over plan.
     - blocking
     - C_sw = t_p/R + C_body/4 with the resistor switched at both ends; R and L chosen for the least C_sw
       (design note, "RRL").
     - noise bench with R_eff = 1/(2 f_CH C_sw) in place of the switches; settle bench prints k S.
     - R_eff = 446 Mohm (l 588 um, 1.74 Mohm, 28 fF). Its noise: split_reff 4.2 (GP) and 3.4 (GN) nV/rtHz at tt,
       5.0 and 4.0 at ff (signoff sim noise); k S 0.155 to 0.168 at ss and ff, 0.071 at tt, where the start from a
       held reset rings (CI run at 04970bb; 0.107 to 0.165 from the earlier power-up start, signoff sim settle).
   * - DR3
     - The frozen benches leave GN and GP without a DC path: the op lands anywhere, or ngspice falls back to a
       transient op without saying so.
     - blocking
     - R_eff resistors and a noiseless DC path behind 1e12 H, bounded CM keepers, nodesets, rshunt 1e12 for the
       islands of the switched resistors; noise.py and pm.py fail the run on a transient-op fallback.
     - noise and pm benches at three corners; pytest ``test_noise_transient_op_fails``.
     - Both converge at the three corners with no fallback (CI run). The comparison of the frozen op with the
       chopped steady state within 2 % (risk 5) is not done: signoff/pending, kedra_frozen_op_check.
   * - DR4
     - The RRL loop gain has a ceiling: a high-gain OTA slams GN every pulse.
     - blocking
     - A_RRL as a device ratio; k S between 0.1 and 0.5 (DR11).
     - settle row at three corners; settle bench prints rrl_s and k_s.
     - A_RRL 1.45/1.36 at tt (benches/blocks/rrl_ota_offset.sp); rrl_s 85 to 109, k_s 0.071 (tt, a ringing start)
       to 0.168 (CI run at 04970bb, from a held reset); settle row met at three corners (README).
   * - DR5
     - The RRL OTA's own offset escapes S, and the ripple is triangular, not a sine.
     - major
     - rrl_ota chopped at input and output, so its offset alternates between the two samples and cancels;
       ripple budgeted as a triangle.
     - ripple row, three corners, ten mismatch samples each; rrl_ota block bench with 5 mV at its input.
     - Block bench: 5 mV of OTA offset leaves 0.5 to 4.1 uV in the pulse-pair average over corners
       (benches/blocks/rrl_ota_offset.sp). Ripple row: README (CI run).
   * - DR6
     - The CM keeper of the op-based benches resonates and gives false unity crossings.
     - major
     - Bounded gain keeper through 1e15 H; loops broken by Middlebrook's double injection; the pm script searches
       above 100 Hz and fails a loop with other than one crossing.
     - pm bench; pytest ``test_pm_two_crossings_fail``.
     - One crossing per loop at the three corners (CI run); the pytest case passes.
   * - DR7
     - amp2's bandwidth has no upper bound: past the stage-1 pole the main loop has no margin.
     - blocking
     - amp2's unity-gain frequency set so the main loop crosses near 0.3 to 0.45 f_CH.
     - pm bench prints fc_main_hz at three corners.
     - 11.9, 10.2 and 12.8 kHz at tt, ss and ff (0.30, 0.26, 0.32 f_CH) with 88, 94 and 82 deg (signoff sim pm).
       ss is under 0.3 f_CH: signoff/pending, kedra_main_loop_fc_ss.
   * - DR8
     - The offset budget at ff is 28 uV, not 21: amp2's offset through 0.83 A1.
     - major
     - sigma(V_os2) at most 0.45 mV; stage-1 output pole at least 4 f_CH.
     - offset row (three corners, ten samples); amp2 block mismatch run; pm bench prints the stage-1 pole.
     - amp2: sigma 0.31 mV at tt, 0.32 at ff, ten seeds (benches/blocks/amp2_offset.sp). Stage-1 pole 211 to
       308 kHz (signoff sim pm). A1 is 37.3 dB at ff, under the 40 dB the budget assumed; the offset row: README.
   * - DR9
     - Smaller corrections: the PSRR limit at the output, CH1's noise at 70 C, CI time.
     - minor
     - The chop bench prints its DFT floor; CH1 sized for 5.2 nV/rtHz; .ci/run prints its times.
     - chop bench; noise bench; CI log.
     - psrr_floor_uv in the CI run's chop figures; split_ch1 3.2 nV/rtHz at ff, 11.5 at ss (R_on at 0 C);
       the CI log's wall and summed times (README).

.. list-table:: Review of the first cut
   :header-rows: 1
   :widths: 5 18 7 22 20 28

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Shown by
     - Result as measured
   * - DR10
     - The noise is set by the gates (flicker, tunnelling-current shot noise), and amp2 is counted at the wrong
       frequency: noise 31.5 nV/rtHz at ff in the first cut.
     - blocking
     - f_CH = 40 kHz; the noise figure refers the front end at O1 around f_CH and adds amp2's baseband noise
       through A1; amp2 re-sized for its in-band flicker; the project row vn_10hz.
     - noise row at three corners, schematic and extracted; device split per corner (design note); row vn_10hz.
     - Noise row met at three corners on the extracted core (README). vn_10hz: 25.07 at ff against 25 in
       signoff sim noise (signoff/pending, with three attempts in doc/failures/amp2-flicker-10hz.md); CI run:
       README.
   * - DR11
     - The settle figure asks for 0.2 % of the first error, and the loop was too slow (k S 0.048).
     - blocking
     - A_RRL 1.45; k S between 0.1 and 0.5; a pulse pair every period.
     - settle row at three corners; k S printed.
     - Settle row met at three corners (README). On the way, two causes of a wandering residual were found and
       fixed: ngspice's PULSE sources skipped RRL pulses (doc/failures/pulse-breakpoints.md), and the RRL OTA's CM
       loop rang through VGN (doc/failures/rrl-cm-loop-rang-on-vgn.md).
   * - DR12
     - The stage-1 current follows GP, a gate held through a gigaohm: power moved from 9.5 to 10.8 uW over a run.
     - blocking
     - A PMOS tail from the mirror tree sets the current; CMFB1 on the NMOS tail; VBP's replica with the tail's
       drop.
     - A 240-period settle run at tt outside CI: the stage-1 current within 2 % from period 60 to 240; power row;
       headroom printed at ss and ff.
     - 240-period scratch run at tt (design note, "Stage-1 current over 240 periods"): the PMOS tail's current
       stays within 0.057 % of 6.94 uA from period 60 to 240 while GP's common mode drifts 6.4 mV. Power row met
       (README); vds_*_mv in the CI run's settle figures.
   * - DR13
     - The timing logic cannot make a 10 ns RRL pulse from a 20.48 MHz clock.
     - blocking
     - RRLP is the clock's high phase, 24.4 ns, at T/4 and 3T/4; the switched resistor re-derived for it.
     - settle and noise benches with 24.4 ns pulses; the timing logic's bench; the gain bench with the logic in
       the loop.
     - All chopped benches use 24.4 ns (benches/common/timed_clocks.inc); R_eff 446 Mohm as derived (466 with the
       rhigh's modelled value, doc/failures/rhigh-values-in-comments.md). rtl/kedra_timing.sv makes the pulse as
       the clock's high phase gated by a falling-edge enable: the logic bench checks every pulse's place and width
       (24.414 ns), logic_failures 0; the gain bench runs the logic through d_cosim at the three corners (CI run:
       README).
   * - DR14
     - The benches drive the amplifier from ideal sources: no source impedance, ideal clock edges.
     - major
     - 1 kohm a side at the input (noiseless in the noise figure); each clock through sg13g2_inv_1 from vdd.
     - every chopped bench; the gain row with them.
     - Gain row met at three corners with them (README).
   * - DR15
     - Files that only run on one machine, a review table that points outside the project, plots that need a
       package the set-up does not install.
     - minor
     - Block benches run from the project's root (``make block BENCH=...``); this table; matplotlib and klayout
       in requirements.txt.
     - a clean clone running ``make block`` and ``make plots``.
     - ``make block BENCH=sc_cmfb_tran`` runs from the root (cm_final_mv 3.79); ``make plots`` made the README's
       plots from the CI run's folder.
   * - DR16
     - CI time on a 2-core machine: 3.2 CPU-hours of chopped runs in the first cut.
     - major
     - 2.5 ms runs; one mismatch run serves offset, ripple and PSRR (DR19); .ci/run prints wall and summed time.
     - the CI log.
     - The CI run at 4ae7b27 (step 3: the model at three corners, the logic, the flow and a fifth fault added):
       2636 s of wall time on 8 cores, under the 60 minutes asked; 58 simulations and command benches summing
       4.62 CPU-hours, about 138 minutes a core on 2 cores, over CI's 120: signoff/pending, kedra_ci_time.
   * - S1
     - GP's bias resistors undo half of the RRL's correction (second reading of the first cut).
     - major
     - The RRL OTA's second output pair, centred on VBP, drives GP's switched resistors.
     - Project row rrl_gp_share_tt (GP's final differential over GN's, at least 0.8).
     - 1.43 at tt in signoff sim settle; CI run: README.
   * - S2
     - The timing logic has no input that tells it when to start PRE.
     - major
     - rst_n holds PRE high and RRLP low; PRE counted four periods from the release (design note, "Timing logic").
     - the timing logic's reset bench: ten instances from unknown and random power-up states, each released
       once; the logic bench: 13 releases at seeded random times (runs cut inside PRE and near its end).
     - rtl/kedra_timing.sv: asynchronous reset, release through a two-stage synchroniser. reset_failures 0 and
       logic_failures 0 (rows of the same names, CI run: README); a planted overlap of PH1 and PH2
       (tests/faults/logic_phases_overlap.patch) is caught by logic_failures.

.. list-table:: Review of the revision for step 2
   :header-rows: 1
   :widths: 5 18 7 22 20 28

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Shown by
     - Result as measured
   * - DR17
     - At ff the revised noise estimate still misses once R_eff and amp2 are counted as built (25.0 to 25.2).
     - blocking
     - More stage-1 current (3.6 uA a side) and C_INT at 20 pF; R_eff kept as high as the settle row allows; the
       device split redone at three corners.
     - device split at three corners (design note); noise row, schematic and extracted.
     - Noise row met at three corners, extracted (README). R_eff is 446 Mohm, under the 600 Mohm asked for: with
       720 Mohm the settle row failed at ff (doc/failures/rrl-pair-every-second-period.md).
   * - DR18
     - A lower VBP starves GP's PMOS switches and the RRL OTA's VBP-referred stack at ss.
     - major
     - Transmission gates on GP (RRL and PRE); the tail's drop sized for V_DSsat + 50 mV; rrl_ota's stack re-checked.
     - headroom printed from the chopped run at ss (settle bench, periods 61 to 100).
     - vds_ptail_mv 366 at ss, 205 at ff (signoff sim settle); rrl_ota least V_DS - V_DSsat 104 mV at ss,
       -6 mV at ff on a cascode device (benches/blocks/rrl_ota_offset.sp); CI run: README.
   * - DR19
     - 40 kHz does not shorten a chopped run: 68 runs stay near 3 CPU-hours.
     - major
     - The chop bench carries the supply tone and gives offset, ripple and PSRR from one mismatch run; amp2's
       series stacks thinned (83 devices to 32).
     - the CI log.
     - 38 chopped runs; the CI run: 2150 s wall, 3.10 CPU-hours.
   * - DR20
     - Two periods of PRE at 40 kHz leave GN unsettled.
     - blocking
     - PRE for four periods; first pulse pair in period 5; the references boosted during PRE.
     - GN's common mode against VGN printed by the settle bench at three corners.
     - gn_cm_err_mv in the CI run's settle figures (DR1).

.. list-table:: Review of steps 2 and 3, and reading of the revision for steps 4 to 6
   :header-rows: 1
   :widths: 5 18 7 22 20 28

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Shown by
     - Result as measured
   * - DR21
     - The printed input impedance was four times too high: 5.14 Mohm from a current resampled between the
       chopper's 10 ns charge spikes; about 1.1 Mohm from the charge.
     - major
     - The electrode and zin_low decks integrate the pins' current and voltage on ngspice's own time points before
       resampling; benches/measure/zin_cmrr.py takes each half period's charge (its mean current) and fits the
       2 kHz tone; the row zin_tt gave way to zin (BST high, every corner) and zin_bst_low_tt.
     - pytest ``test_zin_cmrr_known_answer`` (a chopped 10 pF's spike train, 1.25 Mohm known) and
       ``test_zin_from_the_resampled_current_would_read_high``; rows zin and zin_bst_low_tt.
     - zin from the charge in the CI run at ff178bd: zin_low (BST low, tt) 0.802 Mohm (row zin_bst_low_tt met, at
       least 0.8); with the boost 8.38 / 8.15 / 8.35 Mohm at tt / ss / ff (row zin unmet, pending). Both pytest cases
       pass. On the way gear at reltol 1e-3 was found to read the charge short (0.927 against trap's converged 0.801
       Mohm at tt; doc/failures/zin-gear-charge.md): the decks run on trap.
   * - DR22
     - 51 kohm of electrode resistance in each input costs the gain row: 39.05 dB at tt with the unboosted input.
     - blocking (for a patch on a person)
     - The boost (BST high): C_B, one unit of the C_S array and a matched trim, from the output through a chopper
       in step with CH1 onto the X nodes, returns the charge that C_S and C_p draw.
     - electrode bench at every corner: rows electrode_gain and zin; zin_low at tt (BST low).
     - CI run at ff178bd: electrode_gain 39.84 / 39.78 / 39.88 dB (met; 39.05 at tt at step 3 without the boost);
       zin 8.15 to 8.38 Mohm with BST high, under the 10 Mohm asked (pending with four trims as attempts; its
       parallel resistance is 10.1 to 11.2 Mohm, a parallel 5.4 to 6.7 pF caps the magnitude at 2 kHz). The gain loss
       behind 51 kohm is about 0.1 dB.
   * - DR23
     - Ten millivolts of differential electrode offset saturate the output (CH1 chops a DC like the signal).
     - blocking (for a patch on a person)
     - Step 5: the electrode-offset servo. Step 4 draws its capacitor C_D (8 units a side on GN, its plates on the
       core's ports DP/DN, tied to VCM) so that the noise row carries its cost now (DR30); the datasheet's INP row
       states the differential DC the output allows today (about +-4 mV).
     - step 5 (edo and hpf benches); now the noise row with C_D in and the datasheet's INP row.
     - Step 5: the servo (ip/dsl.spice) was built and, wired in on its branch (613cf69), held the gain with +50 mV
       (edo gain_db 40.03 / 39.88 / 39.93 at tt / ss / ff), but it fails two locked rows at tt (noise 86.3 nV/rtHz,
       PSRR 60 dB: DR31 below), so it is not in the product: C_D stays on VCM, the datasheet's INP row still allows
       about +-4 mV, and edo_gain and hpf_corner_hz are pending as not built. Open.
   * - DR24
     - Power holds only at nominal: 10.09 to 11.18 uW over five mismatch samples at tt.
     - major
     - Step 5: the bias diodes as arrays of the mirror unit; nominal under 10.3 uW.
     - step 5 (power at every chop sample, row power_mc).
     - CI run at 9c03408: power_mc at most 10.62 uW over the ten chop samples at tt (met, at most 11); nominal 10.24
       uW (gain bench, tt; 10.72 at step 4), under the 10.3 target. The stage-1 branch's diode is 20 tail units fed by
       two NMOS units; a DC Monte Carlo of the bias tree (benches/blocks/bias_mc.sp, 80 seeds) puts the stage-1
       current's sigma at 3.3 % (4.5 % at step 4). The noise row at ff moves from 24.22 to 24.47 (met).
   * - DR25
     - The timing logic burns three times the amplifier's power (33 uW at 20.48 MHz); no power-down.
     - major
     - Step 5: the counter on a slower clock, under 2 uW; a power-down pin.
     - step 5 (flow bench's power, pd bench).
     - CI run at 9c03408: idd_pd_na 4.77 / 5.48 / 25.9 nA at tt / ss / ff (met, at most 50; 4.69 / 5.58 / 25.9 in
       the CI run at 04970bb, the pd deck on gear). The logic draws 5.76 uW
       (row logic_power_uw, unmet against 2; pending with four attempts: a count of every 20.48 MHz cycle costs one
       kit flip-flop's change a cycle), from a gate-level run's activities; 33 uW was the old estimate at a global
       activity of 0.1. Open for the logic's 2 uW.
   * - DR26
     - Signal-dependent spikes of about 25 mV on a 100 mV output after each chopping edge are not stated.
     - minor
     - The gain bench prints them at every corner (spike_peak_frac, spike_peak_mv, spike_width_us); the datasheet
       states them with a plot of one period (doc/plots/spikes_tt.png). No design change was taken for them.
     - gain bench, every corner; pytest ``test_gain_spikes_known_answer``.
     - CI run at ff178bd: 0.53 / 0.51 / 0.56 of the tone (52, 50, 56 mV at 100 mV out), 2.75 / 2.4 / 3.35 us wide at
       tt / ss / ff; stated in the datasheet, with doc/plots/spikes_tt.png.
   * - DR27
     - CI does not fit a 2-core machine: 4.62 CPU-hours summed.
     - blocking (no submission lands on 2 cores)
     - The levers of DR28, each measured (doc/design-note.md, "Simulation time").
     - the summed run time that .ci/run prints.
     - CI run at ff178bd: 9271 s, 2.58 CPU-hours summed (62 runs, each timed from its command line; 1386 s of wall time
       on 8 cores), at most 3.0 asked: about 78 minutes a core on a 2-core machine; the clean-clone CI run at 56dd20f
       2.66 CPU-hours (1432 s), the same figures. Met; pending row kedra_ci_time removed. Step 5, with the pd bench
       and the logic's gate-level power run in: 2.89 CPU-hours (10407 s, 1608 s of wall time) in the clean-clone CI
       run at cd9ef42; 3.20 at 9c03408 on a slower machine (doc/design-note.md, "Step 5's CI runs and time").
   * - DR28
     - 3.0 CPU-hours cannot come from shorter chopped runs: the specification fixes 100 periods.
     - blocking
     - Faults aimed at the shortest row that shows them, each run's cost cut (solver settings measured against the
       figures), benches merged (zin, gain and CMRR from the electrode run's charge).
     - the summed run time that .ci/run prints; each lever's before and after in the design note.
     - No row, limit, corner, sample or fault dropped; 100 periods kept. Levers, each with its before and after in the
       design note ("Simulation time"): trap on the chopped decks with breakpoints in the supply's start-up (7 of 30
       start-ups had stopped), chgtol 1e-13 on chop, settle and gain, settle at reltol 1e-3, the CH3 fault on pm_amp2_tt
       and the C_S fault on the new row model_gain_tt; zin, gain and CMRR from one electrode run. Per bench in the CI
       run: chop 5061 s, gain 802, model 755, electrode 687, settle 664, the rest 1302.
   * - DR29
     - One 101 fF unit cannot give the boost 10 Mohm with a safe loop: one unit gives 8.4 to 9.6 Mohm, two latch.
     - blocking
     - C_B = one unit of the new 129.5 fF array and a matched trim; the open-input loop gain held at most 0.95 by a
       frozen AC row.
     - rows zin (every corner) and boost_loop_open (every corner).
     - CI run at ff178bd: boost_loop_open 0.935 / 0.944 / 0.917 (met, at most 0.95) with C_B one unit and a 2.5 um
       trim (139.3 fF); zin 8.15 to 8.38 Mohm (unmet, pending): no trim of the four measured meets both rows.
   * - DR30
     - The servo's C_D on GN spends the noise row (about 25.3 at ff); the lever that pays moves the unit.
     - blocking
     - The unit grows 28 % (8.165 to 9.24 um, 101 to 129.5 fF): C_S 12.95 pF, so C_D's 1.04 pF costs the divider
       what 0.81 pF cost before; C_D drawn now, tied to VCM; the noise bench prints the divider.
     - noise row at every corner on the redrawn, extracted core with C_D in.
     - CI run at ff178bd, the redrawn core extracted with C_D (8 units, 1.04 pF a side) on GN: noise 21.36 / 23.38 /
       24.22 nV/rtHz (met; 21.04 / 23.02 / 24.12 without C_D at step 3); the noise bench's divider 0.634 / 0.669 /
       0.599 (the same run). vn_10hz 25.18 at ff, pending as
       at step 3.
   * - DR31
     - The servo's own noise lands in band and no figure counts it.
     - major
     - Step 5: the noise bench counts the servo's baseband density in vn_nv and vn_10hz.
     - the noise bench with the servo in (its branch, 613cf69).
     - Worse than the finding: the servo's state H is chopped onto GN, so its OTAs' own noise reaches the input
       times C_D/C_S = 0.08 with no f_hp/f shaping. The noise row read 86.3 nV/rtHz at tt with it (83.6 from the
       servo), and PSRR 60 dB (the supply tone on H through the OTAs' Miller capacitors). The servo is not in the
       product (DR23); the levers are in doc/design-note.md, "The electrode-offset servo". Open.
   * - DR32
     - Power-down cannot be measured or left without the logic.
     - major
     - Step 5: the pd bench with IBIAS's source turned down with PD; the logic takes PD and FS.
     - pd bench, every corner (row idd_pd_na); the logic bench's PD and FS checks; the start after PD's release, run
       once at tt outside CI.
     - CI run at 9c03408: idd_pd_na met at every corner (above); the logic bench's PD and FS checks pass (3 PD pulses,
       no clock edge with PD high, 13 FS starts); after the release at tt the gain over periods 61 to 100 is 39.91 dB
       (benches/run_outside.sh pd_release tt_1v20_27c, doc/plots/pd_release_tt.png), the outputs' common mode
       reaching vdd/2 about 450 us after the release. The hpf bench's stand-in from a switched run was built with the
       servo (its branch) and is not in CI.

.. list-table:: Issue on step 5
   :header-rows: 1
   :widths: 5 18 7 22 20 28

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Shown by
     - Result as measured
   * - DR33
     - From a held reset, rrl_ota's G loop latched: 92 periods at ss.
     - blocking
     - XRLG releases DRG.
     - settle bench from a held reset; row rrl_reset_settle.
     - CI run at 04970bb: 10 / 11 / 9 periods.

.. list-table:: Issue on the drawn core
   :header-rows: 1
   :widths: 5 18 7 22 20 28

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Shown by
     - Result as measured
   * - DR34
     - The MIM units' Metal5 plates (10.44 and 27 um wide) stood 0.44 um apart, where the kit's M5.f asks 0.6 um
       beside a line wider than 10 um: 505 markers (``kedra_core:drc:kedra_core/M5.f``); signoff's drc check does
       not show the rule (README, "Known issues").
     - blocking
     - The unit array's and C_INT's pitch is the plate plus 0.6 um (layout/kedra_core.py).
     - ``layout/wide_metal.py`` (M1.e/f, Mn.e/f from the kit's rule values) on the drawn core in ``make test``; its
       pytest cases, with the planted bug tests/faults/core_m5_plates_044.patch (the unit array's plates 0.44 um
       apart).
     - CI run at 9a4273e: 0 markers on the core; 473 M5.f markers on the planted bug; signoff run of
       signoff/kedra_core.toml PASS (C_S/C_F 100.28 to 100.33); README, "Results". On the planted bug's core the
       kit's deck run as signoff runs it (a scratch run) reports no M5.f item.
