# The servo's fast settle at 1 kHz did not settle 50 mV in 40 periods

- **What failed.** edo at tt_1v20_27c (`signoff sim signoff/kedra.toml edo`, build/edo_tt1): gain_db 7.66,
  out_dc_mv 1125: the output still at its rail in the window. The servo's H_P-H_N reached -408 mV of the -625 mV
  that 50 mV needs when FS ended (1.1 ms).
- **Cause.** FS's R_FS was 32 Mohm (f_hp about 1 kHz, linear). From power-up the output sits at its rail, 1.1 V
  differential rather than 100 x 50 mV, so the integrator moved H at 1.1 V/(R_FS C_I): 0.45 V/ms measured, starting
  about 0.25 ms after PRE when the main loop came up. A 1 kHz loop needs about 1.3 ms from a rail; FS lasts 1 ms.
- **Fix.** R_FS 10 Mohm (f_hp 2.6 kHz at tt, hpf bench's fs_corner_hz), with the OTAs' tail four times larger during
  FS (unity gain 9 kHz, so that the faster loop keeps its phase). edo at tt then settled H by about 0.6 ms
  (build/edo_tt2 on: -620 mV at 0.6 ms).
