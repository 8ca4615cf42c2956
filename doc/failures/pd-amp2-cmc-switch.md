# PD in amp2: where to cut the CM control, and why the outputs park at VSS

amp2's CM control (MC, M10, M11: 50 nA) stays on in PD unless cut, because CMC floats on the CMFB's capacitors at
about NB. The final cut is a PMOS switch in M10's and M11's common source (XPGS), with XA and XB pulled to VDD and
the outputs parked at VSS. Each other attempt failed a check (runs in the power worktree's build/):

- **A switch from CMC to VSS** (NMOS w=0.15u l=1u, off in operation): noise bench at ff_1v32_70c (extracted core,
  p_noise_ff_a) amp2_10hz_nv 57.9 against 7.6 without it (vn_10hz_nv 62.7 against 25.2), amp2_bb_nv 4.25 against
  3.32. Cause: the off switch's leakage carries flicker straight into CMC, which the frozen bench holds only with
  capacitors and a keeper open above 1 Hz: gigaohms at 10 Hz.
- **A switch in MC's source** (NMOS in series, on): the frozen op at ff_1v32_70c did not converge (gmin and source
  stepping failed; the noise run was void: p_noise_ff_b; a plain op of the frozen set-up, schematic core, failed the
  same way and converged without that switch).
- **The outputs parked at VDD** (so that C_c holds no charge through PD; parked at VSS with XA at VDD it holds
  1.2 V, which amp2's 50 nA first stage slews on the release: the outputs' common mode reaches vdd/2 about 450 us
  after it, against 5 us after power-up, pd_release_tt_a). With XPGS and the XA pull-ups, the pd bench read 60 nA at
  ff (p_pd_ff_e): the outputs lift CMC to 0.72 V through the CMFB's C1, MC conducts, and the XA pull-ups fed M1, the
  tail node and M11 backwards into it (15.8 nA each, per-device ammeters). With the cut in MC's drain instead: 32.6
  nA at ff (p_pd_ff_f), but the boost bench's op at ff_1v32_70c did not converge (p_boost_ff_g, transient op
  failed; a scratch op of that deck failed with the drain switch and converged without it). Without the XA
  pull-ups (M6 has no voltage across it with the outputs high): 39 nA in amp2 at ff (the loads fed the same path),
  and with PL pulled up as well the noise bench's op at ff failed.
- **Fix.** XPGS, the XA and XB pull-ups and the outputs at VSS: the frozen benches' ops converge at the three
  corners (noise, pm and boost runs of this step), 26 nA at ff in PD; the release's slower common mode is stated in
  doc/design-note.md ("Power over mismatch and power-down"). A cut that lets the outputs park high without upsetting
  the frozen op is left for the servo's frozen-set-up work or step 6.
