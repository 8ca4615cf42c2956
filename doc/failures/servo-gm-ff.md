# The servo's duty-cycled transconductor reads the wrong sign at ff_1v32_70c (not fixed)

- **What failed.** hpf at ff_1v32_70c (`signoff sim signoff/kedra.toml hpf --corner ff_1v32_70c`): the switched run of
  the servo's element alone gives a conductance of the wrong sign, -2.9 pS (build/hpf_ff6; the same element reads
  +2.4 pS at tt, build/hpf_tt8, and +1.0 pS at ss with the PMOS-pair cell, build/hpf_ss4). In the product this is a
  normal-mode servo of the wrong sign at about 0.1 Hz: it would drift to a rail over seconds. The chopped benches
  (2.5 ms) do not see it: FS does their settling (edo at ff 39.93 dB with the first cell, build/edo_ff1).
- **Cause (as far as measured).** The cell's pair sits at the outputs' level (VCM) with 1.1 nA a side; at ff and
  70 C its V_GS is about 0.07 V (op of the switched run), so its source is within 0.1 V of the one-unit segment's
  drain (N, near VCM) and that segment is in triode. With the first cell (w=8u l=2u, split 1:15) the run read no
  conductance (build/hpf_ff2); w=0.15u l=10u units (build/hpf_ff6) read -2.9 pS, l=40u units -27 pS (build/hpf_ff7):
  not the triode alone; leakage paths at 70 C (the steering switches, N's common mode moved 45 to 63 mV in 20
  periods on 0.125 to 0.25 pF, some 20 pA) are the next suspects. A PMOS pair with an NMOS mirror (source 0.25 V
  above VCM) read 0.30 Hz at ff with 1:31 (build/hpf_ff5) but its NMOS mirror diode at 1.1 nA sits at V_GS about 0 V
  and the mirror's off-current (81 nA at 70 C, w=15.5u l=4u) pulled VCM to 0.18 V in the frozen op.
- **Next.** A PMOS pair with a PMOS-side reference and NMOS mirror of far lower W/L, or more current with a finer
  split; or the integrators' virtual ground and the dump lifted above VCM (VR from a level about 0.15 V over VCM).
