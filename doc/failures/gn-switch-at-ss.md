# NMOS switches on GN barely conduct at ss_1v08_0c

- **What failed.** ripple row at ss_1v08_0c: 62.5 uV on the worst of ten samples (53.3 on the next) against 50,
  in the first full `signoff run` of the first cut; tt and ff stayed under 23 uV.
- **Cause.** VGN is 0.60 V at ss and 0 C (the NMOS replica's VGS of 0.35 V plus the 0.25 V lift on wcs rhigh:
  plain ngspice op of ip/bias.spice at ss), so GN's RRL switches and PRE switches, NMOS with their gate at 1.08 V,
  had about 0.48 V of VGS against a threshold raised by the body effect: the RRL's correction of GN, and with it
  S, collapsed at ss.
- **Fix.** Transmission gates on GN (RRL: NMOS and PMOS w 0.5 um; PRE: 1 um): the PMOS half conducts where the
  NMOS does not. The same ten samples at ss then gave ripple_uv of 4.4 to 15.2 uV for the seven runs that
  finished (`signoff sim signoff/kedra.toml chop --corner ss_1v08_0c`); the other three stopped on a time step
  at 4 us, see doc/failures/ss-startup-timestep.md.
