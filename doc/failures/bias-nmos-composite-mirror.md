# A 2 x 2 NMOS composite in the stage-1 tail's branch read the tail 5.5 % low

- **What failed.** The first array for the PBT branch (DR24) made the NMOS copy of NB a composite of four units, two
  strings of two in series (W/L of one unit, 100 nA, so no current is added), with the tail's diode as four strings
  of four: an op of the chain (build/explore in the power worktree: NB diode on an ideal 200 nA, the tail's drain
  0.29 V under VDD) gave 6.67/6.73/6.49 uA at tt/ss/ff against 6.94/6.81/6.92 with step 4's single units; the noise
  row at ff, 0.78 nV/rtHz under its limit, could not spare 6 % of the stage-1 current.
- **Cause.** A single NMOS unit at the copy's V_DS (about 0.8 V) carries about 6 % more than the NB diode's unit at
  its 0.28 V (channel-length modulation and DIBL of l=8u); the units in series share that V_DS and lose the gain. A
  string of eight read 14 % low. The PMOS tail units in series (l=2u) moved the tail by under 1 %.
- **Fix.** The NMOS copy as two single units in parallel (200 nA, each its own draw) and the tail's diode as PMOS
  strings (four of two, W/L of two units, and a trim string of twelve): sigma 2.6 % to 3.3 % of the tail current
  against 4.5 % to 5.3 % (benches/blocks/bias_mc.sp and the chain's DC Monte Carlo), the nominal set by the trim
  string. The 100 nA added to the branch is paid by VGN (300 to 100 nA), VBP (100 to 50 nA) and VCM (75 to 37.5 nA).
