## kedra

ip/kedra.spice assembles the whole amplifier from the five leaf cells: kedra_core, rrl_ota, amp2, sc_cmfb and bias.

It is not a signoff cell: signoff takes the five leaf cells, and the benches' decks include this file. It holds two
subcircuits:

- **kedra_open**: the core, the RRL OTA, amp2 and bias, with every net that a CMFB cell or an op-based bench needs
  brought out (FB, O1, GN, GP, the RRL outputs, both CMC nets, VCM, NB, VBP, VGN). The op-based benches (noise, pm)
  close it with the real sc_cmfb cells frozen in phase 1, R_eff resistors and CM keepers. A 0 V source (VA2) between
  the core's A2P and amp2's INP is the noise bench's reference for amp2's own input noise (benches/noise.sp).
- **kedra**: kedra_open with the two sc_cmfb loops (CMFB1 holds the stage-1 output O1 at VCM through the NMOS tail,
  CMFB2 holds amp2's output at VCM through amp2's NMOS sinks), FB tied to OUT and GN, GP internal. Its ports, the
  product's, are VDD VSS INP INN OUTP OUTN IBIAS PH1 PH2 RRLP PRE (section 2 describes them).

The ports of kedra_open:

| Port | Direction | Description |
|---|---|---|
| VDD | supply | supply, 1.08 to 1.32 V |
| VSS | supply | ground |
| INP | input | differential input, common mode vdd/2 from the source |
| INN | input | differential input, the other side |
| FBP | input | feedback into C_F through CH3; kedra ties it to OUTP |
| FBN | input | feedback, the other side; kedra ties it to OUTN |
| OUTP | output | amp2's output, OUTP-OUTN = +A2 (A2P-A2N) |
| OUTN | output | amp2's output, the other side |
| IBIAS | input | bias current, 200 nA into the pin |
| PH1 | input | chopping clock, phase 1 |
| PH2 | input | chopping clock, phase 2 |
| RRLP | input | RRL pulses |
| PRE | input | precharge |
| O1P | output | stage-1 output (before CH2), side P: sensed by the RRL OTA and by CMFB1 |
| O1N | output | stage-1 output, side N |
| GNP | inout | the NMOS gate of side P (GN), for the op-based benches |
| GNN | inout | the NMOS gate of side N |
| GPP | inout | the PMOS gate of side P (GP) |
| GPN | inout | the PMOS gate of side N |
| RRP | output | RRL OTA output centred on VGN (corrects GN), side P |
| RRN | output | the same, side N |
| RPP | output | RRL OTA output centred on VBP (corrects GP), side P |
| RPN | output | the same, side N |
| CMC1 | input | the core's NMOS tail gate, from CMFB1 |
| CMC2 | input | amp2's common-mode control, from CMFB2 |
| VCM | output | vdd/2 from bias, the reference of both CMFB loops |
| NB | output | NMOS mirror gate from bias (the nominal level of CMC1 and CMC2) |
| VBP | output | stage-1 PMOS gate bias from bias |
| VGN | output | stage-1 NMOS gate bias from bias |
| PD | input | power-down (step 5), to bias and amp2: every current off, GN and the outputs parked at VSS, GP at VDD (GN and GP through the core's PRE switches, which the logic holds closed during PD) |

## kedra_core

kedra_core is the input core of kedra, the part that is drawn (layout/kedra_core.py).

It holds CH1, C_S, C_F, CH3, the push-pull NMOS/PMOS pair with a PMOS tail above and an NMOS tail below, C_INT, the
four switched rhigh resistors (switched at both ends; GN from the RRL OTA's VGN-centred pair RRP/RRN, GP from its
VBP-centred pair RPP/RPN), the PRE precharge switches, CH2 and the clock inverters. It follows the push-pull LNIA with
capacitor-reuse RRL of Hu, Lin, Gupta, "A 197.1-uW Wireless Sensor SoC With an Energy-Efficient Analog Front-End and a
Harmonic Injection-Locked OOK TX", IEEE TCSI 2021, section III-B (Fig. 4a); the changes are in doc/design-note.md.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | supply |
| VSS | supply | ground |
| INP | input | differential input, common mode vdd/2 from the source |
| INN | input | differential input, the other side |
| FBP | input | feedback from the amplifier output (kedra ties FBP = OUTP) |
| FBN | input | feedback from the amplifier output (kedra ties FBN = OUTN) |
| O1P | output | first-stage output (before CH2): to the RRL OTA and CMFB1 |
| O1N | output | first-stage output, the other side |
| A2P | output | CH2 output: to amp2's INP |
| A2N | output | CH2 output: to amp2's INN |
| RRP | input | RRL OTA output centred on VGN (corrects GNP) |
| RRN | input | RRL OTA output centred on VGN (corrects GNN) |
| RPP | input | RRL OTA output centred on VBP (corrects GPP) |
| RPN | input | RRL OTA output centred on VBP (corrects GPN) |
| VBP | input | gate bias from the bias block: the precharge target of GP |
| VGN | input | gate bias from the bias block: the precharge target of GN |
| PBT | input | PMOS tail gate from the bias block: the tail sets the stage-1 current |
| CMC1 | input | NMOS tail gate, driven by CMFB1 (nominal level NB: the tail is 72 NMOS units) |
| PH1 | input | chopping clock, f_CH = 40 kHz, non-overlapping with PH2, high in the first half period |
| PH2 | input | chopping clock, the second half period |
| RRLP | input | RRL pulses: the 20.48 MHz clock's high phase (24.4 ns) at T/4 and 3T/4 of every period |
| PRE | input | precharge, high for the first four periods after release |
| GNP | inout | the pair's NMOS gate, side P; for the op-based benches only (kedra leaves it internal) |
| GNN | inout | the pair's NMOS gate, side N; for the op-based benches only |
| GPP | inout | the pair's PMOS gate, side P; for the op-based benches only |
| GPN | inout | the pair's PMOS gate, side N; for the op-based benches only |

**Signs.** In PH1 the path is INP -> C_S -> GNP -> O1P (inverted) -> A2N -> amp2 -> OUTN -> FBN -> C_F -> GNP: negative
feedback, and OUTP-OUTN = +(C_S/C_F)(INP-INN). PH2 crosses CH1, CH2 and CH3 together.

The reasons for each section's sizes (the choppers' on-resistance, C_S and C_F, the pair's densities, the tails,
C_INT, the switched resistors and the precharge switches) are in the netlist, beside the devices.

## rrl_ota

rrl_ota is kedra's ripple-reduction-loop amplifier: chopped, single stage, with two output pairs (step-2 revision).

| Port | Direction | Description |
|---|---|---|
| VDD | supply | supply; 0.240 / 0.237 / 0.249 uA at tt / ss / ff, inverters in (rrl_ota_offset.sp) |
| VSS | supply | ground |
| INP | input | input, the stage-1 output O1 (CM 0.5 to 0.7 V); gates only, no DC current |
| INN | input | input, the other side |
| OUTP | output | output pair centred on VGN: OUTP-OUTN = +A_RRL*(INP-INN) |
| OUTN | output | the other side of the VGN-centred pair |
| VGN | input | reference for OUTP/OUTN (0.2 to 0.6 V); drives gates only, no DC current |
| OPP | output | output pair centred on VBP (0.45 V at ss to 0.95 V at ff): OPP-OPN = +A_RRL*(INP-INN) |
| OPN | output | the other side of the VBP-centred pair |
| VBP | input | reference for OPP/OPN; drives gates only, no DC current |
| PH1 | input | non-overlapping chopper clock (40 kHz), 0/vdd; in PH1 the choppers are straight |
| PH2 | input | the other phase; in PH2 the input and both output choppers are crossed |
| NB | input | NMOS mirror gate (unit w=0.5u l=8u = 100 nA): one unit is the 100 nA tail |
| PB | input | PMOS mirror gate (unit w=1.5u l=8u = 100 nA): the fixed sources and the two CM-loop feeds |

**How it works.** Between the input chopper and the two output choppers sits an NMOS pair (100 nA tail) with PMOS
diode loads. The gain is a ratio of like devices in weak inversion:

- OP pair: each side's 50 nA splits into a fixed 20 nA (five PB units in series, 1/5 of a unit) and ~30 nA in the
  diode load XLB, so A = (gm/ID)_in/(gm/ID)_load * 50/30 (DC 1.36 tt, 1.33 ff, 1.39 ss).
- OUT pair: a 1/4 copy of each B load (XGC) feeds an NMOS diode (XQX) mirrored x3 (XKX) into PMOS diode loads XLG on
  SRCG. In weak inversion the copy and mirror ratios cancel (A_G = A_B), except for the ~2 nA fixed source XTX in each
  G load, which lifts A_G by ~10 % (it makes up for XQX's low V_DS at ff).
- Common mode: sensed after the output choppers by large PMOS devices whose gates are the outputs (so the small
  internal nodes xb/yb/xg/yg keep the chopper swap fast, and the big sense devices set the CM accuracy), compared with
  a replica whose gate is VBP (VGN) on the same source, through an NMOS mirror. A PB-fed node (SRCP, SRCG) with an
  NMOS shunt closes each loop. The B mirror is a 4T cascode (VBP leaves room); the G mirror is a plain stack of six
  l=36u units, its output DRG 0.12 V above its diode EG (SRCG is 0.47 V at ff). The shunt gates are kept small: their
  gate tunnelling at 70 C was a 1.5 mV CM error at 72 um^2. In the op of benches/blocks/rrl_ota_start.sp (the bias
  block's VGN and VBP) the G feed carries 90 / 97 / 102 nA at ss / tt / ff, of which the shunt takes 47 / 52 / 53 nA
  and each G load 21 / 21 / 23; the B feed 116 / 122 / 126 nA, its shunt 40 / 42 / 42.
- Start: the G loop has a second stable state without XRLG, SRCG collapsed near VSS with the sense pair and the
  replica both off and DRG stranded high on its capacitor, holding the shunt on; outputs far above VGN at the
  release of a held reset led into it. XRLG, a PMOS from DRG to VSS with its gate on SRCG, conducts only when DRG
  stands a threshold above SRCG, which only that state gives (in operation DRG sits 0.23 to 0.53 V under SRCG).
- Choppers: transmission gates, so the cell's own offset alternates between the T/4 and 3T/4 samples and cancels in
  their average.
- Outputs: 2.0 pF differential MIM + 0.15 pF to VSS a side + ~0.3 pF of sense gate; a 35 fF RRL pulse takes < 1 % of
  the differential output.

The sizes are from build/tables (make tables) and the ops of the corners; "density" in the netlist's comments is drain
current per W/L square. m= copies share a mismatch draw: harmless inside the choppers; the CM-sense and mirror devices
that set the output CM are separate instances or series stacks.

**Measured** with benches/blocks/rrl_ota_offset.sp (40 kHz, choppers running, pulse-pair average at T/4 and 3T/4), at
tt_1v20_27c / ss_1v08_0c / ff_1v32_70c with VGN 0.40 / 0.51 / 0.27 V and VBP 0.75 / 0.53 / 0.87 V:

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| A_RRL, OUT pair | 1.45 | 1.44 | 1.29 | |
| A_RRL, OP pair | 1.36 | 1.38 | 1.33 | |
| Supply current (inverters in) | 0.240 | 0.237 | 0.249 | uA |
| Output CM error at zero input, OUT | 0.22 | 0.08 | 0.12 | mV |
| Output CM error at zero input, OP | 0.12 | 0.12 | 0.41 | mV |
| Pulse-pair residue of a 5 mV internal offset, input-referred, OUT | 0.5 | 0.6 | 2.1 | uV |
| Pulse-pair residue of a 5 mV internal offset, input-referred, OP | 1.5 | 4.1 | 1.2 | uV |
| 35 fF pulse share | 0.73 | 0.68 | 0.80 | % |
| DC input back within 1 % of its value after a chopper swap, OUT | 3.9 | 3.5 | 4.1 | us |
| DC input back within 1 % of its value after a chopper swap, OP | 0.75 | 0 | 1.1 | us |

With 10 mV at the input the output CM error is at most 1.02 mV. An offset step (2*A*5 mV) is not within 1 % by 3T/4
(tau ~4 us).

**Headroom** (V_DS - V_DSsat, PSP vdss, run 2 at T/4): at least 52 mV at tt, 104 mV at ss, and 53 mV at ss with VBP
0.45 V and VGN 0.60 V. Not met at ff: the B-loop mirror's output cascode XDBT sits at -6 mV (-11 mV with VBP 0.95 V),
the 4T bottom XDB1 at -24 mV (its V_DS is held equal to the diode side's), and with VGN 0.20 V the G replicas at
-6 mV; the output CM there is still within 0.5 mV of VBP/VGN.

**Starts** (benches/blocks/rrl_ota_start.sp through `benches/run_outside.sh rrl_ota_start CORNER`, schematic): from
each of nine starts, each an op with some of the loops' nodes forced until 1 us (either loop's latch, its outputs at
either rail, DRG alone at vdd, both latches), the number of periods until each pair's common mode stays within 50 mV of
VGN (OUT) and VBP (OP):

| Start | tt OUT / OP | ss OUT / OP | ff OUT / OP |
|---|---|---|---|
| nothing forced | 1 / 1 | 1 / 1 | 1 / 1 |
| G latch (DRG at vdd, SRCG and OUTP/OUTN at VSS) | 4 / 1 | 8 / 1 | 3 / 1 |
| OUTP/OUTN at vdd, DRG at VSS | 6 / 1 | 7 / 1 | 3 / 1 |
| OUTP/OUTN at VSS | 4 / 1 | 2 / 1 | 3 / 1 |
| DRG at vdd | 3 / 1 | 4 / 1 | 2 / 1 |
| B latch (DRT at vdd, SRCP and OPP/OPN at VSS) | 6 / 4 | 7 / 2 | 3 / 4 |
| OPP/OPN at vdd, DRT at VSS | 7 / 6 | 7 / 2 | 4 / 5 |
| OPP/OPN at VSS | 1 / 4 | 1 / 2 | 1 / 3 |
| both latches | 4 / 4 | 8 / 2 | 3 / 4 |

Without XRLG the G latch, the outputs at vdd and both latches read 41 at ss (still out after the 40 periods), and
the outputs at vdd 20 at tt.

**Mismatch** (benches/blocks/rrl_ota_cm_mc.sp, tt, seeds 1-10): output CM worst 1.32 mV (OUT) and 0.35 mV (OP);
pulse-pair residue of the cell's own offset worst 10.8 uV (OUT) and 3.7 uV (OP), input-referred.

## amp2

amp2 is kedra's second amplifier: a Miller-compensated two-stage fully differential amplifier (step 3, f_CH 40 kHz).

It uses sg13_lv MOS, rhigh and cap_cmim of IHP SG13G2 only. Its benches, run from the project's root at three corners each, are
benches/blocks/amp2_ac.sp, amp2_noise.sp and amp2_offset.sp; the figures below are at tt_1v20_27c / ss_1v08_0c /
ff_1v32_70c with 2.3 pF a side and ideal 100 nA NB/PB, and "step 2" names the previous revision's figures.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | supply 1.08 to 1.32 V; draws 0.69 uA at tt (0.67 ss, 0.71 ff) (amp2_ac.sp, idd_ua; step 2: 0.64); no current flows into NB, PB or CMC |
| VSS | supply | ground |
| INP | input | input, common mode about vdd/2 (0.54 to 0.66 V); non-inverting: OUTP-OUTN = +A2*(INP-INN); 0.87 pF a side at 10 kHz (amp2_ac.sp, cin_ff 870 / 877 / 866 fF; step 2: 0.56 pF): it loads O1 through CH2 |
| INN | input | input, the other side |
| OUTP | output | output, common mode set by an external unity-gain CMFB through CMC; +-0.23 V a side around vdd/2 with every saturated device at least VDSsat + 74 mV (ff, at the loads M3; 127 mV tt, 100 mV ss) (amp2_ac.sp, headroom_min_mv) |
| OUTN | output | output, the other side |
| CMC | input | common-mode control at the NB level: CMC up -> output common mode down (as in step 2); see below |
| NB | input | NMOS unit gate (unit w=0.5u l=8u, 100 nA): tail M0, CM control MC, load-bias feeder MF, sink M7 |
| PB | input | PMOS unit gate (unit w=1.5u l=8u, 100 nA). Step 3 no longer connects it to any device (the loads take their gate from the local, degenerated diode MD, fed from NB); kept in the port list for the callers. No DC current |
| PD | input | power-down (step 5): high opens M10/M11's source (XPGS), pulls XA/XB to VDD (M6 off) and parks OUTP/OUTN at VSS; with NB low and PB high (bias) amp2 then draws leakage only |

**Common-mode control.** CMC rests within 4.3 mV of NB at the three corners (-4.2 / -2.6 / -4.2 mV, amp2_ac.sp), with
a sigma of 4.9 mV over mismatch (amp2_offset.sp, cmc_sigma_mv 4.9 / 4.8 / 4.9). With a unity-gain CMFB the CM loop
gain is 77 dB at DC and crosses once at 7.1 to 7.5 kHz, with a PM of 85 deg or more (amp2_ac.sp). The gate load on
CMC is two NMOS of w=0.5u l=8u in series.

**Measured** (amp2_ac.sp, amp2_noise.sp, amp2_offset.sp):

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| Unity-gain frequency | 30.9 | 31.6 | 31.1 | kHz |
| PM in unity feedback | 89 | 104 | 75 | deg |
| 180 + phase at f_u/2 (near the main loop's crossover) | 90 | 98 | 82 | deg |
| Frequency of -135 deg phase | 0.71 | 0.89 | 0.097 | MHz |
| Gain margin | 33 | 29 | 19 | dB |
| DC gain | 68.6 | 68.1 | 68.9 | dB |
| Input-referred noise, differential, 10 Hz (target <= 330; step 2: 498 / 485 / 528) | 290 | 285 | 312 | nV/rtHz |
| Input-referred noise, differential, 1 kHz (step 2: 163 / 149 / 186) | 125 | 115 | 146 | nV/rtHz |
| Input-referred noise, 1 Hz to 1 kHz | 4.4 | 4.1 | 5.0 | uV rms |
| Offset, sigma (10 seeds, MOS and rhigh mismatch) | 0.31 | 0.31 | 0.32 | mV |
| Offset, worst of the 10 seeds | 0.92 | 0.91 | 0.93 | mV |

The unity-gain frequency is flat over the corners: the weak-inversion gm1 falls with temperature as the MIM corner
does (cap wcs at 0 C, bcs at 70 C). Above 11 Hz the gain is the integrator's, as in step 2.

Noise split at 10 Hz (power, tt / ff): the input pair's flicker 68 / 60 %, the pair's channel noise 9 / 10 %, the load
stacks' flicker 6 / 12 % (step 2: 51 / 53 %), M7's and M6's flicker 4 and 3 %, the pair's gate current 4 %, the
degeneration resistors 4 %. At 1 kHz (tt): the pair's channel noise 50 %, the pair's gate-current noise 22 %, the
degeneration resistors' thermal noise 16 %, the loads' channel noise 6 %.

Offset with MOS mismatch only, as step 2's bench: sigma 0.26 mV, worst 0.72 mV (step 2: 0.37 and 0.93 mV). The
operating point converges (some ops through source stepping after gmin stepping fails, as in step 2).

**Topology** (step 3 = step 2 with degenerated loads on a local bias and a larger input pair):

- Stage 1: NMOS pair M1 in deep weak inversion, 50 nA a side (gm/ID 33, gm1 1.7 uS at tt), on a fixed NMOS tail M0 of
  150 nA (1.5 NB units). PMOS current-source loads M3 of 50 nA a side, each with a source resistor R_S (rhigh, 2.6 MOhm
  at tt, 3.4 ss, 1.8 ff; 134 / 170 / 94 mV): a degenerated source's output noise current falls by 1/(1 + gm3*R_S),
  gm3*R_S about 3.8 tt, 5.5 ss, 2.5 ff, so the loads' flicker, referred to the input by gm3/gm1, went from half of the
  noise power to 6 to 12 %. The loads' gates are PL, a diode MD of the same stack and the same R_S (R_D), fed 50 nA by
  MF (2 NB units in series, as MC): the load current stays 1:1 with a 0.5-NB-unit current over the corners, so
  M0 = 2 x I_M3 + I_MC still holds with CMC at NB. MD, R_D and MF add only common-mode noise (both loads share PL).
  The kit's NMOS has 0.6x the PMOS's flicker voltage per sqrt(area) and 0.7x its gate capacitance in weak inversion
  (4.6 vs 7.9 uV*um at 10 Hz), so the pair is NMOS.
- Common mode: the tail's extra 50 nA is taken back by M11 (PMOS, mirror of M10), whose current MC sets from CMC:
  CMC up -> MC and M11 up -> less pair current -> XA/XB up -> M6 weaker -> output CM down. All that noise is common
  mode. Rest point: M0 = 2 x I_M3 + I_MC, all three now built from NB units.
- Stage 2: PMOS common source M6 (2 PB units' density: VSG6 = VSG of a PB unit, which is the loads' VSD, 0.44 V tt,
  0.36 V ff: room for the R_S drop and the stack's VDSsat), NMOS sink M7 (2 NB units, 200 nA). Miller C_c 8.4 pF a
  side with a series rhigh R_z (about 1/gm6: moves the RHP zero out).

**Lengths.** The kit's sg13_lv models carry no lmax (PSP, not binned), but the model cards state L 0.13 to 10 um and
W 0.15 to 10 um as their valid range, and the PCells draw at most L = 10 um, W = 10 um a finger: no device in amp2 is
longer than 10 um or has a finger wider than 10 um. Long equivalents are series stacks at l = 8 um; 32 MOS in all
(step 2: 24), 5 rhigh (three of 800 um at w=0.5u, to be drawn bent), 4 cap_cmim. The sizes come from single-device
ngspice sweeps on the kit's models and from the benches above.

**Tried for step 3** (amp2_noise.sp / amp2_ac.sp, ff): R_S of 676 um with 216 um2 loads and a 600 um2 pair gave
343 nV/rtHz at 10 Hz (loads' flicker 24 %); R_S of 900 to 1100 um gave 316 to 311 nV/rtHz but a headroom of 60 to
37 mV at ff; M6 at one PB unit (more VSG6 for the loads) gave a PM of 64 deg and f135 of 56 kHz at ff, and 44 mV of
headroom at ss.

## sc_cmfb

sc_cmfb is a switched-capacitor common-mode feedback, used twice in kedra: stage-1 output O1 -> CMC1, amp2's output
-> CMC2.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | feeds only the two clock inverters and the switch bodies: no static current |
| VSS | supply | ground; as VDD |
| SP | input | sensed differential output, side P (CM near vdd/2) |
| SN | input | sensed differential output, side N |
| CMC | output | CM control output, drives the NMOS tail/sink gates (near the NB level) |
| VREF | input | wanted output CM (vdd/2, VCM) |
| VBIAS | input | nominal CMC level (NB) |
| PH1 | input | non-overlapping clock, 0/vdd; the inverted clocks are made inside |
| PH2 | input | non-overlapping clock, 0/vdd |

**How it works.** A classic SC CMFB: C1 from SP and SN to CMC (always connected); C2 a side sits between VREF and
VBIAS in PH1 and between SP (SN) and CMC in PH2. In steady state CMC - VBIAS = CM(SP,SN) - VREF. Sign: a CM above VREF
raises CMC (the loop closes through the NMOS tail/sinks, which pull the CM down). Frozen in PH1 (PH1 = vdd, PH2 = 0),
only C1 couples SP/SN to CMC, and C2 holds VREF - VBIAS.

**Gate current.** A DC current into CMC (the gate leakage of the driven NMOS) makes a CM offset I/(2*C2*f) and a
sawtooth of about I*T/(2*(C1+C2)) peak-to-peak (a step down at each PH2 start).

**Frozen benches.** In the op, AC and noise benches CMC has no charge path but the gate current and the off switch
XS4: a keeper must carry the refresh's DC conductance, G = C2*f_CH = 4.88 nS from (CM(SP,SN) - VREF) -
(CMC - VBIAS) into CMC; a 5e-15 S keeper lets the gate current latch the CM at vdd.

**Layout.** The capacitors' bottom plates (MINUS) are on the CMC/VBIAS side, so their parasitic adds to the large gate
capacitance on CMC instead of loading SP/SN.

## bias

bias is kedra's mirror tree, from the 200 nA IBIAS current sunk into the IBIAS pin.

Its sizes come from the gm/ID tables of scripts/tables.py (build/tables/summary.txt).

| Port | Direction | Description |
|---|---|---|
| VDD | supply | supply; 0.54 uA at tt (below) |
| VSS | supply | ground |
| IBIAS | input | 200 nA into the pin (constant over corners), sunk by the NB diode |
| PRE | input | precharge (high for the first four periods): switches in the start-up boost of VGN and VBP |
| NB | output | NMOS mirror gate: the unit sg13_lv_nmos w=0.5u l=8u at NB carries 100 nA |
| PB | output | PMOS mirror gate: the unit sg13_lv_pmos w=1.5u l=8u at PB carries 100 nA |
| PBT | output | stage-1 PMOS tail gate: the tail's unit sg13_lv_pmos w=1.33u l=2u; the tail (72 units) carries 72/(2 + 1/12) of the branch's 200 nA, 6.7 uA at tt (step 5: a diode of 8 + 12 tail units fed by two NMOS units, against one unit fed by one, so that the tail's spread over mismatch halves: DR24) |
| VBP | output | stage-1 PMOS gate bias: a 1/72 replica of one stage-1 PMOS (3.6 uA a side) at 50 nA, its source lowered by about 50 nA x 6.0 Mohm = 0.31 V at tt, the PMOS tail's planned V_SD |
| VGN | output | stage-1 NMOS gate bias: a 1/36 replica of one stage-1 NMOS (three w=2.5u l=4u in series) at 100 nA, lifted by 100 nA x 2.25 Mohm = 0.225 V, the tail's planned VDS (also the RRL OTA's output common mode) |
| VCM | output | vdd/2, the common-mode reference of both CMFB loops (two 16 Mohm rhigh behind PD's switch) |
| PD | input | power-down (step 5): high turns every branch off and parks NB and VGN at VSS, PB, PBT and VBP at VDD; the VCM divider opens |

**Supply current** at tt: PB branch 0.1 + PBT branch 0.2 + VBP replica 0.05 + VGN replica 0.1 + VCM divider 0.0375 =
0.49 uA by design, 0.54 uA in benches/blocks/bias_mc.sp (IBIAS itself is the bench's 0.2 uA; step 4: 0.675 uA). With
PD high the tree draws leakage only (the pd bench).

The reasons for each branch's sizes, and for the start-up boost that PRE switches in, are in the netlist beside the
devices.
