* ======================================================================================================================
* amp2.spice: second amplifier, Miller-compensated two-stage, fully differential
* ======================================================================================================================
.subckt amp2 VDD VSS INP INN OUTP OUTN CMC NB PB PD
* ---- stage 1 ---------------------------------------------------------------------------------------------------------
XM0_1  TAIL  NB  m0    VSS sg13_lv_nmos w=1.5u l=8u   ng=3  $ tail: 3 NB-unit fingers x 2 in series = 1.5 units, 150 nA = 2 x 50 (pair) + 50 (returned by M11); unit w and l so the ratio holds over corners
XM0_2  m0    NB  VSS   VSS sg13_lv_nmos w=1.5u l=8u   ng=3  $ second half of the tail stack
XM1A   XA    INP TAIL  VSS sg13_lv_nmos w=64u  l=10u  ng=8  $ input: 640 um2 (8 fingers of 8 um x 10 um), 50 nA deep weak inversion: gm1 1.7 uS; flicker 4.6 uV*um/sqrt(640) = 180 nV a side at 10 Hz (step 2's 400 um2: 230); cgg 0.80 pF, so cin 0.87 pF (limit 1.0); 700 um2 would reach about 0.95 pF
XM1B   XB    INN TAIL  VSS sg13_lv_nmos w=64u  l=10u  ng=8  $ matched half of M1A (separate instance, own mismatch draw)
XM3A_1 XA    PL  m3a_1 VDD sg13_lv_pmos w=10u  l=8u   ng=5  $ load: 6 in series of 5 fingers 2 um x 8 um = 480 um2 (step 2: 216; 432 um2 gave 325 nV at ff), 50 nA from PL; wide for deep weak inversion: low VDSsat, headroom 74 mV at ff with R_S's drop
XM3A_2 m3a_1 PL  m3a_2 VDD sg13_lv_pmos w=10u  l=8u   ng=5
XM3A_3 m3a_2 PL  m3a_3 VDD sg13_lv_pmos w=10u  l=8u   ng=5
XM3A_4 m3a_3 PL  m3a_4 VDD sg13_lv_pmos w=10u  l=8u   ng=5
XM3A_5 m3a_4 PL  m3a_5 VDD sg13_lv_pmos w=10u  l=8u   ng=5
XM3A_6 m3a_5 PL  sa    VDD sg13_lv_pmos w=10u  l=8u   ng=5
XRSA   sa    VDD VDD       rhigh        w=0.5u l=800u       $ R_S: 2.6 MOhm at tt (1740 squares), degenerates M3A (gm3*R_S 2.5 to 5.5); 800 um balances noise (ff 312 nV) against headroom (ff 74 mV); body at VDD
XM3B_1 XB    PL  m3b_1 VDD sg13_lv_pmos w=10u  l=8u   ng=5  $ matched half of M3A
XM3B_2 m3b_1 PL  m3b_2 VDD sg13_lv_pmos w=10u  l=8u   ng=5
XM3B_3 m3b_2 PL  m3b_3 VDD sg13_lv_pmos w=10u  l=8u   ng=5
XM3B_4 m3b_3 PL  m3b_4 VDD sg13_lv_pmos w=10u  l=8u   ng=5
XM3B_5 m3b_4 PL  m3b_5 VDD sg13_lv_pmos w=10u  l=8u   ng=5
XM3B_6 m3b_5 PL  sb    VDD sg13_lv_pmos w=10u  l=8u   ng=5
XRSB   sb    VDD VDD       rhigh        w=0.5u l=800u       $ as XRSA
* ---- load bias: local degenerated diode, a copy of one load, fed from NB ---------------------------------------------
XMF_1 PL   NB  mf   VSS sg13_lv_nmos w=0.5u l=8u         $ feeder: 2 NB units in series = 50 nA (as MC), so the loads' current is NB-derived like M0's and MC's
XMF_2 mf   NB  VSS  VSS sg13_lv_nmos w=0.5u l=8u
XMD_1 PL   PL  md_1 VDD sg13_lv_pmos w=10u  l=8u   ng=5  $ diode: the same stack and resistor as each load, 1:1 over corners; its noise and R_D's reach both loads alike (common mode)
XMD_2 md_1 PL  md_2 VDD sg13_lv_pmos w=10u  l=8u   ng=5
XMD_3 md_2 PL  md_3 VDD sg13_lv_pmos w=10u  l=8u   ng=5
XMD_4 md_3 PL  md_4 VDD sg13_lv_pmos w=10u  l=8u   ng=5
XMD_5 md_4 PL  md_5 VDD sg13_lv_pmos w=10u  l=8u   ng=5
XMD_6 md_5 PL  sd   VDD sg13_lv_pmos w=10u  l=8u   ng=5
XRD   sd   VDD VDD      rhigh        w=0.5u l=800u       $ R_D: as R_S, so the mirror ratio holds with the resistor corners
* ---- common-mode control: CMC -> MC -> M10/M11 -> current returned into the tail node --------------------------------
XMC_1 G    CMC mc  VSS sg13_lv_nmos w=0.5u  l=8u  $ CM control: 2 NB units in series = 50 nA at CMC = NB; gm 0.85 uS: CM loop crosses at 7.1 to 7.5 kHz
XMC_2 mc   CMC VSS VSS sg13_lv_nmos w=0.5u  l=8u
XM10  G    G   GS  VDD sg13_lv_pmos w=0.75u l=8u  $ PMOS diode, 50 nA (half-unit density); small gates keep the pole at G above 1 MHz
XM11  TAIL G   GS  VDD sg13_lv_pmos w=0.75u l=8u  $ 1:1 mirror of M10: returns MC's current into the tail node (its noise is common mode)
* ---- stage 2, side A (OUTP) ------------------------------------------------------------------------------------------
XM6A  OUTP XA   VDD VDD sg13_lv_pmos w=3u   l=8u   ng=2  $ common source: 2 PB-unit fingers, 200 nA set by M7, so VSG6 = a PB unit's VSG (the loads' VSD); gm6 3.1 uS: p2 near 200 kHz with 2.3 pF; one unit (w=1.5u) cut PM to 64 deg at ff
XM7A  OUTP NB   VSS VSS sg13_lv_nmos w=1u   l=8u   ng=2  $ sink: 2 NB-unit fingers, 200 nA
XRZA  XA   ZA   VDD     rhigh        w=0.5u l=127u       $ R_z 412 kOhm at tt (op; sized as 345 kOhm from 1360 Ohm/sq on the drawn width) ~ 1.3/gm6: RHP zero moved out; more R_z puts an LHP zero near f_u at ss (res wcs), +15 % f_u at 400 kOhm; body at VDD beside XA
XCCA1 ZA   OUTP         cap_cmim     w=53u  l=53u        $ C_c half, 4.22 pF (a PCell unit is at most 8 pF): C_c = 8.44 pF, f_u = gm1/(2 pi C_c) = 31 kHz, so the main loop crosses at beta*A1*f_u, about 0.35 f_CH
XCCA2 ZA   OUTP         cap_cmim     w=53u  l=53u        $ C_c other half
* ---- stage 2, side B (OUTN) ------------------------------------------------------------------------------------------
XM6B  OUTN XB   VDD VDD sg13_lv_pmos w=3u   l=8u   ng=2  $ as XM6A
XM7B  OUTN NB   VSS VSS sg13_lv_nmos w=1u   l=8u   ng=2  $ as XM7A
XRZB  XB   ZB   VDD     rhigh        w=0.5u l=127u       $ as XRZA
XCCB1 ZB   OUTN         cap_cmim     w=53u  l=53u        $ as XCCA1
XCCB2 ZB   OUTN         cap_cmim     w=53u  l=53u        $ as XCCA2
* ---- power-down (PD high) --------------------------------------------------------------------------------------------
* With NB low and PB high (bias) the tail, the feeder MF and the sinks M7 are off; two paths remain, each closed here:
* CMC, held by the CMFB's capacitors at about NB, would keep MC and M10 on (50 nA): XPGS opens M10's and M11's common
* source (both carry 50 nA through it, so the mirror keeps its ratio; its noise moves both alike, common mode). A
* switch from CMC to VSS did it too, but its flicker, a current into CMC's gigaohms at 10 Hz, reached the output in
* the noise bench at ff 12 times over amp2's input pair (amp2_10hz_nv 58 against 7.6); a switch in MC's source left
* the frozen benches' op at ff_1v32_70c without convergence (source stepping failed). XA and XB float with the loads
* off, and M6 would drive the outputs from them: pulled to VDD, M6 off. The outputs then float: parked at VSS (a
* defined low for what follows, and the level they start from at power-up); with M6 and M7 off nothing flows. The
* Miller capacitors then hold about 1.2 V (XA at VDD, the outputs at VSS), which amp2's 50 nA first stage slews on
* PD's release: the outputs' common mode reaches vdd/2 about 450 us after it, where a power-up with the clocks running
* from the supply's ramp takes 5 us (the differential output matches from about 250 us on; benches/pd_release.sp); a
* start from a reset held with the supply up, as rst_n asks, is about as slow as the start after PD's release. Parking the outputs at VDD instead (C_c
* empty) was tried with three placements of the CM switch: each left a frozen bench's op at ff_1v32_70c without
* convergence or drew 39 to 60 nA at ff in PD (doc/failures/pd-amp2-cmc-switch.md). Each
* PMOS pull-up is long and narrow where it is off beside a high-impedance node in operation: its leakage and the
* flicker of that leakage (about W/L^3) stay far under the node's own (XA: about 50 nA through the loads; the pull-ups
* at l=0.5u gave 14 % of M1's flicker at the output at 10 Hz, ff); the NMOS switches are short, where sg13_lv's NMOS
* leaks least (0.2 nA at ff with 0.6 V across; 2 nA at l=0.5u). Their junctions add about 1 fF to XA (0.2 pF) and
* the outputs (2 pF).
XIDN  PDB  PD  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u  $ inverter: PDB for the PMOS pull-ups (static: leakage only)
XIDP  PDB  PD  VDD VDD sg13_lv_pmos w=0.6u  l=0.5u   $ l=0.5u: off with VDD across it in PD (0.13 nA at ff_1v32_70c, 1.7 at l=0.13u)
XPGS  GS   PD  VDD VDD sg13_lv_pmos w=1u    l=0.5u   $ M10/M11 source switch: 100 nA through about 20 kohm (2 mV, on both);
*                                                     l=0.5u: off with VDD across it in PD (0.2 nA at ff)
XPXA  XA   PDB VDD VDD sg13_lv_pmos w=0.15u l=2u     $ XA to VDD: M6A off (about 1 Mohm on: XA rises in microseconds)
XPXB  XB   PDB VDD VDD sg13_lv_pmos w=0.15u l=2u     $ XB to VDD: M6B off
XPOP  OUTP PD  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u  $ OUTP parked at VSS (2 pF load: tau well under 1 us; 0.2 nA off at ff)
XPON  OUTN PD  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u  $ OUTN parked at VSS
.ends amp2
