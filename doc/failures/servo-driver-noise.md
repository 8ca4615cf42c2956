# The servo's OTAs put 84 nV/rtHz in band: the noise row fails with the servo in

- **What failed.** noise at tt_1v20_27c with the servo in (`signoff sim signoff/kedra.toml noise`, build/noise_tt1):
  vn_nv 86.3 nV/rtHz (limit 25; 21.36 before the servo) and vn_10hz_nv 553; the servo's share dsl_bb_nv 83.6 over
  0.1 to 2 kHz and dsl_10hz_nv 553 at 10 Hz. By device (bbin and spotin summaries): each OTA's PMOS mirror load 37
  and 36 nV/rtHz over 0.1 to 2 kHz (flicker 32, channel 15, gate current 9.6) and its input pair 18 and 18; at 10 Hz
  the loads' flicker, 255 each, and the pair's, 106 each. The transconductors (shaped by f_hp/f) are negligible.
- **Cause.** The servo's state H is chopped onto GN in step with CH1, so H's baseband noise reaches the input times
  C_D/C_S = 0.08, unshaped: H is the OTAs' output, and its noise is the OTAs' input-referred noise (the Miller
  integrator's noise gain is 1 + C_N/C_I). H cannot be a passive capacitor: every chopping edge moves C_D V_D of
  charge from one H into the other (52 nA at 50 mV, a 12 Mohm switched-capacitor load; the same charge the
  electrode's offset draws through CH1, now supplied by the servo), which would empty C_I in 0.5 ms, and the edges'
  kT/C charge (about 3e-14 A/rtHz) must also be absorbed by a low impedance at baseband. So H is set by an active
  driver, and a driver's white noise is about sqrt(4 kT n/gm) per input device: the noise row's room at ff (24.22
  against 25, 6.2 nV RSS) allows about 6 nV from the servo, 75 nV/rtHz on H, which needs gm about 6 uS per input
  device, some 0.2 uA each (0.5 uA for the pair), against the servo's budget of 0.15 uW (about 125 nA in all). DR31
  counted only the integrator's input element (shaped by f_hp/f); the driver's share is the larger one.
- **What would reduce it.** Chopping the OTAs (their flicker to f_CH, where H's noise does not land in band) leaves
  about 35 nV/rtHz of thermal and gate-current noise at this current; the loads in strong inversion (lower gm/I)
  and one fully differential OTA in place of two single-ended ones about halve it; reaching 6 nV takes about 30
  times the OTAs' input current (0.5 uW more), which the power row (10.72 of 11 uW) does not hold today. A smaller
  C_D/C_S would need more swing on H than 1.08 V gives (the noise goes as the square root of C_D at a given offset).
- **Status.** Not fixed: the servo meets its function (edo, hpf) and the noise row fails with it in; the choice
  between power and in-band noise is the lead's (the design note, "The electrode-offset servo").
