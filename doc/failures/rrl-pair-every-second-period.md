# A pulse pair every second period: the gate-current sawtooth leaves the settle band at ff

- **What failed.** rrl_settle at ff_1v32_70c, 80 periods (`signoff sim signoff/kedra.toml settle --corner
  ff_1v32_70c`, extracted core; tt read 17 and ss 21 in the same build), with rhigh of l 300 um switched at both
  ends and a pulse pair every second period (M = 2, R_eff 720 Mohm).
- **Cause.** From period 17 on, the per-period mean of RRP-RRN alternates by +4 to +5.5 % and -3 to -4 % of its final
  value between the periods with pulses and those without, against the row's 5 % band. Within a pulse period O1
  steps by +0.7 and +0.4 mV at T/4 and 3T/4 and drifts back over the next one and a half periods: the input
  devices' tunnelling current, largest hot, moves GN's and GP's differentials between pairs, and each pair puts
  them back. The architecture allowed a pair every second period only if this sawtooth stays inside the band.
- **Fix.** A pair every period (M = 1), so that every period is alike, with rhigh at l 588 um, the length that
  makes C_sw least for a 24.4 ns pulse with both ends switched (28 fF): R_eff = 446 Mohm, under DR17's 600 Mohm.
  R_eff's noise rises by 1.27 in amplitude (about 0.3 nV/rtHz on the noise row at ff by the device split); the
  noise row carries it (README).
