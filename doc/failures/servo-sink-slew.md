# The servo's OTAs slewed after FS: a fixed 70 nA sink against 52 nA of chopping-edge charge

- **What failed.** edo at tt_1v20_27c (build/edo_tt2, build/edo_tt4): gain_db 40.98 (limit 40.5); after FS ended the
  output rang at about 2 kHz for a millisecond (per-period means swinging -355 to +320 mV where the tone alone gives
  +-100 mV), N_P left VCM by 60 mV and X_P sat near 1 V (the CS PMOS off).
- **Cause.** Each chopping edge moves C_D V_D of charge from the higher H into the lower one: 52 nA at 50 mV. The
  lower H's OTA must sink it; its class-A sink was 70 nA (280 nA during FS), leaving 18 nA to restore C_H's 22 mV
  step after each edge: the OTA slewed for most of each half period, and its virtual ground N was lost when FS
  dropped the sink to 70 nA.
- **Fix.** A push-pull output stage at the same quiescent current: the sink is driven by a copy of the input
  device M1's current (XL3 into the diode XND, the sink 10 times it): 75 nA at balance, up to 150 nA (600 nA in FS).
  edo at tt: the ringing gone after 4 periods of FS's end (build/edo_tt5: gain_db 40.50, N within 6 mV of VCM).
