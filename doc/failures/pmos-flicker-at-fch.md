# Stage-1 PMOS flicker at f_CH and a noise budget that did not close at 2 uA a side

- **What failed.** Sizing check at tt (op noise of one device, ngspice on the kit's models): the planned PMOS
  (2 uA, w 20 um, l 1 um) had a drain flicker current at 20 kHz three times its thermal noise, and the kit's PMOS
  thermal-noise factor is gamma = 1.27 (NMOS 0.70, build/tables gamma column). With 2 uA a side the pair alone
  came to about 18 nV/rtHz at 27 C, before the divider, CH1 and the RRL: over 25 with them at 70 C.
- **Cause.** The plan's 18.5 nV/rtHz line assumed gamma near 2/3 for both devices and no flicker left at f_CH for
  the PMOS.
- **Fix.** 3 uA a side (Gm about 125 uS; 6 uA with the tail, still 9 uW in all at tt) and the PMOS at l = 2 um,
  w = 64 um (4 times the area: flicker below thermal at f_CH), the NMOS at l = 4 um, w = 27 um (gm/gds 55, for A1).
