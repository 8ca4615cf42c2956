# kedra design note

What kedra changes from the published design it follows, and the capacitor network, currents and gm/ID targets
re-derived from the noise and loop-gain equations, with the numbers that the blocks in `ip/` use. The published
design is Hu, Lin and Gupta, "A 197.1-uW Wireless Sensor SoC With an Energy-Efficient Analog Front-End and a
Harmonic Injection-Locked OOK TX", IEEE TCSI 2021, section III (cited below as "the paper"; III-B is the circuit,
III-C the capacitor-network model, III-D the noise analysis). Figures measured here name the run that made them:
"signoff sim" is `signoff sim signoff/kedra.toml BENCH --corner C` on this step's netlists with the drawn core
extracted (capacitance) and the other blocks schematic; "CI run" is the signoff run whose table is in the README;
a "scratch run" is a copy of a bench's deck, changed as it says, run by hand outside CI; an estimate says so.

## What changed from the paper

| | the paper (130 nm) | kedra (IHP SG13G2, sg13_lv) | why |
|---|---|---|---|
| supplies | stage 1 at 0.5 V (AVDDL), stage 2 at 1 V (AVDDH) | one supply, 1.08 to 1.32 V | the specification; headroom at ss_1v08_0c, 0 C |
| f_CH | 20 kHz | 40 kHz (T = 25 us; 20.48 MHz / 512) | the gates' flicker and tunnelling-current noise at f_CH fall with 1/f_CH (DR10) |
| stage-1 current | NMOS tail under the pair, PMOS sources on the supply (III-B) | a PMOS tail above the PMOS pair sets the current from the mirror tree; CMFB1 trims the NMOS tail | GP hangs on R_eff; its common mode, moved by gate tunnelling current, set the current (DR12) |
| second stage | folded cascode, dominant pole at its output, no Miller C | Miller two-stage, NMOS input in weak inversion, degenerated PMOS loads (`ip/amp2.spice`) | a folded cascode does not fit the swing at 1.08 V with a chopper in front; the main-loop crossover is about beta A1 times amp2's unity-gain frequency and must sit near 0.3 to 0.45 f_CH (DR7); amp2's flicker stays at baseband (DR10) |
| CMFB | not described | switched-capacitor CMFB, on O1 (into the NMOS tail) and on the output (into amp2's CMC) | no static current |
| RRL feedback | integrated error onto the NMOS gates only; PMOS gates to V_BP through switched resistors | the RRL OTA has a second output pair centred on VBP, so GP gets the same differential correction as GN | with GP returned to VBP, GP's slow return through R_eff undoes half of the correction (second review, case 1) |
| R_eff | R/D | R_eff = 1/(2 f_CH C_sw), C_sw = t_p/R + C_body/4, rhigh switched at both ends | the rhigh body moves charge on every pulse (DR2); a pulse is the logic clock's high phase, 24.4 ns (DR13) |
| precharge | none | PRE: GN to VGN and GP to VBP for four periods, with a start-up boost of both references | GN's and GP's common modes sit outside every loop (DR1, DR20) |
| RRL OTA | chopped amplifiers (paper Fig. 5) | chopped at input and output, A_RRL about 1.4 as a current ratio | its own offset cancels in the pulse pair (DR5); k S between 0.1 and 0.5 (DR11) |

## Chopping frequency and the RRL pulse

f_CH = 40 kHz: PH1 high in the first half period, PH2 in the second, 5 ns edges and 200 ns between them. The gain
and PSRR tone is f_CH/20 = 2 kHz, and a chopped bench runs 100 periods, 2.5 ms. RRLP is the 20.48 MHz clock's high
phase, 24.4 ns, at T/4 and 3T/4 of every period from period 5 (the first after PRE's four). The benches make the
clocks from PWL sources repeated with r=0: ngspice 45 dropped the breakpoints of PULSE sources and stepped over 17
of 96 RRL pulses and 15 of 100 PH1 edges in a bare deck (doc/failures/pulse-breakpoints.md). Each clock reaches
the amplifier through a kit inverter, sg13g2_inv_1, supplied from vdd, and each input through 1 kohm (DR14).

## Capacitor network

The paper's model (III-C): the input sees C_S, C_F and C_P1 at GN; the PMOS gate couples through C_INT against
C_P2, so Gm = gm_N + gm_P C_INT/(C_INT + C_P2).

- Gain C_S/C_F = 100 from one cap_cmim unit: C_F is one unit a side, C_S 100. Steps 2 and 3 used an 8.165 um
  unit (101 fF); step 4 grew it to 9.24 um (129.5 fF: 1.5 fF/um^2 and 0.04 fF/um of edge, the kit's cmim_core),
  so that the servo's C_D (8 units, 1.04 pF a side on GN) costs the noise divider (C_S + C_F + C_D + C_par)/C_S
  no more than step 3's network without it (DR30; section "Boost and C_D"). The drawn core's row core_cs_cf_ratio
  measures it on the extracted core at the three corners (CI run).
- C_INT = 20 pF a side (20 units of 25.8 um). DR17's ff levers: 22.87 nV/rtHz with 20 pF against 23.75 with
  10 pF (at O1, 40 kHz, first cut). Its top plate is on GN and its bottom plate (the substrate parasitic) on GP,
  where it adds to GP's 5 pF (gate and Miller) rather than to the noise divider on GN.
- GP's coupling: C_INT/(C_INT + C_P2) is 0.79, not the 0.95 that the PMOS gate alone gives: the PMOS pair's
  gate-drain overlap is multiplied by A1 (Miller), about 4 pF on GP. Measured in a scratch AC run of the frozen
  deck at 2 kHz, tt: (GPP-GPN)/(GNP-GNN) = 0.787 and A1 = 66.7.

## Boost and C_D

Step 4's capacitor network (DR21, DR22, DR29, DR30): one 9.24 um cap_cmim unit (129.5 fF: 1.5 fF/um^2 and
0.04 fF/um of edge), C_S 100 units, C_F one, C_D 8 on each GN (its far plates on DP/DN, tied to VCM in kedra_open
until the step-5 servo drives them), and the boost C_B from the output through BST's gates and a chopper in step with
CH1 onto the X nodes. Until the core is redrawn the figures below are from the schematic core (`--schematic`), which
has none of the drawn core's wiring; where a figure says "with step 3's wiring" it is a scratch run of the same bench
on a copy of ip/kedra_core.spice with capacitors added, estimated from the extraction of step 3's drawn core (commit
e8f022e, `signoff extract signoff/kedra_core.toml kedra_core`), the array terms scaled for the larger unit (x1.3 on
X, x1.4 on GN with C_D's 8 units): per side X to ground 262 fF, X to the other X 150, X to GN 100, X to INP/INN 53
and 15.5, X to Y 18, Y to FB 54, Y to the other Y 51, GN to ground 213, GN to the other GN 143, GN to GP 70, GN to
the tail 14, GN to VGN 12.6, INP to ground 41.5. The redrawn core's extraction replaces them. This part's zin figures come from scratch runs on gear, which reads the
chopped input's charge about 20 % high (doc/failures/zin-gear-charge.md); the redrawn core's figures, and the trim
kept, are in "The boost on the redrawn core" below.

**C_D.** The servo cancels the electrode offset's charge at GN: C_S V_os = C_D V_D, both differential and chopped in
step. With V_D the servo's linear differential drive at ss_1v08_0c (each side 0.15 to 0.93 V, so 0.78 V), 50 mV
needs C_D at least 12.95 pF x 0.05 / 0.78 = 0.83 pF, 6.4 units. C_D is 8 units (1.04 pF): 50 mV then needs 0.62 V,
80 % of the range (each side 0.23 to 0.85 V), the margin for a servo output stage that is not designed yet (step
5). The eighth unit costs about 0.6 % on GN's divider. GN's divider C_S/(C_S + C_F + C_D + C_par) is measured by the
noise bench (figure `divider`) from two AC runs at f_CH in the frozen deck: GN = d IN + b OUT, b from amp2's source
alone, d from the input source alone; C_par holds C_INT in series with GP's 5 pF, the gates with their Miller share
and, extracted, the wiring. 0.654 at tt on the schematic (C_par 6.0 pF, so GN's total is about 19.8 pF); with step
3's wiring 0.639 (tt), 0.676 (ss), 0.604 (ff): the MIM corner (+10 % wcs at ss, -10 % bcs at ff) moves C_S against
C_par, which does not follow it.

Noise with C_D in, nV/rtHz (`signoff sim build/scratch.toml noise --corner C --schematic`, the scratch
configuration = signoff/kedra.toml with the core's schematic taken from the copy with step 3's wiring; build/nzf_C):

| | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|
| vn_nv (row: at most 25) | 20.80 | 21.93 | 23.70 |
| vn_10hz_nv (row: at most 25) | 21.83 | 23.16 | 24.60 |
| fe_nv | 20.57 | 21.68 | 23.49 |
| amp2_bb_nv / amp2_10hz_nv | 3.14 / 7.32 | 3.28 / 8.12 | 3.10 / 7.28 |
| divider | 0.639 | 0.676 | 0.604 |
| step 3 landed, extracted, no C_D (vn_nv) | 21.04 | 23.02 | 24.12 |

On the schematic alone (no wiring) tt reads 20.23 and 21.23 (divider 0.654). The larger unit pays for C_D: every
corner is under step 3's extracted figure, and vn_10hz at ff (25.19 pending at step 3) reads 24.60, 0.4 under the
row on an estimate of the wiring; the redrawn extraction and the servo's own share (DR31) decide it.

**The boost.** The chopped C_S draws 2 f_CH (C_S + C_p) of charge a volt; C_B returns G C_B of it from the output
through a chopper in step with CH1. With the inputs open the loop gain is T = G C_B/(C_S + C_p + C_B), and with
them driven the source's charge a volt falls to C_S + C_p + C_B - G C_B (zin, below). `benches/boost.sp` measures T: kedra_open frozen in phase 1
(benches/common/frozen.inc's set-up, which leaves BOP/BON to the bench), the inputs held only by 10 Gohm to
vdd/2, the loop broken between OUT and BOP/BON by a series voltage source, T = -v_return/v_injected; figures
boost_loop_open (the maximum of |T| over 10 Hz to 20 kHz, the row boost_loop_open, at most 0.95 at every corner) and
boost_loop_2k. The phase at 2 kHz is 176.5 to 177.5 deg (T is negative: positive feedback). |T| is flat from 100 Hz
to 2 kHz within 0.1 % (tt), 0.3 % (ss) and 1.3 % (ff), and falls at 20 kHz (the main loop's crossing) and, at ff,
below 100 Hz (0.48 at 10 Hz: the gates' tunnelling conductance at 70 C cuts the frozen loop there, as it does the
noise bench's at 10 Hz, which the chopped loop does not); the maximum sits at 190 Hz (ss) to 1.3 kHz (ff).

| boost, `signoff sim ... boost --schematic` | tt | ss | ff |
|---|---|---|---|
| schematic alone, trim 3.3 um (signoff/kedra.toml; build/bst_sch_C) | 1.104 | 1.107 | 1.094 |
| with step 3's wiring, trim 2.1 um (7 fF; the first cut) | 0.868 | 0.882 | 0.846 |
| with step 3's wiring, trim 3.3 um (16.9 fF), chosen (build/bst3_tt, bst3_ss, bst2_ff) | 0.930 | 0.946 | 0.907 |

The trim is 3.3 x 3.3 um (16.9 fF; C_B 146.4 fF), matched on both sides: T about 0.93 at tt. The corners spread by
4 % (ss over ff) because C_S and C_B follow the MIM corner (+-10 %) and the wiring does not: C_p, about 0.05 of X's
total, and above all the fixed 18 fF from X to Y (next paragraph) taken from a C_B that moves by +-15 fF; the frozen
closed-loop gain moves by 0.7 % only. No single MIM trim gives 0.93 at every corner; 3.3 um puts ss 0.004 under the
row.

T is set by the wiring more than by the trim. In scratch runs at tt (trim 3.3 um) the X nodes' wiring alone reads
0.930 and GN's alone 1.104 (no change from the schematic); the X nodes' wiring without its 18 fF from X to Y reads
1.052. Y is C_F's chopped end, the output with the sign opposite to Z's, so X-to-Y coupling is a negative C_B:
18 fF of it takes 0.12 off T, 0.0067 a femtofarad, and the rest of X's wiring (about 0.75 pF) 0.05. With the X-to-Y
coupling shielded away, one unit with no trim would give about 0.93 (129.5 fF against 146.4 x 0.930/1.052). So the
trim must be refitted with this bench on the redrawn core's extraction, and the redraw should either shield X from Y
(and from FB) or keep the coupling at step 3's value; a change of 3 fF moves T by 0.02.

zin from charge (a scratch copy of benches/zin_cmrr.sp with the 1 mV differential tone only and `let q = integ(i(vinp))`
before `linearize`; zin = V(INP-INN) over j 2 pi f Q at 2 kHz, Q the differential charge (q_P - q_N)/2 after a linear
detrend over periods 61 to 100, as a magnitude and as a complex value; with step 3's wiring, trim 3.3 um; ss with
reltol 1e-4, which its start-up needed: 0.5 us and 0.2 us steps at 1e-3 stopped at 0.31 us on "timestep too small"
at ibias):

| | tt | ss | ff |
|---|---|---|---|
| zin, BST high, magnitude, Mohm (build/zq_tt, zq_ss3, zq_ff) | 13.39 | 11.23 | 14.65 |
| the same as R + jX, Mohm | 10.29 - j8.56 | 7.97 - j7.91 | 11.50 - j9.08 |
| zin, BST low, Mohm (build/zq0_tt, zq0_ss, zq0_ff; real within 0.03) | 0.932 | 0.769 | 1.092 |
| gain through 1 kohm, BST high, dB | 39.96 | 39.90 | 40.01 |
| frozen closed-loop gain at 2 kHz (scratch AC of boost.sp's set-up, inputs driven) | 99.0, -8.9 deg | 98.3, -10.6 deg | 98.6, -8.1 deg |

With BST high zin's magnitude is at least 10 Mohm at every corner on the estimate (11.2 at ss the lowest); its
real part is not (8.0 Mohm at ss): the output lags the input by 8 to 11 degrees at 2 kHz, so the charge that C_B
returns has a part in quadrature. What the 51 kohm of an electrode costs is |1 + 2 R_s/Z|: 0.05 dB at tt, either way.
On the schematic alone (T 1.10, build/zq_bare_tt) the magnitude reads 9.54 Mohm, but the impedance is
-8.51 - j4.33 Mohm: C_B returns more charge than C_S draws, a negative input resistance. A magnitude alone would have
passed a boost that latches with the inputs open: the electrode bench should print zin's real part (or its sign)
beside the magnitude, and the open-input loop row judges the latch.

zin and T are different sums. With C_A = C_S + C_p and the X-to-Y coupling C_XY counted, the source's charge a volt
is C_A + C_B + G C_XY - G C_B (zin), while the open-input loop is T = G (C_B - C_XY)/(C_A + C_B + C_XY): C_XY lowers
T but raises the charge that zin sees G times over. So zin's ratio to its unboosted value is no measure of T. T's
spread over the corners (ss 4 % over ff) is the MIM corner acting on C_B against fixed wiring, C_XY's 18 fF included
(the frozen closed-loop gain moves by 0.7 % only). The window at ss is narrow: one femtofarad less C_B takes T at ss
down by about 0.007 and zin at ss down by about 9 % (10.3 Mohm); so C_B may move by about -1.3 to +0.6 fF from the
value chosen before one of the two fails at ss. The redrawn core's fit must hit that window, checked at ss and ff.

Shielding X from Y widens it. A scratch variant with step 3's wiring less its X-to-Y coupling and C_B one unit with no
trim (build/s_shield.toml): T 0.931 (tt), 0.938 (ss), 0.918 (ff), ss now 0.012 under the row and the corners 2.2 %
apart (ss over ff) rather than 4.2 %; |zin| 11.25 Mohm at ss (8.04 - j7.87) and 18.1 at ff (11.48 - j14.02), as
good as the trimmed C_B with the coupling (build/bst_sh_C, zq_sh_ss, zq_sh_ff). The committed netlist keeps the
trim that step 3's wiring asks for; if the redraw shields X from Y and FB, the trim goes (T would be about 1.05 with
it: a latch), and either way the boost bench on the extraction decides.

**An electrode off.** Scratch chopped runs at tt, each input through 1 Gohm to vdd/2, BST high, 2.5 ms:
- with step 3's wiring (T 0.930), nominal devices: OUTP-OUTN settles, 0.028 mV at the end, at most 0.35 mV
  (build/eoff_tt);
- the same with two mismatch samples (`--samples 2`, build/eoff_mm_tt): the output goes to 10.7 and 0.7 mV within
  10 periods and then drifts slowly (to 8.3 and -2.8 mV at 2.5 ms, 0.3 to 0.4 mV over periods 61 to 100), the
  samples' offsets with the open loop's 1/(1 - T), about 14, behind them (an estimate: the shares are not
  separated), the floating inputs moving through 1 Gohm. It neither rails nor latches in 2.5 ms;
- at ss_1v08_0c (T 0.946, the corner nearest the row), two mismatch samples, reltol 1e-4 (build/eoff_mm_ss): the
  output goes to 8.6 and -3.1 mV by period 10 and sits at 8.37 and -9.33 mV at 2.5 ms (at most 25.6 mV on the way),
  the second sample still drifting (-7.7 mV at period 60). It neither rails nor latches in 2.5 ms;
- on the schematic alone (T 1.10, build/eoff_bare_tt): the boost latches. OUTP-OUTN leaves zero at period 10, is
  8 mV at period 20 and sits at 1.173 V (OUTP 1.184 V, OUTN 0.012 V, a rail) from period 40 to the end. This is what
  the product does if the redrawn core's T comes out over 1, and what the row boost_loop_open is there to stop.
With the inputs driven (the gain bench, BST high, schematic alone, T 1.10 open) the source holds X and the gain row
holds: 39.89 dB and 10.59 uW at tt (`signoff sim signoff/kedra.toml gain --corner tt_1v20_27c --schematic`,
build/gain_tt_sch).

### The boost on the redrawn core (extracted)

The trim was refitted on the drawn core's extraction (step 4's redraw: X carries 578 fF of wiring, of which 3.5 fF
to its own Z and none to Y worth naming; `layout/kedra_core.py` reads the trim from the netlist). Each trim below is
the same drawn core with the trim's size changed, extracted by signoff in each run: the boost bench (frozen, open
inputs) and the electrode bench (chopped, 51 kohm a side, BST high) at the three corners, run by
`signoff sim signoff/kedra.toml boost electrode` into build/bt2.5, build/bt2.8, build/bt3.1 (boost) and build/el2,
build/el28, build/el31, build/bt2.5 (electrode), the zin figures all read by benches/measure/zin_cmrr.py as landed
(the impedance as a complex ratio, and its parallel R and C):

The electrode runs of this table were on gear at reltol 1e-3, which reads the chopped input's charge short: with trap
(converged) the kept 2.5 um trim reads 8.38 / 8.15 / 8.35 Mohm (CI run, README), about 20 % under the gear figures
below (doc/failures/zin-gear-charge.md). The loop gains are frozen AC runs and stand.

| trim (C_B) | boost_loop_open tt / ss / ff | zin (gear), Mohm, tt / ss / ff | parallel R (gear), Mohm | parallel C (gear), pF |
|---|---|---|---|---|
| 2.1 um (136.5 fF) | 0.917 / - / - | 9.07 / 8.15 / 8.99 | 10.9 / 10.0 / 10.5 | 4.8 / 5.7 / 4.5 |
| 2.5 um (139.3 fF), chosen | 0.935 / 0.944 / 0.917 | 10.58 / 9.41 / 10.42 | 14.1 / 13.2 / 13.2 | 5.0 / 5.9 / 4.7 |
| 2.8 um (141.8 fF) | 0.951 / 0.960 / op failed | 12.05 / 10.55 / 11.87 | 19.1 / 18.1 / 16.9 | 5.1 / 6.1 / 4.8 |
| 3.1 um (144.4 fF) | 0.969 / 0.978 / 0.950 | 13.59 / 11.62 / 13.60 | 31.2 / 30.9 / 24.6 | 5.3 / 6.3 / 4.9 |

What the table says. The parallel resistance follows the frozen loop gain: R_par (1 - T) is 0.74 to 0.93 Mohm, the
unboosted input on gear (zin_low read 0.93 Mohm at tt on gear, 0.80 on trap), so the frozen row and the chopped charge
agree on the in-phase part; on trap, with the 2.5 um trim, R_par (1 - T) is 0.69 / 0.63 / 0.84 Mohm (CI run).
The magnitude at 2 kHz is held back by a parallel capacitance of 4.5 to 6.3 pF that the boost leaves: it returns
the charge with the output's phase, which lags the input by a few degrees at 2 kHz (the main loop crosses at about
12 kHz), and the quadrature residual is about 2 f_CH (C_S + C_p) T phi / (2 pi f); with the boost off the same
figure reads -1.7 pF (gear; -3.2 pF on trap). In the ECG band (under 150 Hz) 6 pF is over 170 Mohm, so there the input is its parallel
resistance; at 2 kHz it is 13 Mohm, and |zin| at ss can reach 10 Mohm only with R_par over 15 Mohm. ss is the
binding corner of both rows: C_S and C_B follow the MIM corner (+10 % wcs) and X's wiring does not, so T is highest
there while the input draws the most. Even on gear's figures no trim met both rows at ss (T at ss reaches 0.950 at a
C_B of about 140.2 fF, where gear's |zin| at ss is about 9.8 Mohm); on trap's, |zin| of 10 Mohm needs a parallel
resistance near 15 Mohm, a loop gain of about 0.95 at tt and 0.96 at ss. The trim is 2.5 um, which holds the row
that guards against the latch with an electrode off (0.944 at ss, 0.006 of margin); zin misses at every corner
(8.15 to 8.38 Mohm with trap; signoff/pending, kedra:spec:zin, with these four trims as its attempts).
Levers not taken in this step: less lag in the boost's drive at 2 kHz (the parallel C), less wiring on X (each
0.1 pF is 0.7 % of zin0), or a trim that follows the MIM corner (a C_B of part MIM and part fixed capacitance).


**An electrode off, on the redrawn core.** A copy of benches/electrode.sp with both inputs through 1 Gohm (rextra)
and BST high, at tt_1v20_27c, nominal devices, the drawn core extracted with the 2.5 um trim, 100 periods from
power-up (`signoff sim` of a scratch configuration, outside CI): OUTP-OUTN stays within 1.1 mV over the whole run and
ends at 0.05 mV over periods 91 to 100 (0.07 mV in period 50). The loop does not latch; the scratch runs with
mismatch before the redraw (above) drifted to a few mV. Not run with mismatch on the redrawn core, nor at ss or ff.
## Input impedance, the electrode and the chopping-edge spikes

**Measuring the input impedance (DR21).** The chopped input draws a spike of charge at each chopping edge, with the
time constant of the source resistance and C_S (10 ns behind 1 kohm, 0.7 us behind 51 kohm). Step 3's zin_cmrr
bench resampled the current at the 100 ns print step and read the current between the spikes: 5.14 Mohm at tt, where
the charge gives about 1.1 (doc/failures/zin-resampled-current.md). The electrode and zin_low decks integrate the
sources' differential branch current and the pins' differential voltage on ngspice's own time points (`integ`)
before anything is resampled, and benches/measure/zin_cmrr.py takes the 2 kHz component from each integral by parts
((2/W) [(q(t1) - q(t0)) e^(-j w t0) + j w int q e^(-j w t) dt] over periods 61 to 100), so each spike counts by its
charge at its own time. The impedance is the complex ratio; the bench prints its magnitude (the row zin) and its
parallel R and C. The decks run on trap: gear at reltol 1e-3 read the unboosted input 16 % high (0.927 against trap's
converged 0.801 Mohm at tt) and the boosted one about 20 % high (doc/failures/zin-gear-charge.md). A pytest case builds a chopped 10 pF's spike train (1.25 Mohm, no capacitance, known) and a second
one shows that the resampled current reads over twice the impedance.

**The electrode (DR22).** The electrode bench puts 51 kohm in each input (1 kohm of supply.inc and 50 kohm in the
deck: the resistance of the ECG standards' imbalance network, which the ECG band sees; its 47 nF would pass the
2 kHz tone) with BST high, and prints the gain with the 1 mV counted at the source (row electrode_gain, the gain
row's limits), zin (row zin, at least 10 Mohm) and the CMRR against a 10 mV common-mode tone at 1 kHz (row cmrr, at
least 80 dB, every corner; it was cmrr_tt with 1 kohm sources). zin_low runs the same stimulus with BST low and
1 kohm sources at tt (row zin_bst_low_tt, at least 0.8 Mohm). Step 3's row zin_tt (at least 1 Mohm) measured the
unboosted input with the resampled current; step 4's C_S is 28 % larger, so the unboosted input is about 0.93 Mohm,
and the product's mode (BST high) is held to 10 Mohm at every corner instead. Figures of the CI run: README.

**Chopping-edge spikes (DR26).** After each chopping edge stage 1 settles at O1 while amp2 integrates, and the output
carries a spike that scales with the signal. benches/measure/gain.py fits the tone and the mean out of the gain
bench's output over periods 61 to 100, takes each half period's residual against a straight line through its second
half (the ripple's slope) and prints the largest spike over the tone's amplitude (spike_peak_frac), in mV at the
bench's 1 mV input (spike_peak_mv), and the median time from PH1's edge to the last tenth of a spike, over the edges
whose spike is at least half the largest (spike_width_us). On the schematic at tt (build/g1): 0.27 of the tone
(26.7 mV), 2.05 us; on the extracted core at ss and ff (build/v_sg): 0.51 and 0.56 (49.9 and 55.9 mV), 2.35 and
3.3 us. doc/plots/spikes_tt.png shows one period at tt from the CI run. No design change was taken for them in this
step: they come from stage 1's output pole against amp2's unity-gain frequency, which the phase margins and the
noise row set; a sampling ADC behind kedra should sample in the second half of each half period.

## Stage 1

Push-pull pair at 3.6 uA a side, set by a PMOS tail (72 units of w 1.33 um, l 2 um at PBT, 7.2 uA) above the PMOS
pair; the NMOS tail below (72 units of w 0.5 um, l 8 um) is driven by CMFB1, which keeps O1's common mode at vdd/2.
The PMOS pair sits in its own well on its source node PS. NMOS w 30 um, l 4 um (120 nA/um, gm/ID about 23); PMOS
w 128 um, l 2 um (28 nA/um, gm/ID about 24). The published design has a tail on the NMOS side only (III-B); the
PMOS tail is added because GP's common mode moves with gate current through R_eff (DR12), and it lifts PSRR.

Device values from a scratch op of the frozen noise deck, schematic, tt: gm_N 79.2 uS, gds_N 2.08 uS, gm_P 90.8 uS,
gds_P 0.18 uS, C_gg 0.46 pF (NMOS) and 1.0 pF (PMOS). The pm bench prints A1 and the stage-1 output pole:
36.2 dB and 263 kHz at tt, 34.6 dB and 308 kHz at ss, 37.3 dB and 211 kHz at ff (signoff sim pm), the pole over
4 f_CH = 160 kHz at every corner (DR10).

Headroom. VBP is a replica of the PMOS pair at its density with its source 2.86 Mohm x 100 nA = 0.29 V under VDD (the
rhigh of l 882 um from an op of the kit's model at 27 C, 0.1 V across: 3.57 Mohm wcs, 2.14 bcs; it was derived as
2.4 Mohm and 0.24 V from 1360 ohm/sq over the drawn width: doc/failures/rhigh-values-in-comments.md), about
0.36 V at wcs and 0.21 V at bcs: that is the PMOS tail's V_SD when GP sits at VBP. With 1.8 Mohm the tail kept only
131 mV at ff_1v32_70c (bcs), against a V_DSsat of about 120 mV hot. VGN is a replica of the NMOS at its density
over 667 kohm x 300 nA = 0.2 V, the NMOS tail's V_DS. The settle bench prints each stage-1 device's least V_DS over
periods 61 to 100 of the chopped run (DR18); the figures at the three corners are in the CI run (vds_*_mv).

### Stage-1 current over 240 periods (DR12)

A scratch copy of the settle deck at tt_1v20_27c with the core schematic (so that the tails' currents can be
probed by device name) and the transient stretched to 6 ms, 240 periods: the PMOS tail's current over periods 60 to
240 stays between 6.9406 and 6.9446 uA, a spread of 0.057 % against DR12's 2 %, while GP's common mode drifts from
570.9 to 577.2 mV (gate tunnelling current through R_eff). The NMOS tail carries the same current (CMFB1), and O1's
common mode stays within 0.1 mV. The current is 6.94 uA rather than the 7.2 uA of 72 tail units: the tail sits at
0.29 V of V_SD against its diode's 0.5 V.

## Noise: where the chopped amplifier puts each source

In the chopped amplifier every source ahead of CH2 is demodulated from around f_CH, while amp2's noise stays at
baseband and is divided by A1 (DR10). The noise bench (`benches/noise.sp`, choppers frozen in PH1) therefore runs
`.noise` with per-device summaries and benches/measure/noise.py combines them:

- fe_nv: the front end (every device but amp2's) referred to the input at O1 over 0.95 to 1.05 f_CH;
- amp2_bb_nv: amp2's own noise over 0.1 to 2 kHz, referred to its own input by a second input source (the 0 V
  source VA2 in series with amp2's input in kedra_open), then to the amplifier's input by k = (VA2 -> OUT)/
  (VIN -> OUT) at 2 kHz (0.024 to 0.029, so 1/k is about 40);
- vn_nv = sqrt(fe^2 + amp2_bb^2), the noise row's figure; vn_out_nv, the first cut's output-referred figure, for
  information;
- vn_10hz_nv = sqrt(fe^2 + amp2_10hz^2), the in-band density at 10 Hz with amp2's flicker, the project's row
  vn_10hz. Its limit is the specification's 25 nV/rtHz: the specification's floor is the amplifier's headline
  density, and a biopotential signal lives at 0.5 to 150 Hz, so the floor must hold in band as well as at f_CH.
  At 10 Hz the frozen loop is not the chopped one (the gates' tunnelling conductance cuts its beta A1 below a few
  tens of hertz), hence the referral through VA2 (doc/failures/amp2-10hz-frozen-loop.md).

The 1 kohm source resistors are noiseless in this bench (DR14).

Device split, referred to the input at O1 over 38 to 42 kHz (nV/rtHz), from signoff sim noise with the core
schematic (`--schematic`, where device names survive) at the three corners: see the table "Noise split" at the end
of this note. The extracted core adds about 1 nV/rtHz at every corner, through GN's wire load (450 fF a side,
100 fF between GNP and GNN) and the Miller of the pair.

amp2's input is an NMOS pair (the kit's NMOS has 0.6 of the PMOS's flicker voltage per root area at 10 Hz) of
640 um^2, and its PMOS loads are degenerated by 800 um of rhigh, which cut their flicker share at 10 Hz from
51 % to 6 % at tt: 290, 285 and 312 nV/rtHz at its input at 10 Hz at tt, ss and ff (benches/blocks/amp2_noise.sp).

## RRL: A_RRL, S, the switched resistor, k S

S = 1 + A1 A_RRL. rrl_ota gives A_RRL = 1.45 (OUT pair, centred on VGN) and 1.36 (OP pair, centred on VBP) at tt,
1.29 to 1.44 over corners (benches/blocks/rrl_ota_offset.sp): each side's 50 nA splits into a fixed 20 nA and
30 nA in the diode load, so the gain is a current ratio of like devices in weak inversion. The settle bench
measures S as rrl_s (O1's differential in the last PRE period over its final value): 109 at tt, 85 at ss, 100 at
ff (the CI run at 04970bb, the settle bench started from a held reset).

Switched resistor: rhigh of w 0.5 um, l 588 um (1.90 Mohm at tt from an op; sized as 1.74 Mohm) with a transmission gate at each end, a pair of 24.4 ns
pulses every period. C_sw = t_p/R + C_body/4 = 14.0 + 14.0 fF: between pulses the body's two lumped halves
equalise through R and each pulse charges them apart again (with one end switched, C_body/2 would be pumped), and
588 um is the length that makes C_sw least for 24.4 ns. R_eff = 1/(2 f_CH C_sw) = 446 Mohm as derived; with the
model's 1.90 Mohm, t_p/R is 12.8 fF and R_eff 466 Mohm. The model bench measures the charge per pulse of the
switched resistor with its gates at each corner (block run csw): GN's R_eff is 481, 600 and 386 Mohm and GP's 485,
539 and 392 Mohm at tt, ss and ff; the frozen benches take these by corner (doc/failures/reff-per-corner.md). At
tt and ff this is under DR17's 600 Mohm: a pair every second period with 300 um (720 Mohm) met it but not the settle row at ff, where the gates'
tunnelling current made a sawtooth between pairs that moved the per-period residual by 4 to 5.5 % against its
5 % band (doc/failures/rrl-pair-every-second-period.md). R_eff's noise is in the noise row: split_reff 5.35 (GP) and
4.29 (GN) nV/rtHz at ff with R_eff by corner (signoff sim noise; 5.0 and 4.0 with 446 Mohm).

k S, printed by the settle bench from the error's decay: 0.071 at tt, 0.168 at ss, 0.155 at ff (the CI run at
04970bb). At tt the start from the held reset rings (the per-period error -129, -27, +85, +100, -27, -62 mV in
periods 6 to 11) and the envelope that k_s fits decays slowly over that ringing, under DR11's 0.1; the row's 60 periods
hold at 18. GP's correction counts twice as much as C_sw/C_S suggests: GP sees C_INT in
series with GN and only its own 5 pF to ground, so the OP pair moves the stage-1 current as much as the OUT pair.

**The start from a held reset.** The datasheet asks that rst_n be released with vdd in range, so through power-up
the logic holds PRE high and both phases low: every chopper and CMFB switch is open, and the RRL OTA's output pairs
float where the supply's ramp leaves them. The settle and chop benches start that way. From there the OUT pair's
common-mode loop (rrl_ota's G loop) could rest in a second state, SRCG collapsed near VSS with its sense pair and
replica both off and DRG holding the shunt on; XRLG, a PMOS from DRG to VSS with its gate on SRCG, conducts only in
that state (doc/blocks.md, rrl_ota; doc/failures/rrl-g-loop-reset-latch.md). The row rrl_reset_settle holds both RRL
output pairs' common modes within 50 mV of VGN and VBP within 60 periods of the release: 10, 11 and 9 periods at tt,
ss and ff (the CI run at 04970bb); GN's common mode at period 100 is -25.0, -32.8 and -8.2 mV from VGN
(gn_cm_p100_mv). On the block (benches/blocks/rrl_ota_start.sp) both loops come back from nine forced starts, either
loop's latch among them, within 8 periods at every corner; after PD's release at ss_1v08_0c the pairs are within
50 mV from the eighth period (below, "Power over mismatch and power-down").

## Main loop and amp2

beta = C_F/(C_S + C_F + C_par) with C_par including C_INT in series with GP's 5 pF; beta A1 about 0.42 at tt (the
VA2 factor). amp2's unity-gain frequency is 31 kHz (C_c 8.44 pF a side on a 1.6 uS input), so the main loop
crosses at 11.9 kHz at tt, 10.2 at ss and 12.8 at ff (0.26 to 0.32 f_CH) with 88, 94 and 82 degrees of margin
(signoff sim pm). At ss the crossover is under the plan's 0.3 f_CH (signoff/pending, kedra_main_loop_fc_ss); the
gain row holds there.

## Bias and start-up

IBIAS (200 nA) into two NMOS units (w 0.5 um, l 8 um): NB. One NMOS unit into a PMOS unit (w 1.5 um, l 8 um): PB.
PBT: two NMOS units into a diode of tail units (four strings of two and a trim string of twelve, step 5: "Power over
mismatch and power-down"); until step 4 one NMOS unit into one tail unit. VBP and VGN: replicas as under "Stage 1",
at 50 and 100 nA since step 5 (100 and 300 nA before). VCM: two 16 Mohm rhigh (37.5 nA; 8 Mohm and 75 nA until step
4). VGN and VBP have 10 pF each: with 600 fF, VGN followed the RRL OTA's replica gates (1.2 pF) and the
OTA's CM loop rang at 70 kHz in the whole amplifier (doc/failures/rrl-cm-loop-rang-on-vgn.md).

PRE ties GN (C_S and C_INT, about 30 pF a side) to VGN and GP (about 21 pF a side) to VBP for the first four
periods. The 300 nA and 100 nA replicas could not charge that in 100 us (VBP 150 mV off at ss when PRE ended;
doc/failures/pre-bias-too-weak.md), so during PRE N copies of each replica branch (m = N of the branch's own
devices: 6 for VGN, 8 for VBP, 1.8 and 0.8 uA) join it through a transmission gate. The settle bench prints GN's
common mode against VGN over periods 91 to 100 (gn_cm_err_mv: -24.6, -32.6 and -8.2 mV at tt, ss and ff, the CI run
at 04970bb): the rest is the gate tunnelling current through R_eff and PRE's charge injection, outside every loop.

## Power over mismatch and power-down

Step 5 (issue 11, part B; DR24, DR25, DR32). Runs named below are `--out` folders of the power worktree; "step 4"
figures come from a copy of commit f82a92f with only the chop deck's power lines added.

**Power at every mismatch sample.** The chop bench now prints power_uw from its own run at every sample, counted as
the gain bench counts it, over the same window (periods 61 to 100): the power that VDD and VTONE deliver (the
amplifier on vdda, IBIAS's 200 nA and the clock inverters on vdd) plus the power that the clock sources deliver to
the inverters. The row power_mc (at most 11 uW, tt, 10 samples) needs no run of its own: signoff keys a bench's runs
by corner, conditions and seed, and "rows with the same bench and conditions share their runs" (the docstring of
measure() in signoff's spec check; `signoff help spec` does not say it), so offset, ripple, psrr and power_mc read
the same ten chop runs at tt, as offset, ripple and psrr already did (30 chop runs in CI, not 90).

**Where the spread came from.** The stage-1 current is a copy of the PBT branch. A DC Monte Carlo of the bias tree
alone with the kit's mismatch (benches/blocks/bias_mc.sp: `setseed N` and `mc_source` over 80 seeds, an op each,
the tail as its one device at its V_SD; 28 s) splits step 4's chain by drawing one part at a time: the NB diode
(two units) 2.0 %, the NMOS copy XMNT (one unit) 3.0 %, the tail's PMOS diode (one unit) 2.7 %, the tail itself
0.35 %: 4.5 % together (5.3 % in a second set of 80 seeds). The NMOS copy and the PMOS diode, each a single unit, were
most of it. Now two NMOS units in parallel (200 nA, each its own draw) feed a diode of tail units: four strings of
two in series (W/L of two units at the tail's own density) and a trim string of twelve (below): 3.3 % in the same
deck (2.6 % in the second set); NB's two units are now the largest part. Units in series rather than in parallel keep
the branch at 200 nA: the same sigma from parallel units would take 800 nA. An NMOS composite (units in series) was
tried first and read the tail 5.5 % low at every corner (doc/failures/bias-nmos-composite-mirror.md).

**Paying for it and the nominal.** The branch's extra 100 nA and the 10.3 uW target are paid by VGN's replica (300
to 100 nA: three step-4 replicas in series, its lift 2.25 Mohm), VBP's (100 to 50 nA, 6.0 Mohm), the VCM divider (75
to 37.5 nA, 16 Mohm a half) and the trim string, which adds 1/12 of a unit to the diode's W/L: the tail carries 4 %
less (6.72 against 7.00 uA at tt, 6.59 against 6.87 at ff; ops of the frozen set-up). VGN, VBP and the tail's V_SD stay
within 10 mV of step 4's at the three corners; the start-up boost still copies step 4's branches (the same density
and drop). The 16-unit trim string would have left the nominal at about 10.32 uW.

| figure (tt unless named) | step 4 | step 5 | run (step 5; step 4) |
|---|---|---|---|
| gain bench power_uw | 10.72 | 10.238 | p_gain_tt_d (signoff sim gain, extracted core) |
| gain bench gain_db | 39.89 | 39.893 | p_gain_tt_d |
| chop power_uw, samples 1 to 4 | 10.494, 10.215, 11.196, 10.739 | 10.359, 10.209, 10.256, 9.776 | p_chop_tt_d; b_chop_tt |
| chop power_uw, mean and sigma of the four | 10.66, 0.42 | 10.15, 0.26 | |
| chop offset_uv, worst of four | 9.563 | 9.112 | |
| chop ripple_uv, worst of four | 17.285 | 19.367 | |
| chop psrr_db, worst of four | 98.70 | 102.01 | |
| noise vn_nv at ff_1v32_70c | 24.223 | 24.474 | p_noise_ff_d; b_noise_ff |
| noise vn_10hz_nv at ff_1v32_70c (pending row) | 25.175 | 25.429 | |
| pm_amp2_deg, pm_cmfb_deg | 85.38, 85.76 | 85.35, 85.67 | p_pm_tt_d |
| noise vn_nv at tt, ss (vn_10hz_nv) | 21.36, 23.38 (22.44, 24.61) | 21.523, 23.483 (22.61, 24.734) | p_noise_tt_d, p_noise_ss_d (CI run at ff178bd) |
| pm_amp2_deg, pm_cmfb_deg at ss, ff | 91.41, 92.74; 78.68, 85.14 | 91.34, 92.73; 78.69, 85.03 | p_pm_ss_d, p_pm_ff_d (CI run) |
| boost_loop_open at tt, ss, ff | 0.9353, 0.9438, 0.9171 | 0.9353, 0.9437, 0.9171 | p_boost_*_d (CI run) |
| chop at ss_1v08_0c, samples 1 and 2: offset_uv, ripple_uv, psrr_db | CI (10 samples, worst): 20.24, 16.33, 96.17 | 9.722, 3.034; 4.003, 9.487; 115.35, 114.20 | p_chop_ss_h |
| chop at ff_1v32_70c, samples 1 and 2: offset_uv, ripple_uv, psrr_db | CI (10 samples, worst): 17.2, 11.06, 98.38 | 8.715, 2.640; 3.890, 2.202; 117.42, 117.34 | p_chop_ff_h |
| model_gain_tt (gain_err_db), model thd_db at tt | 0.0332, 108.0 | 0.0353, 107.98 | p_model_tt_h (CI run) |
| settle: periods, S, GP share at tt | 18, 110.76, 1.605 | 18, 106.3, 1.678 | p_settle_tt_d; b_settle_tt |
| settle: periods, S, GP share at ss_1v08_0c | 17, 98.35, 1.89 | 18, 100.57, 1.858 | p_settle_ss_d; b_settle_ss |
| settle: least V_DS of tail/pair, PMOS and NMOS, at ss (mV) | 367/190, 282/210 | 364/194, 274/217 | |
| settle gn_cm_err_mv at tt, ss | -19.2, -37.8 | -25.8, -51.3 | |

**Cost in run time.** The bias block gains 33 MOS (19 in the tail's diode, now 20 units, the second NMOS unit, the VGN
and VBP stacks, PD's switches and inverter, the boost's PD switches, the VCM switch) and amp2 7: about 40 on the roughly 300 that
every chopped run loads. A chop run at tt took 146.5 s on average over the four samples against 131.5 s for step 4's
(p_chop_tt_d against b_chop_tt, two at a time on the shared machine): 11 %, so about 0.2 CPU-hours on CI's chopped
runs. The diode written as two rows of m=4 and one trim device (14 MOS fewer, the same currents within 0.4 %) lost
the frozen benches' op at ff (doc/failures/frozen-op-ff-power.md); power_mc adds no run, the pd bench about 21 s.

The committed netlists were run again as p_*_h (pd at three corners, pm at three, boost at three, noise at three,
model at tt): the same figures as the _d runs, whose netlists they are; chop at ss and ff (two samples each) is in
the table.

The sample draws differ between the two columns (the kit's draws follow the netlist's order, and the bias block has
new devices), so the samples are not the same circuits; the spread and the worst are what compare. With sigma
0.26 uW the ten CI samples sit about 3 sigma under 11 uW at a nominal of 10.24. The noise row at ff pays 0.25 nV/rtHz
for the 4 % (fe_nv 24.24 against 23.99), and vn_10hz, pending since step 3 and the servo's to bring back, as much.
GN's common mode sits 7 to 13 mV further from VGN after PRE (VGN's source impedance is about three times step 4's);
no row reads it.

**Power-down.** PD high turns every current off and parks GN, GP and the outputs. In bias: NB and VGN to VSS, PB, PBT
and VBP to VDD (every copy off, the stage-1 tail too), the VCM divider open through a series switch, the start-up
boost's branches off although PRE is high. In amp2: M10's and M11's common source opened (the CM control's 50 nA,
which CMC, floating on the CMFB's capacitors in PD, would otherwise keep on), XA and XB pulled to VDD (M6 off), and
the outputs parked at VSS: a defined low for what follows, and the level they start from at power-up. amp2's
switches, rather than sc_cmfb's, because sc_cmfb is instanced in kedra (the servo's lines) and CMC holds no current
path once M10's and M11's source is open. GN and GP need no device of their own: the logic holds PRE high during PD,
so the core's PRE switches hang GN on VGN (VSS) and GP on VBP (VDD), and both pairs are off. The RRL OTA, sc_cmfb and
the core need nothing: every current in them is a copy of NB or PB. Each switch's size and reason is in the
netlists; the off switches beside bias nodes are the kit's least-leaking lengths (doc/failures/pd-switch-leakage.md),
and amp2's CM switch sits where it adds no flicker to CMC and the frozen benches' ops converge (doc/failures/
pd-amp2-cmc-switch.md: five placements and parkings were tried).

The pd bench (benches/pd.sp, benches/measure/pd.py): power-up with PRE high and one period of clocks, PD at 25 us
through a standard-cell inverter, IBIAS's source turned down with it (supply.inc's 200 nA less 200 nA x PD), PRE
held high and the clocks stopped; the amplifier's supply current (its own vdda) averaged over 60 to 100 us of the
transient, and the parked levels checked (the run fails if GN or an output is over 50 mV, or GP under VDD - 50 mV).

| corner | idd_pd_na | idd_run_ua (before PD, PRE high) | GN, GP, outputs at 100 us (V) | run | time |
|---|---|---|---|---|---|
| tt_1v20_27c | 4.77 | 11.93 | 0.000, 1.200, 0.000 | p_pd_tt_d | 7.1 s |
| ss_1v08_0c | 5.48 | 10.65 | 0.000, 1.080, 0.000 | p_pd_ss_d | 7.7 s |
| ff_1v32_70c | 25.92 | 12.75 | 0.000, 1.320, 0.000 | p_pd_ff_d | 6.3 s |

Since issue 18 the pd deck runs gear, where trap stopped at ss once rrl_ota's XRLG was in (its comment): idd_pd_na
4.69, 5.58 and 25.91 nA at tt, ss and ff in the CI run at 04970bb.

At ff the 26 nA is leakage: by block (per-block supplies in a scratch copy, schematic core) bias 13.6, the core 8.5,
amp2 2.6, the CMFB cells 1.4, the RRL OTA 0.8 nA; the core's part is its clock inverters (the PRE and BST inverters'
PMOS, off with VDD across them) and its large devices, which this step does not redraw. At tt and ss the mean still
holds the end of the entry's decay (idd_pd_late_na, 90 to 100 us: 3.6 and 2.5 nA). The bench adds three runs of
about 7 s to CI (about 21 CPU-seconds).

**The start after a release** (benches/pd_release.sp, run at tt outside CI by benches/run_outside.sh; run
build/pd_release_tt_a, 186 s): power-up, PD for 20 periods (0.5 to 1.0 ms, one tone period, so that the tone has the
same phase at both starts), then the logic's start as from reset (PRE for four periods, FS for 40, RRLP from the fifth),
the gain bench's 1 mV tone throughout. The gain over periods 61 to 100 after the release is 39.91 dB (the gain bench:
39.89 after power-up), and the amplifier draws 8.26 uA after it and 1.8 nA in PD (0.6 to 1.0 ms). The start itself is
slower than at power-up: the Miller capacitors come out of PD holding about 1.2 V (XA at VDD, the outputs at VSS), which
amp2's 50 nA first stage slews, so the outputs' common mode stays near 0 V through PRE and reaches vdd/2 about 450 us
after the release (5 us after a power-up with the clocks running from the supply's ramp, where every capacitor starts
empty; a start from a reset held with the supply up, as rst_n asks, is about as slow as this one); the differential
output differs by 12.6 mV rms (75 mV at most, against 64 mV rms of signal) over the first 20 periods and follows the
power-up's from about 250 us on. Parking the outputs at VDD beside XA removes that charge; a run with it (build/
pd_release_tt, its amp2 since reverted) matched the power-up within 1.1 mV rms, but no cut of the CM control that
allowed it kept the frozen benches' ops converging at ff and the idle current under 50 nA (doc/failures/
pd-amp2-cmc-switch.md). The plot is the committed run's. At ss_1v08_0c, with rrl_ota's XRLG (benches/run_outside.sh
pd_release ss_1v08_0c, run build/pd_release_ss_1v08_0c), the gain over periods 61 to 100 after the release is 39.87 dB
and both RRL output pairs hold their common modes within 50 mV of VGN and VBP from the eighth period after it
(rrl_cm_settle_release_periods; doc/failures/rrl-g-loop-reset-latch.md).

![the start after PD's release against the start from power-up](plots/pd_release_tt.png)

## Benches that stand in for the clocks

The op-based benches (noise, pm) replace what only the clocks give at DC (benches/common/frozen.inc): R_eff
resistors (R_eff by corner, 385 to 601 Mohm), bounded CM keepers through 1e15 H, a noiseless DC path for the gates behind 1e12 H, nodesets
on lines of vdd through the three corners' op values (VGN, VBP and the RRL OTA's inner CM nodes), and a 1e12 ohm
rshunt for the switched-resistor islands that float between open switches
(doc/failures/frozen-op-convergence.md, doc/failures/frozen-op-rrl-cm-loops.md). The pm bench breaks each loop by
Middlebrook's double injection.

The frozen op against the chopped steady state (risk 5, DR3), read from the folders of the CI run at bddb645 (no
simulation of its own): the supply current of the frozen op (noise bench, op_idd_ua: 8.820, 8.641 and 8.864 uA at
tt, ss and ff) is within 1.0 to 1.3 % of the chopped run's (gain bench, mean supply power over 1.5 to 2.5 ms over
vdd: 8.924, 8.729 and 8.980 uA), so the stage-1 current that sets Gm and the noise matches inside the plan's 2 %.
GN's common mode does not: the frozen benches hold it at VGN, while in the chopped run it sits 23.6, 40.1 and
3.9 mV under VGN (settle bench, gn_cm_err_mv), 5 to 7 % at tt and ss, through the gates' tunnelling current across
R_eff and PRE's injection. It moves the NMOS tail's V_DS, not the current the tails set; it stays in
signoff/pending (kedra_frozen_op_check) until a frozen bench reproduces it.

## The drawn core

`layout/kedra_core.py` (`make core`) reads the device sizes from ip/kedra_core.spice and draws every device from
the kit's PCells through the klayout module, placed and wired by the script: an NMOS row and a PMOS row (P side
left, N side mirrored right; the input pairs common-centroid ABBA with dummies, the tails split on both sides),
a wiring channel between them with the clocks in two groups behind VSS and VDD shields and the sensitive pairs
nested P..N between shields, the unit array and the C_INT array (rows ABBA BAAB). Each rhigh is 12 straight
segments in series. `layout/coupling.py` checks the extracted netlist: every clock's coupling to the two members of
each sensitive pair within 0.5 fF of each other. The first drawing had 40 fF from PH1 to FBN only, which kicked the
output by 21 mV at every PH1 edge and made the ripple and offset rows fail by 4 (before the shields: 186 to 204 uV
of ripple at tt, ten samples, signoff sim chop; after: 2.2 to 18.3).

Step 4 redrew the unit array for the new capacitor network: C_S (100 units a side), C_F (1), C_D (8) and C_B (1)
from one 9.24 um unit, 12 columns by 19 rows inside a ring of dummies. The units' Metal5 bottom plates, 10.44 um
(the MIM and the PCell's 0.6 um enclosure), stand 0.6 um apart, as M5.f asks beside a line wider than 10 um over a
run of more than 10 um; C_INT's 27 um plates too. signoff's drc check does not show that rule, so
`layout/wide_metal.py` checks it and its kin (M1.e/f, Mn.e/f) in `make test` (README, "Known issues"). The rows of
each side (UNIT_ROWS, AABBBBBAA C BAAAAABBB) have equal sums of row numbers, so C_S's two sides are common-centroid
about the centre row, with four A/B row boundaries and no C_S unit in the centre row (step 3's centre row mixed the
two sides' units; each place where an A unit meets a B unit couples XP to XN through the plates' edges).
C_D fills the last four columns of two rows of each side (rows 7 and 11 for P, 2 and 16 for N: one centroid for both
sides), top plates on GN's row strips, bottom plates on Metal4 strips to collectors at the array's right, between
GNP's and GNN's (each GN collector beside its own side's C_D plate: doc/failures/gn-vss-asymmetry-collectors.md),
so that no X strip runs under a C_D plate. The centre row holds C_F in the middle, C_B next to it on each side (top plate on X, bottom
plate on Z), and beyond each C_B a bay with its trim (a cap_cmim of the size the schematic gives, drawn clean from
1.5 to 5 um) joined to C_B on both plates, and the stack (TopMetal1, TopVia1, a Metal5 island, Via4) that takes C_B's
top plate down to the centre row's X strip; side N's centre row is side P's turned by 180 degrees. The boost's
devices (BST gates, CHB, BST's inverter) sit in the rows beside CH3, BST and BSTB in the clock groups at the
channel's edges, and the nets BOP BQP ZP ZN BQN BON in a group of their own between VSS shields.

Extracted (signoff extract, at c9e032a): wiring on each X node 550 fF (550.3 XP, 549.4 XN), of which 96.0 fF to its
own GN (in parallel with C_S), 3.3 fF to its own Z (in parallel with C_B) and 451 fF else (240.4 to VSS, 75.3 to the
other X, 54.0 to its input, 17.2 to DP and DN together); step 3's drawing had 515 fF, 437 else (205 to VSS, 116.6 to
the other X): the larger plates add 35 fF to VSS, and the fewer row boundaries and the plates' 0.6 um gaps take 41 fF
off the cross coupling. GN carries 561 fF of wiring a side (560.9 GNP, 559.1 GNN; step 3: 478), GNP and GNN within 0.9
fF of each other to VSS. With step 4's bias the noise bench at tt read 21.36 nV/rtHz with the core extracted (its
plates then 0.44 um apart) against 20.23 on the schematic (step 3's drawing: 21.04 against 19.78); with step 5's it
reads 21.52 (the CI run at 9a4273e). The core is 351.8 x 345.3 um (0.121 mm^2); DRC clean (signoff and
`layout/wide_metal.py`) and LVS matched (signoff run of signoff/kedra_core.toml in the CI run at 9a4273e, C_S/C_F
100.28 to 100.33).

## Timing logic

`rtl/kedra_timing.sv` makes PH1, PH2, RRLP and PRE (and, since step 5, FS, with inputs PD and fsr: "The timing logic
at low power" below) from the 20.48 MHz clock (512 cycles a period) and an active-low reset `rst_n` (second review,
case 2). rst_n is asserted asynchronously and released through a two-stage
synchroniser, so flip-flops that power up in any state restart from one state. While `rst_n` is low, PRE is high and
RRLP, PH1 and PH2 low. A period starts on the second clock edge after the release; PH1 is high in cycles 2 to 253,
PH2 in 258 to 509 (four cycles, 195 ns, between them, where the timed sources had 200 ns); PRE stays high for four
whole periods (DR20) and the first RRL pulse pair follows in the next period, then a pair every period: the clock's
high phase in cycles 128 and 384 (T/4 and 3T/4), made by gating the clock with an enable that a falling-edge
flip-flop changes only while the clock is low (no glitch). The user releases `rst_n` only with vdd in range and
the clock running.

The logic's bench (`rtl/tb/`, `make logic`, the command bench logic) checks every output twice a cycle over 469
periods and 13 releases at seeded random times (runs cut inside PRE and near its end, a reset in the middle of an RRL
pulse), and a reset bench starts ten instances from unknown and random power-up states; both print their failure
counts (rows logic_failures and reset_failures). The same bench drives the real-number model from the logic and
checks that its output reaches its gain at 2 kHz.

The gain bench runs the logic itself during the chopped transient: ngspice's d_cosim with Icarus
(benches/common/logic_clocks.inc), the 20.48 MHz clock an XSPICE digital oscillator, the outputs through DAC bridges
and the kit's inverters into the amplifier, at every corner. A breakpoint 2 ns before each clock edge at which an
output can change keeps d_cosim from running ahead of a step that ngspice later shortens
(doc/failures/cosim-time-reversal.md); its rst_n is released 0.5 us after the supply is in range. The chop, settle,
electrode and zin_low benches keep timed sources with the logic's timing (benches/common/timed_clocks.inc): chop and
settle hold the reset through the supply's ramp and release it four periods later, as the datasheet's rst_n asks,
counting their periods from the release; electrode and zin_low run the clocks from the start of the ramp. Noise and
pm freeze the choppers.

## The real-number model

`model/kedra.sv` models the differential mode only (the CMFB loops ideal) and is driven by the timing logic's
phases: CH1, CH2 and CH3 as sign changes with the dead time open; charge conservation on GN and GP with C_S, C_F,
C_INT, KAPPA (GP over GN) and the parasitic C_PAR; stage 1 as Gm into R_O = A1/Gm with O1's capacitance; amp2 as
a Miller integrator whose leak is the input that its DC transfer curve needs (a table from a block DC sweep), with
its zero and two poles; the RRL as A_RRL and the OTA's pole, each RRLP pulse moving C_sw times the error onto GN and
GP. The capacitors are the design's (ip/kedra_core.spice, the kit's model at the corner), so a slip in the drawn
capacitors shows as a difference between the model and the transistors: the planted fault
tests/faults/model_cs_row_open.patch (twelve C_S units of side P left unconnected) moves the transistors' gain by
-0.55 dB and the model's by +0.01 (a hand check at tt). Everything else comes from block runs at the corner
(model/run.py): the frozen core's op and four AC excitations, amp2's DC sweep, the switched resistor's charge per
pulse.

The model bench compares the model with a chopped transistor run of its own (the gain bench's circuit with timed
sources): gain_err_db 0.0002, 0.052 and 0.003 dB at tt, ss and ff, and THD on the 54 Hz full-scale tone (4 mV peak
in, 0.4 V peak out, 2048 points) of 105 to 109 dB (signoff sim model in the helper's trial configuration; the CI
run's figures are in the README). The 0.05 dB at ss is not explained (doc/failures/model-gain-ss-amp2-zero.md).
The model's RRL settles much more slowly than the transistors' on the settle bench's stimulus (89 against 17
periods, doc/failures/model-rrl-settling.md; signoff/pending, kedra_model_rrl_settle); its gain and THD do not
depend on it. The runs too long for CI (`make model-long`: linearity over amplitude, an 8192-point spectrum) are in
the datasheet; step 4's were made from the model fit of the clean-clone CI run at ff178bd (the fit's path in
doc/model_long_tt_1v20_27c.md is that clone's, relative to this one): THD 108.0 dB at full scale, the RRL 88 periods.
The model keeps C_D and the boost out (step 6 adds them); its gain still meets model_gain (0.03 to 0.05 dB, CI run).

The timing logic's own power was estimated by the flow at 20.48 MHz at about 33 uW (step 4: report_power at the
typical corner, 0.1 toggles a cycle on each register), three times the amplifier's 10.7 uW; step 5 cut it to
5.76 uW and takes its activities from a gate-level run ("The timing logic at low power" below).

## The timing logic at low power

Step 5 (issue 11, part C; DR25). The outputs keep their cycles exactly (PH1 in cycles 2 to 253, PH2 258 to 509, RRLP
the clock's high phase of cycles 128 and 384 once PRE is low, PRE four periods from the release), and the logic
gains three ports: `pd` (power-down), `fsr` (fast-settle request) and `fs` (fast settle).

**PD.** pd high resets the logic asynchronously, as rst_n low does (pre high; ph1, ph2, rrlp and fs low; the count
held at zero), and stops the clock at the library's latch-based clock gate (sg13g2_lgcp_1, its latch open while clk
is low), so no flip-flop gets an edge. pd's release goes through the same two-stage synchroniser as rst_n's: the first
period starts on the second clock edge after it, PRE for four periods, then FS. A clock pulse cut at pd's edge reaches
only flip-flops held in reset by pd itself. The logic bench checks it on a third instance (u_p): a pd pulse shorter
than a cycle, one of 0.4 periods inside FS and one of 3 periods; every output is judged twice a cycle as for a reset,
no edge of the gated clock reaches the logic while pd is high (logic_pd_clock_edges = 0) and the count stays at zero.

**FS and fsr.** fs is high for FS_PERIODS = 40 whole periods from PRE's end (cycles 2048 to 22527 of a run: 101.6 us
to 1101.6 us in the gain bench, as timed_clocks.inc has it) and for 40 periods after a request; it changes only at a
period's start and is low while PRE is high. fsr is a level and asynchronous: a two-stage synchroniser clocked once a
period (at each period's start) samples it, so fsr seen high at the start of period r reloads the count at the start
of period r + 2 and fs is high in periods r + 2 to r + 41; held high, fsr keeps fs high. A request must last longer
than one period (25 us) to be seen for sure. Requests inside PRE change nothing (FS starts at PRE's end anyway). The
checker (rtl/tb/kedra_timing_chk.sv) holds this as its golden fs, and the u_p instance takes requests of 1.3 periods,
one that extends a running FS, one held for 5 periods and one inside a PRE.

**The count at low power.** A flip-flop of the kit clocked at 20.48 MHz costs about 1.1 uW at the typical corner
whether or not its data moves (OpenSTA from the Liberty, a test netlist), and one that toggles every cycle about 2 uW
(the same with a dumped activity): step 4's nine-bit counter and nine other flip-flops, all on the 20.48 MHz tree,
made the 33 uW. Step 5 clocks no flip-flop in a cycle in which it does not change:
- the cycle count is a 4-bit Johnson counter (8 states, one bit changes a cycle) and a 6-bit count of its turns;
- each flip-flop has its own clock gate, an sg13g2_or2 (gck = clock | !enable) whose enable comes from flip-flops of
  the same clock's rising edge, so it changes only while that clock is high and the gate cannot glitch; ph1 and ph2
  are clocked only at the four cycles that end with one of their edges, pre, the FS count and fsr's synchroniser once
  a period, the RRL enable at clk's falling edge in cycles 127, 128, 383 and 384 (an sg13g2_nor2b on the inverted
  clock), and RRLP is the clock gated by it (one sg13g2_and2, the same gate and SDC checks as before);
- the gates of ph1, ph2, the RRL enable and the synchroniser hang on a second gated clock that runs only in the eight
  groups of 8 cycles that hold their edges, so the 20.48 MHz clock behind pd's gate drives 6 gate inputs;
- the clock gates are library cells instantiated under SYNTHESIS (behavioural otherwise), so synthesis keeps each one
  a single gate; CTS builds a tree only for the once-a-period clock (13 flip-flops) and leaves the other clock nets
  (1 or 2 sinks, or 6 gate inputs) as routed: a buf_4 on a net that toggles at 20.48 MHz costs about 1 uW.
While in reset every gate is open, so the first clock edge clears any deposited state as step 4's counter did (the
reset bench deposits random states; the asynchronous reset clears them at once in silicon). STA times every path at
clk's full rate (each internal clock is clk through gates, no divider, so no generated clock is needed) and infers
the clock-gating checks of the or2 gates (setup to clk's fall, hold from its rise; all met).

**Power, honestly counted.** The flow bench no longer sets activities: flow/report.py runs the routed netlist
(6_final.v) in Icarus with the kit's cell functions (flow/sim_cells.py strips the specify blocks Icarus rejects and
gives the storage cells 0.1 ns, so gated clocks make no race), judged by the same checker (gate_sim_failures, row
logic_gate_sim), dumps every net and reads the dump into report_power at the typical Liberty (1.2 V, 25 C): the
gated clocks carry the edges they have, the clock port its 20.48 MHz. Figures (`bash flow/run.sh` on the logic
branch, build/flow; 140 s wall, the flow itself 85 s, KLayout's DRC and the gate-level runs the rest):

| Figure | Value |
|---|---|
| power_uw, in operation (8 periods after PRE and FS) | 5.762 |
| standby_uw, pd high, clk running at the input | 0.356 |
| leakage_uw, pd high (the standby with clk stopped) | 0.027 |
| cells, cell area | 142, 2437 um^2 |
| setup slack slow / fast, hold slack slow / fast | 9.209 / 9.537, 0.303 / 0.098 ns |
| RRL gate setup (slow), hold (fast) | 23.80, 0.100 ns |
| DRC, final DRC, antenna, KLayout DRC | 0, 0, 0, 0 |

Where the 5.76 uW goes (report_power -instances on the run window): the four Johnson flip-flops 2.17 uW (one
flip-flop event a cycle: clock edge and output, about 88 fJ), pd's clock gate 1.34 uW (0.63 its own, 0.71 the
20.48 MHz net it drives: six gate inputs and the wire), the turn count's flip-flops about 0.5, the or2 gates on
the 20.48 MHz net 0.38, and about 1.3 in the decoding and enable logic. The row logic_power_uw (at most 2) is not met:
any count of every cycle changes at least one flip-flop a cycle (about 1.8 uW with this library at 20.48 MHz), and the
clock gate that PD needs adds about 0.6 before its net; 2 uW would need a slower clock into the logic or a count
built from something cheaper than the kit's flip-flops. Attempts (each `bash flow/run.sh`, power from the gate-level
run): the first cut with sg13g2_nand2b gates (gck = A_N | !B in one cell) and the flow's default CTS, 9.15 uW (each
nand2b's inverter on A_N toggles with the clock, 0.25 uW a gate, and CTS put three buffers on the 20.48 MHz net, 2.1
uW); or2 gates and CTS only on the once-a-period clock, 6.03 uW; the windowed clock for the rare gates, 5.76 uW (kept);
the window decodes held still outside their windows, 6.05 uW, not kept (doc/failures/logic-power-floor.md;
signoff/pending, kedra:spec:logic_power_uw).

The gain bench runs this logic in d_cosim (FS from the logic into fsi, PD and fsr held low, the FS driver counted in
the clock power): `signoff sim signoff/kedra.toml gain --corner tt_1v20_27c --out build/gain_logic_final_tt` (the
core extracted, 212 s): gain_db 39.892, power_uw 10.721 (as step 4's), FS from 101.59 us to 1101.6 us (fs_start_us,
fs_end_us, read at FS's driver). The logic bench takes 44 s (16 s at step 4: the third instance and the gated
clocks' events), the flow bench 140 s (142 s in step 4's CI run).

## Simulation time

A chopped run is about 2.5 ms of simulated time with every clock edge resolved. The locked rows and the faults need
chopped runs of gain (3), chop (30, offset, ripple and PSRR from one mismatch run, DR19), settle (3), zin_cmrr and
the RRL fault's settle rerun; `.ci/run` prints the wall time and the summed run time of the simulations (DR16). The
clean-clone CI run at commit 4ae7b27 took 2636 s of wall time on this 8-core machine, with 58 simulations and command
benches summing 16614 s (4.62 CPU-hours): the chop bench's 30 runs 56 %, settle 11 %, gain 8 %, the model fault's
three corners 7 %. In the run before it (commit 0fcbea1) the amp2 fault's pm run at ff_1v32_70c did not finish in 10
minutes (its op fell back to a transient one), so that fault aims at the typical-corner row pm_amp2_tt.

### Levers for CI time (step 4, issue part A)

Each lever measured on the drawn core extracted (the layout script of commit e8f022e), before and after side by
side, two runs at a time on the shared machine (other helpers' runs beside them). A run's time is its own, from its
log's creation to the log's last write: signoff writes every deck of a bench before the runs wait for a core, so a
deck's time would count the wait. Folders: build/ci/NAME in the worktree of branch wt-ci, the "before" runs under a
copy of commit e8f022e (build/base/build/ci/NAME). Figures per mismatch sample, samples 1 and 2.

| lever | runs (corner, NAME) | before | after | kept |
|---|---|---|---|---|
| chop: trap at reltol 1e-3 (gear at 1e-3 before), the start-up's breakpoints | tt (chop_tt_gear, chop_tt_trap) | 208, 210 s; offset 10.393, 8.300 uV; ripple 4.180, 3.109 uV; PSRR 109.98, 103.68 dB | 165, 163 s; 10.345, 8.309; 4.410, 3.427; 109.81, 103.23 | yes |
| | ss (chop_ss_gear, chop_ss_trap) | 271, 241 s; 11.152, 8.872; 16.858, 5.388; 101.82, 105.59 | 207, 202 s; 11.132, 8.892; 17.460, 5.972; 101.62, 105.16 | |
| | ff (chop_ff_gear, chop_ff_trap) | 221, 240 s; 9.683, 7.915; 8.096, 3.138; 107.98, 103.84 | 195, 165 s; 9.599, 7.889; 7.621, 2.146; 109.10, 104.81 | |
| chop: chgtol 1e-13 with trap (1e-14 before) | tt, side by side with ngspice's counts (chop_tt_trap_prof, chop_tt_trap_chgtol_prof) | 188, 171 s; 80293, 82378 iterations; 23492, 23607 points accepted, 2877, 2856 rejected | 127, 135 s; 62138, 63606; 19265, 19379, 1310, 1315 rejected; 10.391, 8.250; 4.599, 3.959; 110.71, 103.07 | yes |
| | ss, ff (chop_ss_trap_chgtol, chop_ff_trap_chgtol; against the trap runs above, not side by side) | 207, 202 s; 195, 165 s | 147, 149 s: 11.125, 8.883; 17.924, 6.409; 101.17, 105.14. 136, 131 s: 9.627, 7.927; 7.567, 2.907; 109.03, 105.05 | |
| chop: 1 us maximum step (0.5 us), with trap | tt (chop_tt_trap_1u) | 165, 163 s; 23491, 23606 points | 180, 170 s; 21448, 21513 points; 10.350, 8.321; 4.172, 2.868; 110.64, 103.46 | no: 9 % fewer points, not faster |
| chop: abstol 1e-11, vntol 1e-5 (with trap, 300 us of the deck, tt sample 1; build/ci/prof) | one run each | 24.2 s; 9328 iterations; 2714 points | abstol 23.8 s, 9162, 2713; vntol 24.2 s, 9127, 2714 | no: no change |
| settle: gear at reltol 1e-3 (1e-4 before) | tt (settle_tt_r1e-4, settle_tt_r1e-3) | 410 s; rrl_settle_periods 17, rrl_s 107.31, rrl_gp_share 1.425, k_s 0.121 | 233 s; 17, 108.07, 1.418, 0.131 | yes |
| settle: reltol 3e-4 | tt (settle_tt_r3e-4) | 410 s | 325 s; 17, 107.37, 1.422, 0.130 | no: 1e-3 holds |
| gain: trap at reltol 1e-3 (gear before; d_cosim clocks) | tt (gain_tt_gear, gain_tt_trap) | 414 s; gain_db 39.8625, power_uw 10.7112 | 374 s; 39.8564, 10.7125 | yes |
| model: the transistors' gain run on trap (model/run.py) | tt (model_tt_nominal, model_tt_trap; not side by side) | 245 s; gain_err_db 0.0002, thd_db 107.82 | 204 s; 0.0082, 107.82 | yes |
| CH3 fault aimed at pm_amp2_tt (gain_tt before) | pm at tt on a patched copy (pm_tt_ch3fault, pm_tt_nominal) | a gain run at tt, 7 to 11 min | pm_amp2_deg -91.49 with the fault, 88.31 without; 30 to 60 s | yes |
| C_S fault aimed at the new row model_gain_tt (model_gain, three corners, before) | model at tt on a patched copy (model_tt_csfault, model_tt_nominal) | three model runs of about 4 min | gain_err_db 0.5631 with the fault, 0.0002 without; one run | yes |
| RRL fault: a cheaper row? | pm at tt on a patched copy (pm_tt_rrlfault) | settle at tt | pm_amp2_deg 88.34, as without (the frozen bench has no RRL clocks) | stays on rrl_suppression_tt |

The figures move by small parts of their margins. Against the CI run's worst samples (offset 23.3 uV against 30,
ripple 19.8 uV against 50, PSRR 99.5 dB against 70), trap with chgtol moved a sample's offset by at most 0.06 uV,
its ripple by at most 1.1 uV (up: ss sample 1 16.86 to 17.92, 3.5 % of the margin) and its PSRR by at most 1.2 dB.
Settle's rows held to within 1 % (17 periods against 60, S 108 against 10, GP share 1.42 against 0.8); at ss and ff
the settle deck at 1e-3 gives 16 and 16 periods (252 and 227 s; settle_ss_r1e-3, settle_ff_r1e-3), as the CI run
at 1e-4 did, with S 92.9 and 100.4 and GP share 1.59 and 1.49. The gain deck on trap converged at ss and ff with
gain_db 39.734 and 39.901 (gain_ss_trap, gain_ff_trap; 39.74 and 39.91 in the CI run on gear), 398 and 412 s.
chgtol is the charge floor of ngspice's truncation-error test: at 1e-13 C it no longer holds the step for charge
errors under about 0.1 pC, that of C_F (101 fF) at 1 V. The chop figures show no harm; it is set on the chop deck
alone, where it was measured, and not on gain, whose figure is C_S/C_F itself.

**The start-up.** Trap at 1e-3 and gear at 2e-3 had stopped mismatch samples on "timestep too small" at ibias in the
first microseconds (known-traps.md); on this core trap stopped 7 of the 30 start-ups that CI runs (10 samples at
three corners, the deck cut to 120 us; build/ci/x2), gear at 2e-3 one. Breakpoints in the supply's own waveform
(benches/common/supply.inc: the ramp in 20 segments, the settled supply repeated every 50 ns up to 10 us) restart
the integration at first order with short steps through the ramp and the bias start-up, where the nodes of bias's
twelve-unit trim string swing one after the other. Every 0.25 us, as first landed, none of those 30 stopped, with
trap or with gear at 2e-3, at a cost like gear's (237 against 242 s summed); on the core with its MIM plates 0.6 um
apart 2 of 344 start-ups stopped (a CI run's 44 chopped decks and 300 more chop seeds), every 50 ns none, at about
3 s more a start-up. The waveform is the one before (doc/failures/startup-timestep-trap.md).

**Where a chop run's time goes** (ngspice's rusage, tt sample 1 on trap, chop_tt_trap_prof): 187 s of analysis,
of it 153 s (82 %) loading the devices and 4.7 s (2.5 %) solving the matrix, for 23492 accepted and 2877 rejected
time points and 3.0 Newton iterations a point; most points sit within a few hundred nanoseconds after a clock
edge (each of the 17 PWL breakpoints a period restarts the step at a tenth of its spacing). The print step and the
save list are not where the time goes: the deck saves two vectors. Loading is the devices' models: about 300 MOS
(the extracted core 110, rrl_ota 93, amp2 32, the two sc_cmfb 32, bias 22, the clock inverters 8) and about 60
r3_cmc rhigh. rrl_ota's 93 MOS are about 31 % of the MOS: an rrl_ota of about 40 devices would take about 15 % off
every chopped run (an estimate, by count; ip/ is another helper's).

**Estimate of a whole CI run.** The CI run's 16614 s, with the measured ratios: chop 9304 s x 0.58 (trap 0.79, then
chgtol 0.73), settle (its three runs and the RRL fault's rerun, 2437 s) x 0.57, gain (1329 s) x 0.90, the model's
three runs (about 1163 s) x 0.83, the C_S fault's three model runs (1163 s) by one at tt (about 320 s), the CH3
fault's gain rerun (about 443 s) by a pm run (about 45 s), the rest (about 775 s) as it was: about 10100 s, 2.8
CPU-hours. This step's new benches add about 0.4 CPU-hours on the old settings; their chopped runs on the chop
deck's settings would take about 0.25, so the whole comes to about 3.05 CPU-hours, at the 3.0 target within what
the estimate can tell; a whole `signoff run` is the check. The CI figure also counts waits: `.ci/run` times each run
from its deck, which signoff writes before the run waits for a core (in the `-j 1` runs here the second sample's
deck time held 163 to 242 s of waiting); timing from the log's creation would count the runs alone.

### The clean-clone CI run of step 4

`.ci/run` on a clean clone at commit ff178bd (exit 0, SIGNOFF OPEN for signoff/kedra.toml, SIGNOFF PASS for
signoff/kedra_core.toml, six faults caught): 1386 s of wall time on this 8-core machine, 62 simulations and command
benches summing 9271 s, 2.58 CPU-hours, with every bench of step 4 in (electrode at three corners, zin_low, boost).
Each run is timed from its command line (run.log.cmd, command.log.cmd) to its log's last write: the deck is written
when signoff queues the run, and a fault's own run.log wraps the simulations under it, so neither is counted (the
first CI run of this step timed from the decks and counted both). Per bench: chop 5061 s (30 runs, 169 s each on
average with eight at a time), gain 802, model 755, electrode 687, settle 664, noise 245, zin_low 210, pm 204, flow
142, boost 69, logic 16, core_ratio 3; the faults' reruns: C_S fault (model at tt) 147, RRL fault (settle at tt)
144, amp2 fault (pm) 76, CH3 fault (pm) 29, logic fault 16. Two more levers went in before this run, each first measured on one
run at tt on step 4's core against the previous CI run (not side by side): settle on trap with chgtol 1e-13 (151 s
against 416 s; 18 periods, S 110.73 against 110.65), then 17 and 15 periods at ss and ff as before; and chgtol 1e-13
on gain and the model's transistor run (gain_db 39.8920 against 39.8924, 250 s against 395 s). A second
clean-clone CI run at 56dd20f gave the same figures in every row and 9580 s, 2.66 CPU-hours (1432 s of wall time). About 78 minutes a core on a 2-core machine, inside CI's 120.

### Step 5's CI runs and time

- **First run, 821b371.** `.ci/run` on a clean clone exited 2. The model bench's frozen op failed at ff, because
  VCM's divider (16 Mohm a half since step 5's bias) started from 0 V. Its THD runs took 7.5 minutes a corner,
  because Icarus re-ran the timing logic's cycle-decode function at every cycle. It summed 3.02 CPU-hours. Both are
  mended: doc/failures/frozen-op-vcm-divider.md and icarus-logic-function-speed.md.
- **Second run, 9c03408.** Exit 0, SIGNOFF OPEN and PASS, six faults caught, 1811 s of wall time, 65 runs summing
  11528 s, 3.20 CPU-hours. Per bench: chop 6063 s (30 runs, 202 s each on average), model 1161, gain 1058,
  electrode 959, settle 777, zin_low 297, model fault 288, noise 205, flow 185, settle fault 170, boost 105, pm 105,
  pm faults 70, logic 34, logic fault 32, pd 18, core_ratio 4. power_mc takes its values from the ten chop runs at
  tt: the run holds 30 chop runs, not 40.
- **A 1 us maximum step** on chop, gain, settle and electrode. Each was run at tt beside the 0.5 us deck at 17:14, and
  each deck's comment has the figures. It saved 3 to 9 % of CPU, with the figures within their last digits.
  - Step 4 had found it "not faster" on chop (the table above). Here chop took 228 s against 250 s for two samples.
- **Not faster.** trtol 10 and a 2 us maximum step on chop: 402 s each against 405 s for two samples at tt, side by
  side (20:21).
- **The machine's speed moved during the session.** Step 4's circuit, two chop samples at tt beside one other such
  run, took 250 s of CPU at 17:16 (f82a92f) and 347 s at 20:29 (587d228: the same circuit but one inverter). Step 5's
  chop deck took 356 s beside it. So most of the rise from step 4's 2.58 CPU-hours is the machine, and 3 % is step
  5's bias devices (about 40; B's m=4 rows would save 14 but lost the frozen op at ff before VCM's nodeset).
- **Third run, cd9ef42.** Documents and the pending list only since 9c03408. Exit 0, the same figures in every row,
  the same verdicts, six faults caught. 1608 s of wall time, 10407 s summed, 2.89 CPU-hours: within 3.0. Per bench:
  chop 5751, gain 1062, model 1016, electrode 708, settle 601, model fault 249, noise 220, zin_low 215, flow 150,
  settle fault 132, pm 89, boost 79, pm faults 55, logic 30, logic fault 28, pd 16, core_ratio 4.

### Issue 18's CI runs

- **First run, be2245c.** Exit 2: the pd bench at ss_1v08_0c stopped 1.2 us after PD rose ("timestep too small" at
  ibias) with rrl_ota's XRLG in; every other row gave its figure. 1449 s of wall time, 65 runs summing 9159 s,
  2.54 CPU-hours. The pd deck now runs gear (doc/failures/rrl-g-loop-reset-latch.md).
- **Second run, 04970bb.** Exit 0, SIGNOFF OPEN and PASS, six faults caught, 1430 s of wall time, 65 runs summing
  8790 s, 2.44 CPU-hours; the figures of every row but idd_pd_na are those of the first run. Per bench: chop 4570 s
  (30 runs, 152 s each on average), model 870, gain 757, electrode 717, settle 615, zin_low 247, model fault 212,
  flow 205, settle fault 141, pm 139, noise 120, pm faults 76, boost 53, logic fault 27, logic 24, pd 14,
  core_ratio 4. The chop and settle decks hold the reset for four periods before their 100; those periods have no
  clock edge and the decks write no record of them.

## Noise split

Referred to the input at O1 over 38 to 42 kHz, nV/rtHz, from `signoff sim signoff/kedra.toml noise --corner C
--schematic` (the core schematic, where device names survive; this step's netlists). The tails are common mode
and give nothing to the differential output. amp2 is listed twice: as the frozen bench sees it at f_CH (not in the
figure) and at baseband through A1 (in the figure). The last two lines are the noise row's figure on the
schematic core and on the extracted core (`signoff sim ... noise`, the same build).

| source | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|
| stage-1 PMOS pair | 14.84 | 13.64 | 17.50 |
| stage-1 NMOS pair | 10.55 | 9.81 | 11.97 |
| R_eff on GP (446 Mohm, two) | 4.25 | 3.69 | 5.04 |
| R_eff on GN (446 Mohm, two) | 3.39 | 2.94 | 4.02 |
| CH1 | 4.73 | 11.46 | 3.22 |
| front end, fe_nv (all but amp2) | 19.58 | 20.88 | 22.43 |
| amp2 at f_CH, frozen (not counted) | 2.19 | 2.18 | 2.30 |
| amp2 at baseband through A1, amp2_bb_nv | 3.12 | 3.23 | 3.10 |
| vn_nv, schematic core | 19.83 | 21.13 | 22.65 |
| vn_nv, extracted core | 21.09 | 23.12 | 24.00 |
| vn_10hz_nv, schematic core | 20.92 | 22.39 | 23.63 |

This split was made with R_eff at 446 Mohm at every corner. With R_eff by corner (above), the extracted core gives
vn_nv 21.04, 23.03 and 24.13 and vn_10hz_nv 22.23, 24.34 and 25.19 nV/rtHz (signoff sim noise).

The schematic target of 22.5 (DR17) is met at tt and ss and missed by 0.15 at ff, where the PMOS pair's channel
noise (the kit's PMOS noise factor of 1.27) and R_eff at 446 Mohm (under DR17's 600, for the settle row) sit; the
limit of 25 holds on the extracted core at every corner. At ss CH1's on-resistance at 0 C (4.5 kohm) is the
second source.

## The corners' crossings (outside CI)

The specification's ranges allow crossings of the three corners; each was run once with the amplifier's short
benches (pm, noise) and its gain bench, through a scratch configuration that includes signoff/kedra.toml and adds
these corners (build/crossings.toml, not committed: `signoff sim build/crossings.toml BENCH --corner C`), core
extracted. The block benches (benches/blocks/) run at the three corners only.

| crossing | gain_db | power_uw | noise vn_nv | vn_10hz_nv | pm_amp2_deg | pm_cmfb_deg | fc_main_hz |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 0 C, typical passives | 39.81 | 9.41 | 23.42 | 24.62 | 89.7 | 90.4 | 11863 |
| ss, 1.08 V, 0 C, bcs passives | 39.87 | 9.39 | 23.85 | 24.99 | 85.0 | 87.9 | 13555 |
| ff, 1.08 V, 70 C, bcs passives | 39.89 | 9.32 | op failed | op failed | op failed | op failed | - |
| ff, 1.32 V, 70 C, wcs passives | 39.83 | 11.90 | op failed | op failed | op failed | op failed | - |

Every chopped gain run meets the gain row. At the two ff crossings the frozen benches' op falls back to a transient
one (their nodesets follow the three corners' op values along vdd, and these crossings leave those lines), so their
noise and margins are not measured: signoff/pending, kedra_frozen_op_crossings. Power at ff with wcs passives is
11.9 uW; the power row is set at the typical corner only.

## The electrode-offset servo (step 5, part A): a first cut, not in the product

**Status.** The servo below was built and wired into `kedra`, settle.sp and the frozen benches on a branch (its last
commit 613cf69, kept in main's history by the merge that brought `ip/dsl.spice` in); its benches `edo` and `hpf`,
their measurement scripts and the planted fault `dsl_chopper_phases_swapped` are there too. With it in, two locked
rows fail at tt: noise (86.3 nV/rtHz against 25) and PSRR (60 against 70 dB). The locked rows run in the product's
mode with every loop on, so the product does not take the servo yet: main's `kedra` keeps C_D's plates on VCM, dsl is
not a signoff cell, and edo_gain, hpf_corner_hz and the servo's fault are in signoff/pending as not built. The figures
in this section come from that branch's runs (`signoff sim`, its build/ folders), not from CI. The way on is in
"What a servo that fits needs" at the end of this section.

`ip/dsl.spice` (cell `dsl`), instantiated on that branch in `kedra` (and in benches/settle.sp and
benches/common/frozen.inc), drives C_D's far plates DP/DN. What it must do (DR23): a differential electrode offset V_e reaches GN as a square wave in step
with CH1 (CH1 is ahead of C_S), so C_D x (DP-DN) must cancel C_S x V_e at every chopping edge: DP-DN = -(C_S/C_D) V_e,
0.625 V differential for 50 mV, chopped in step with CH1. The loop gain is (C_D/C_F) w_u/s = 8 w_u/s, so the corner
is 8 times the integrator's unity frequency.

**Topology.** Two single-ended Miller integrators (an OTA each: NMOS pair at 15 nA, PMOS mirror, a push-pull output of
a PMOS common source and an NMOS sink driven by a copy of the input device's current, 75 nA at balance and up to
150; C_c 15 pF; C_I 40 pF from H to N; reference VR), C_H 30 pF between H_P and H_N, and a TG chopper from H onto
DP/DN. The integrators' inputs are fed by (normal mode) two chopped, duty-cycled 5-transistor transconductors (2.2 nA
tail, output split 1:31, the one-unit segment steered into N during RRLP's 24.4 ns pulses, D = 1.95e-3, the 31 others
always into VCM) and (FS) two 10 Mohm rhigh from OUTP/OUTN to N, with the OTAs' tail four times larger. VR is VCM
through a switched-capacitor low-pass (50 fF at f_CH into 5 pF), tied to VCM during FS. Why each choice, with the
runs that decided it: the netlist's header and doc/failures/servo-*.md.
- A gm-C (C_I driving DP/DN) cannot work: every edge moves C_D V_D of charge from one H to the other (the charge the
  electrode's offset draws through CH1: 52 nA at 50 mV), a 12 Mohm switched-capacitor load that empties C_I in
  0.5 ms; the Miller integrator's OTA carries it.
- The normal element is about 2 pS (250 Gohm): a switched rhigh pumps its body's charge (about 1 Gohm, as the RRL's),
  a switched capacitor at f_CH would be 0.1 fF; a duty-cycled, segmented transconductor gives it, chopped so that its
  offset does not enter the differential integral.
- FS through resistors: linear over the output's whole range (the start from a rail is not slew-limited).

**Figures (servo in; `signoff sim signoff/kedra.toml BENCH --corner C --out build/NAME`, core extracted, other blocks
schematic).**

| bench, figure | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|
| edo, gain_db (+50 mV, 2 kHz 1 mV tone) | 40.034 (edo_tt8) | 39.878 (edo_ss2) | 39.93 (edo_ff1, first transconductor) |
| edo, out_dc_mv / out_pk_mv | -39.5 / 152.9 | -18.2 / 130.8 | 12.2 / 125.8 |
| hpf, hpf_corner_hz | 0.160 (hpf_tt8) | 0.0276 (hpf_ss5) | not measured: sign wrong (hpf_ff6) |
| hpf, fs_corner_hz | 2567 | 1465 | 1022 (hpf_ff5, the PMOS-pair cell) |
| hpf, g_eff (pS), R_SD (Gohm) | 2.43, 206 | 0.47, 1064 | - |
| boost, boost_loop_open | 0.9353 (boost_tt1) | - | - |
| pm, pm_amp2_deg / pm_cmfb_deg | 85.21 / 85.80 (pm_tt3) | - | - |
| gain (timing logic, FS held low), gain_db / power_uw | 39.773 / 10.944 (gain_tt1) | - | - |
| chop, 2 samples: offset_uv / ripple_uv / psrr_db | 7.4 to 24.5 / 14.4 to 24.7 / **59.98 to 60.37** (chop_tt2) | - | - |
| settle, rrl_settle_periods / rrl_s / rrl_gp_share | 17 / 113.2 / 1.59 (settle_tt1) | - | - |
| noise, vn_nv / vn_10hz_nv | 86.3 / 553 (noise_tt2) | - | - |
| noise, dsl_bb_nv / dsl_10hz_nv (the servo's share) | 83.6 / 552.5 | - | - |

Run times at tt: edo 3.4 to 3.7 minutes (one chopped run, as electrode), hpf 2.1 to 2.5 minutes (four switched runs of
the element, 20 and 4 periods, and one frozen AC run), pm 0.75 to 1.2 minutes, noise 0.9 minutes, settle 3.6 minutes
(151 s before the servo), gain 7.1 minutes, chop 3.6 minutes a sample (two in parallel).

**PSRR fails with the servo in.** chop at tt, two mismatch samples: psrr_db 59.98 and 60.37 (97.4 worst of ten before
the servo), the 20 mV supply tone 1.9 to 2.0 mV at the output: 0.25 mV on H_P-H_N, 8 times. Offset and ripple hold.
Cause, from a scratch copy of sample 1 with the servo's nodes saved (build/scr_d): both H carry 8.5 mV of the 20 mV
supply tone in common mode (N 8.4 mV, while VR carries 0.44), and H_P-H_N 0.25 mV, 3 % of it, the OTAs' mismatch.
The OTAs' Miller capacitor C_c runs from X, the mirror's output node, which is referred to VDD (PMOS loads) and
follows the supply, to H, which has no common-mode capacitance to ground (C_H is differential, C_I goes to N): H's
common mode follows X through C_c. Levers: an OTA whose high-impedance node is referred to VSS (PMOS input pair,
NMOS mirror, NMOS common source), or one fully differential integrator with a common-mode loop on H. The gain bench above ran with FS held low (logic_clocks.inc until the
logic drives FS), so VR there starts from 0 V and rises through its 2.5 ms low-pass: gain 0.12 dB under step 4's. The edo row at three
corners adds about 11 minutes of CPU to CI, hpf about 7, the fault's one hpf run at tt about 2.

**Noise: the servo fails the noise row.** H is the servo's state and is chopped onto GN in step with CH1, so H's
baseband noise lands in band times C_D/C_S = 0.08, unshaped; H is the OTAs' output, so its noise is their input
noise. The noise bench counts the servo's devices at baseband (0.1 to 2 kHz and 9 to 11 Hz, referred through the
input's own gain over those bands) and takes them out of fe: at tt the OTAs' mirror loads and input pairs give 84
nV/rtHz over 0.1 to 2 kHz (flicker about 75, channel and gate current about 35) and 550 at 10 Hz. The driver cannot be
passive (the edges' charge) and its white noise needs about 6 uS of gm per input device to add 6 nV (the room at ff):
about 0.5 uA in the OTAs' input pairs against the budget's 0.15 uW. Chopping the OTAs would take their flicker out of
band (about 35 nV left at this current). doc/failures/servo-driver-noise.md; this is the lead's choice between power
and in-band noise, not made here.

**What is not done.** The transconductor's sign at ff_1v32_70c: at 70 C and ff its pair's V_GS at 1.1 nA is about
0.07 V, so the pair's source sits within 0.1 V of VCM and the one-unit segment (its drain at N, near VCM) is in
triode: the switched run reads a conductance of the wrong sign (-2.9 pS; a normal-mode servo that would drift to a
rail over seconds, not seen in a 2.5 ms bench). A PMOS pair fixes the headroom but its NMOS mirror at 1.1 nA leaks
81 nA at ff (VCM pulled to 0.18 V in the frozen op). The integrators' common mode has no loop (gate and switch
leakage move both H together, mV a second at tt). FS's end with the tone on leaves a decaying component on H for about
20 periods (gain 40.03 to 40.08 at tt against 39.89 with no offset).

**What a servo that fits needs.** Both failures come from H, the integrators' outputs, being chopped onto GN: whatever
H carries in band reaches the input times C_D/C_S = 0.08 with no f_hp/f shaping (DR31 assumed the shaping for every
servo device; it holds for the input element only). The room at ff is about 5 nV/rtHz (noise 24.47 there with step 5's
bias, build/p_noise_ff_h on the power branch), so H may carry about 60 nV/rtHz over 0.1 to 2 kHz and under 0.3 mV of
the 20 mV supply tone differentially. An OTA meets the white part only with about 6 uS of gm a device (about 0.5 uA in
its pairs, 0.6 uW, where step 5's nominal power is 10.24 of the 10.3 uW target) and its flicker only chopped. The
levers left for the next step: a driver whose noise does not reach H in band (H from a capacitor DAC switched between
rails, as the digitally assisted servos of the literature do, which needs C_D split into binary plates: a redraw of
the core), or a smaller C_D/C_S with a wider swing on H (the supply leaves none: 0.63 V differential at 50 mV now).

