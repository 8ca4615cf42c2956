# VGN too weak to precharge GN in two periods

- **What failed.** Settle bench at tt_1v20_27c (first cut, `signoff sim` of benches/settle.sp): GN's common mode sat
  48 mV above VGN right after PRE, and VGN itself was 49 mV above its operating point at the end of PRE.
- **Cause.** VGN came from a 100 nA replica diode lifted by 2 Mohm: its output resistance is about 2 Mohm, and
  PRE hangs 2 x 15 pF of GN on it. GN starts wherever the input coupling through C_S puts it (near vdd/2 at
  power-up), so tau = 60 us against the 100 us of PRE, and the PRE NMOS switch (0.3 um wide) lost most of its
  drive to the body effect at 0.5 V.
- **Fix.** The VGN replica at 300 nA with a 667 kohm lift (same 0.2 V): about 700 kohm, tau = 21 us, five time
  constants within PRE; PRE's GN switches 1 um wide (50 kohm at ss/0C). Cost 0.24 uW at tt.
