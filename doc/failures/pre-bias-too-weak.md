# PRE hung 100 pF of gates on bias replicas of 100 and 300 nA

- **What failed.** The settle bench at ss_1v08_0c and ff_1v32_70c (`signoff sim signoff/kedra.toml settle --corner
  C`, extracted core): GN's common mode ended 80 mV below VGN at ss and 74 mV above it at ff, GP's 150 mV above
  VBP at ss, and the PMOS tail kept only 142 mV of V_SD at ss (the plan's least is V_DSsat + 50 mV, about 150 mV).
- **Cause.** Per-period means from power-up at ss: when PRE ends (100 us) VBP is still at 0.555 V against its
  0.40 V, VGN at 0.53 against 0.60, and the RRL OTA's outputs sit near 20 mV: PRE ties GN (C_S and C_INT, 30 pF a
  side) to VGN and GP (21 pF a side) to VBP from power-up, and those references are diode replicas of 300 nA and
  100 nA behind 0.67 and 1.8 Mohm of rhigh. VBP must fall 0.7 V with 100 nA into 52 pF: about 360 us. After PRE
  only R_eff (21 ms with the gates' capacitance) returns the common modes.
- **Fix.** A start-up boost in ip/bias.spice (new port PRE): while PRE is high, N copies of each replica branch,
  every device the branch's own unit (m = N; N = 6 for VGN, 8 for VBP: 1.8 and 0.8 uA), join the reference through
  a transmission gate: the same voltage from 1/N of the impedance. Its current flows only during PRE. A first
  version scaled the devices and cut the resistors to 1/N; the rhigh end resistance does not scale, and GN's and
  GP's common modes started 20 to 40 mV under the RRL outputs' (scratch settle run at tt, periods 5 to 76), so
  every RRL pulse pulled charge from the OTA's outputs and its CM loops.
