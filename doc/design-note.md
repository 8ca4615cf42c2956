# kedra design note

What kedra changes from the published design it follows, and the capacitor network, currents and gm/ID targets
re-derived from the noise and loop-gain equations, with the numbers that the blocks in `ip/` use. The published
design is Hu, Lin and Gupta, "A 197.1-uW Wireless Sensor SoC With an Energy-Efficient Analog Front-End and a
Harmonic Injection-Locked OOK TX", IEEE TCSI 2021, section III (cited below as "the paper"; III-B is the circuit,
III-C the capacitor-network model, III-D the noise analysis). Figures measured here name the run that made them;
an estimate says so.

## What changed from the paper

| | the paper (130 nm) | kedra (IHP SG13G2, sg13_lv) | why |
|---|---|---|---|
| supplies | stage 1 at 0.5 V (AVDDL), stage 2 at 1 V (AVDDH) | one supply, 1.08 to 1.32 V | the specification; headroom at ss_1v08_0c, 0 C |
| second stage | folded cascode, dominant pole at its output, no Miller C | Miller two-stage with a low-gm degenerated input (`ip/amp2.spice`) | a folded cascode does not fit the swing at 1.08 V with a chopper in front; the main-loop crossover is amp2's unity-gain frequency (beta A1 about 1) and must sit at 0.3 to 0.45 f_CH (DR7) |
| CMFB | not described | switched-capacitor CMFB, used on O1 (into the NMOS tail) and on the output (into amp2's sinks) | no static current; the tail is the only current set by a loop, as in the paper's Fig. 4(a) |
| RRL feedback | integrated error onto the NMOS gates only; PMOS gates to V_BP through switched resistors | the RRL OTA has a second output pair centred on VBP, so GP gets the same differential correction as GN (second review, case 1) | with GP returned to VBP, only gm_N cancels the offset at DC and GP's slow return through R_eff C_INT undoes half of the correction (doc/review.md) |
| R_eff | R/D | R_eff = M/(2 f_CH C_sw), C_sw = t_p/R + C_R,end | the rhigh body capacitance moves charge on every pulse (DR2) |
| precharge | none | PRE: GN to VGN, GP to VBP for two periods | GN's common mode and GP sit outside every loop (DR1) |
| f_CH | 20 kHz | 20 kHz | kept |
| RRL OTA | chopped amplifiers (paper Fig. 5) | chopped at input and output by PH1/PH2, gain about 0.55 as a device ratio | its own offset cancels in the pulse pair (DR5); A_RRL bounded so that k S stays small (DR4) |

## Capacitor network

The paper's model (III-C): the input sees C_S, C_F and C_P1 at GN; the PMOS gate couples through C_INT against
C_P2, so Gm = gm_N + gm_P C_INT/(C_INT + 2 C_P2).

- Gain C_S/C_F = 100: one cap_cmim unit of 8.165 x 8.165 um (101 fF, measured in an AC run of the kit's model)
  is C_F; C_S is 100 units (10.1 pF). The noise divider (C_S + C_F + C_par)/C_S with C_par = C_gg,N (0.3 pF)
  plus 60 fF of wire load is 1.04.
- C_INT = 10 pF a side (100 units). The stage-1 PMOS (w 128 um, l 2 um) has C_gg about 1.1 pF, so
  C_INT/(C_INT + C_P2) = 0.90 (the paper's 2C_P2 counts the differential pair of gates). 10 pF rather than the
  plan's 5 also lowers GP's impedance at f_CH, where R_eff's noise and the PMOS gate-current noise land
  (doc/failures/noise-over-limit.md).
- The switched resistors: see "RRL" below.

## Noise (the paper's III-D, with the kit's noise factors)

v_n^2 = ((C_S + C_F + C_par)/C_S)^2 x [ 2 x 4kT (gamma_N gm_N + gamma_P gm_P) / Gm^2 + CH1 + RRL + flicker ]

- The kit's thermal noise factor, from the `gamma` column of `make tables`: 0.70 (NMOS) and 1.27 (PMOS) in weak
  inversion, so the PMOS half is the noisier.
- At 3 uA a side (tables, L = 4 um NMOS at gm/ID 23, L = 2 um PMOS at gm/ID 25): gm_N about 69 uS, gm_P about
  75 uS, Gm = 69 + 0.9 x 75 = 136 uS; the pair's thermal noise is 2 x 4kT (0.70 x 69u + 1.27 x 75u)/(136u)^2 =
  (15 nV/rtHz)^2 at 27 C (estimate). The kit adds flicker at f_CH about as large as the thermal noise and shot
  noise of the gate tunnelling current; the noise bench at tt attributes 19.1 nV/rtHz to the PMOS pair and 12.6
  to the NMOS pair (doc/failures/noise-over-limit.md).
- CH1 (transmission gates, w 8/16 um): R_on 530 ohm at tt, 200 ohm at ff/70 C, 4.5 kohm at ss/0 C, from a DC
  sweep of one gate at vdd/2: 4.2, 3.5 and 11 nV/rtHz for the two switches in the signal path.
- RRL: four R_eff of 1.0 Gohm: each puts sqrt(4kT/R_eff) into GN or GP; at f_CH it gives about 3 nV/rtHz a
  resistor on C_S, about 6 nV/rtHz for the four (estimate).

The plan's 2 uA a side gave 18 nV/rtHz for the pair alone and left no room (doc/failures/pmos-flicker-at-fch.md);
3 uA a side costs 2.4 uW more and keeps the total under 11 uW (power_uw at tt in the README). The noise row is
still unmet (25.7 nV/rtHz at tt, 31.5 at ff): see the README and signoff/pending.

## Stage-1 gain, RRL and S

A1 = Gm/(gds_N + gds_P). The NMOS sets it: gm/gds 55 at L = 4 um and VDS = 0.6 V in the tables, about 36 at the
0.3 V it sees in the circuit; the PMOS (gm/gds 640) hardly counts. A1 is therefore about 70 at tt (op of a
scratch copy of the noise bench with the first cut's w 64 um PMOS, device values printed by ngspice: gm_N 69 uS,
gds_N 1.9 uS, gm_P 71 uS, gds_P 0.11 uS).

S = 1 + A1 A_RRL, A_RRL = 0.54 (rrl_ota, benches/blocks/rrl_ota_offset.sp): S is about 39 by this estimate, below
the plan's 60 to 100; the settle bench measures the suppression of O1's differential directly (rrl_s, about 34
at ss). S bounds the ripple through v_e = V_os1/S; the ripple row holds with it (README).

RRL pulses: 10 ns at T/4 and 3T/4 of every period (M = 1). C_sw = t_p/R + C_R,end. For rhigh of w 0.5 um the body
is about 0.095 fF per um of length (0.09 fF/um^2 area and 0.025 fF/um edge), half of it at the switch end, and R
is 2957 ohm per um; C_sw(L) = t_p/(2957 L) + 0.0475 fF L is least at L = sqrt(t_p/(2957 x 0.0475f)) = 267 um for
10 ns: R = 790 kohm, C_sw = 12.7 + 12.7 = 25 fF, R_eff = 1/(2 f_CH C_sw) = 1.0 Gohm. Per pulse the RRL corrects
k S of the error with k = C_sw/C_eff (C_eff about 15 pF at GN): k = 0.0017 and k S about 0.07, far under the
0.5 of DR4.

## Main loop and amp2

beta = C_F/(C_S + C_F + C_par) = 1/104, beta A1 about 0.5 to 0.7; the loop gain is beta A1 A2(f) and crosses at
about beta A1 f_u2. amp2's unity-gain frequency is therefore 15 kHz (C_c = 5.6 pF on its 0.5 uS input), above the
0.3 to 0.45 f_CH window: the pm bench measures the crossover at 6.9 kHz at tt, 6.3 at ss and 7.2 at ff
(0.32 to 0.36 f_CH, DR7), with 91 to 94 degrees of margin. With C_c = 11.2 pF it crossed at 3.7 kHz.

## Bias

IBIAS (200 nA) into two NMOS units (w 0.5 um, l 8 um, 100 nA each): NB. One NMOS unit into a PMOS unit
(w 1.5 um, l 8 um): PB. VBP: a 1/30 replica of the stage-1 PMOS at 100 nA. VGN: a 1/10 replica of the stage-1
NMOS at 300 nA over a 667 kohm rhigh (0.2 V, the tail's VDS). VCM: two 4 Mohm rhigh. The stage-1 tail is 60 NMOS
units, so CMFB1's reference VBIAS is NB itself; amp2's sinks are NMOS units too (CMFB2's VBIAS = NB).

## Benches that stand in for the clocks

The op-based benches (noise, pm) replace what only the clocks give at DC (benches/common/frozen.inc): R_eff
resistors, CM keepers and a 1 Tohm DC path for the main loop. Two departures from the plan, each with its failure
note: the CM keeper is a gain keeper through 1e15 H rather than a 5e-15 S VCCS
(doc/failures/cm-keeper-gate-leakage.md), and the gates get a noiseless DC path behind 1e12 H beside R_eff so
that the op converges (doc/failures/frozen-op-convergence.md). The pm bench breaks each loop by Middlebrook's
double injection, so neither side of a break needs to be ideal.

## Timing logic (step 3, not built yet): the rule it must keep

`rtl/kedra_timing.sv` will make PH1, PH2, RRLP and PRE from the 20.48 MHz clock. It gets an active-low reset
input `rst_n` (second review, case 2): while `rst_n` is low, PRE is high and RRLP low (PH1/PH2 may run or rest
with PH1 high). The user releases `rst_n` only with vdd in range (at least 1.08 V) and the clock running; PRE
stays high for two whole chopping periods counted from the release, and the first RRL pulse pair follows in the
next period. Flip-flops that power up in any state must therefore still give a full PRE after the release. Until
it is built, the benches drive PRE from an ideal source (benches/common/supply_clocks.inc) and the case stands in
signoff/pending.

## Simulation time

A chopped bench (100 periods from power-up, every transistor of the amplifier) took 182 s for the gain deck at
tt_1v20_27c with gear, reltol 1e-3 and a 1 us maximum step, and 408 s with reltol 1e-4 and 0.2 us, both while six
such runs shared the 8 cores of this machine (`/usr/bin/time` on scratch copies of the deck). The looser setting
moved gain_db by 0.005 dB and offset_uv by 0.005 uV, and raised ripple_uv on one mismatch sample from 3.0 to 4.6 uV
(pessimistic), so the chopped decks use it, with the maximum step then cut to 0.5 us for the ss start-ups
(doc/failures/ss-startup-timestep.md; an ss chop sample took 153 s). In the first full `signoff run` the spec
check's 66 chopped runs took 125 to 187 s each, 26 minutes in all on 8 cores. The locked rows and the faults need
68 chopped runs (gain 3 + chop 30 + psrr 30 + settle 3, and one rerun each for the two faults aimed at gain_tt and
rrl_suppression_tt) and a few AC and .noise runs. The clean-clone CI run at commit ca1d818 took 1620 s on this 8-core machine (spec
check 1437 s, faults 178 s). The chopped runs hold about 68 x 170 s = 3.2 CPU-hours, so a 2-core machine needs
about 100 minutes: inside CI's 2 hours, but not by much (listed as kedra_ci_time in signoff/pending); `.ci/run` prints the total of each CI run.
