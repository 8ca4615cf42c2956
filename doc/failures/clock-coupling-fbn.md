# The first drawing coupled PH1 into the output: ripple and offset four times over

- **What failed.** The chop bench at tt_1v20_27c with the core extracted, ten mismatch samples (`signoff sim
  signoff/kedra.toml chop --corner tt_1v20_27c`): offset 38 to 61 uV against 30, ripple 186 to 204 uV against 50.
- **Cause.** A scratch copy of one sample's deck with O1, A2 and GN saved: at every PH1 edge OUTN stepped by 21 mV
  within 3 ns while OUTP moved 2.5 mV and amp2's input barely moved, so the step came straight onto the output node.
  The extracted core had 40.4 fF from PH1 to FBN (tied to OUTN, 2 pF) and 1.1 fF to FBP: in the wiring channel a
  clock track ran beside FBN only. Other clock-to-signal couplings were asymmetric too (PREB to INP 30.4 fF, to
  INN 0.1).
- **Fix.** layout/kedra_core.py routes the clocks in two groups at the channel's edges behind VSS and VDD shield
  tracks, nests each sensitive pair P..N between shields so that both members have the same neighbours, and draws
  each track over the mirror image of its partner's reach. layout/coupling.py reads the extracted netlist: every
  clock's coupling to the two members of a pair now agrees within 0.03 fF, PH1 to FBP and FBN 1.6 fF each. The
  same chop run then read offset 0.05 to 8.8 uV and ripple 2.2 to 18.3 uV.
- **Left.** coupling.py's second goal, at most 5 fF from any clock to a high-impedance net, is missed by eight
  lines (6.2 to 6.5 fF, equal on P and N: the RRL and PRE switches' own gate wires beside their source wires, and
  CH3's and CH2's); it is a design check, not part of CI.
