# The servo's integrators followed VCM's tone unequally: +0.6 dB with 50 mV of offset

- **What failed.** edo at tt_1v20_27c (build/edo_tt5): gain_db 40.50 against 39.89 for the gain bench; the same deck
  with no offset read 39.91 (scratch copy, build/scr_a). H_P-H_N carried 1.0 mV of the 2 kHz tone in phase with the
  output, which C_D puts back at the input times 0.08: +8 mV on a 99 mV tone.
- **Cause.** VCM carries 2.5 to 4 mV of the tone (with or without the offset, and with the transconductors' dumped
  segments moved onto an ideal source: build/scr_c), the output's common mode 1.8 to 3 mV. Each integrator's N
  follows its reference (the OTA's non-inverting input) within the OTA's 2.3 kHz unity gain, and H follows N through
  C_I. With no offset both H sit at the same level and the tone cancels in H_P-H_N (0.01 mV); with 50 mV they sit
  0.6 V apart, their OTAs' output stages differ, and 1 mV survives.
- **Fix.** The OTAs' reference VR is VCM through a switched-capacitor low-pass (50 fF at f_CH into 5 pF, 64 Hz): the
  tone 30 times down at 2 kHz.
