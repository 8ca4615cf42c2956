# The model bench's frozen op at ff failed after step 5's bias change

- **What failed.** The clean-clone CI run at 821b371: row model_gain errored at ff_1v32_70c ("frozen: ngspice exited
  with 1"): the model bench's frozen deck (kedra_open in benches/common/frozen.inc, op and four AC runs) found no
  operating point; dynamic and true gmin stepping, source stepping and the transient op all failed. The noise, pm
  and boost benches, which include the same frozen.inc, converged at ff in the same run.
- **Cause.** Step 5's bias (issue 11 B) made VCM's divider 16 Mohm a half behind PD's series switch. frozen.inc gave
  nodesets to GN, GP, O1, the output, the CMFB controls and the RRL OTA, but not to VCM, which Newton started at
  0 V. The model deck's extra series sources and zero current sources were enough to tip it.
- **Fix.** `.nodeset v(vcm)={vdd/2}` in frozen.inc. A copy of that run's deck then converged by Newton in the first step
  (5.7 s, where it had failed after 100 s). The noise, pm and boost benches at ff gave the same figures to the last
  digit (24.474 / 25.429 nV/rtHz, 78.69 deg, 0.9171). The model bench at ff passed: model_gain 0.0336 dB (`signoff sim`,
  build/vcm_model).
