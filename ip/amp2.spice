* amp2: second amplifier of kedra, Miller-compensated two-stage fully differential amplifier.
* sg13_lv MOS, rhigh, cap_cmim only.  Block of kedra (IHP SG13G2); bench: benches/blocks/amp2_ac.sp, amp2_offset.sp.
*
* Ports
*   VDD VSS   supply 1.08 to 1.32 V; draws 0.75 uA at tt (0.74 ss, 0.76 ff), no current into NB/PB/CMC
*   INP INN   inputs, common mode about vdd/2 (0.54..0.66 V); non-inverting: OUTP-OUTN = +A2*(INP-INN)
*   OUTP OUTN outputs, common mode set by an external CMFB through CMC; +-0.2 V (and more) per side
*             around vdd/2; designed for 2.3 pF a side to VSS
*   CMC       common-mode control, NMOS-unit gates (4 gates of w=0.5u l=8u): CMC = NB gives the nominal
*             50 nA a side; CMC up -> output common mode down.  Rests within +-3 mV of NB at the three
*             corners (ideal unity-gain CMFB).  Output CM / CMC = -12.6 (22 dB) at DC,
*             unity near 0.86 kHz, -13 dB plateau 10..100 kHz (gm8/gm6): a unity-gain CMFB loop crosses
*             once, PM 105 deg.  Output CM slews at I1/C_c = 1.5 V/ms (start-up: about 1 ms to settle)
*   NB        NMOS unit gate (unit w=0.5u l=8u, 100 nA); 4 unit gates, no DC current
*   PB        PMOS unit gate (unit w=1.5u l=8u, 100 nA); 17 gates, no DC current
*
* Topology
*   stage 1: PMOS pair in weak inversion (no degeneration): gm1 = I/(n*UT) = 0.5 uS from 16.7 nA a side.
*            gm1 falls with temperature as the MIM capacitance falls at the corners (cap wcs at 0 C, bcs at
*            70 C), so gm1/C_c and the unity-gain frequency stay within +-4 % over corners.
*            NMOS current-sink loads (M3) gated by G; the stage-1 output common mode (XA, XB) is held by a
*            local loop: M9 senses XA+XB, M10/M11 mirror, M12 makes G.  It puts XA/XB near the NB level,
*            so each M6 (2 NMOS units) carries 200 nA.
*   stage 2: NMOS common source M6 (gate XA/XB), PMOS unit pull-up M7 from PB, NMOS sinks M8 (CMC) and
*            M8F (NB).  Miller C_c = 11.2 pF a side with a series rhigh R_z (about 0.47 MOhm > 1/gm6: LHP zero).
* Sizes from build/tables (gm/ID at tt; currents at tt).  Unit densities: NB unit 1.6 uA per square
* (gm/ID about 15), PB unit 0.53 uA per square (gm/ID about 14).

.subckt amp2 VDD VSS INP INN OUTP OUTN CMC NB PB
* ---- stage 1 ----
XMT_1 TAIL PB mt_1 VDD sg13_lv_pmos w=1.5u l=8u   $ tail: 3 PB units in series = 33 nA (16.7 nA a side); sets gm1 = 0.5 uS
XMT_2 mt_1 PB mt_2 VDD sg13_lv_pmos w=1.5u l=8u
XMT_3 mt_2 PB VDD VDD sg13_lv_pmos w=1.5u l=8u
XM1A XA INP TAIL TAIL sg13_lv_pmos w=40u l=5u ng=4   $ input: 0.42 nA/um, deep weak inversion, gm/ID 30 (tables max 31): gm1 0.5 uS -> fu 7.5 kHz with 11.2 pF; 200 um2: sigma(dVt) 0.22 mV; 10 um fingers and bulk at TAIL: lowest VSG for the tail's headroom at ss
XM1B XB INN TAIL TAIL sg13_lv_pmos w=40u l=5u ng=4   $ matched half of M1A (separate instance, own mismatch draw)
XM3A_1 XA G m3a_1 VSS sg13_lv_nmos w=1.5u l=10u   $ load: 16 x (1.5u/10u) in series = W/L 1.5/160 at 16.7 nA, 1.8 uA/sq: gm/ID 15 (tables L=8); 240 um2: referred offset 0.18 mV (gm3/gm1 0.5)
XM3A_2 m3a_1 G m3a_2 VSS sg13_lv_nmos w=1.5u l=10u
XM3A_3 m3a_2 G m3a_3 VSS sg13_lv_nmos w=1.5u l=10u
XM3A_4 m3a_3 G m3a_4 VSS sg13_lv_nmos w=1.5u l=10u
XM3A_5 m3a_4 G m3a_5 VSS sg13_lv_nmos w=1.5u l=10u
XM3A_6 m3a_5 G m3a_6 VSS sg13_lv_nmos w=1.5u l=10u
XM3A_7 m3a_6 G m3a_7 VSS sg13_lv_nmos w=1.5u l=10u
XM3A_8 m3a_7 G m3a_8 VSS sg13_lv_nmos w=1.5u l=10u
XM3A_9 m3a_8 G m3a_9 VSS sg13_lv_nmos w=1.5u l=10u
XM3A_10 m3a_9 G m3a_10 VSS sg13_lv_nmos w=1.5u l=10u
XM3A_11 m3a_10 G m3a_11 VSS sg13_lv_nmos w=1.5u l=10u
XM3A_12 m3a_11 G m3a_12 VSS sg13_lv_nmos w=1.5u l=10u
XM3A_13 m3a_12 G m3a_13 VSS sg13_lv_nmos w=1.5u l=10u
XM3A_14 m3a_13 G m3a_14 VSS sg13_lv_nmos w=1.5u l=10u
XM3A_15 m3a_14 G m3a_15 VSS sg13_lv_nmos w=1.5u l=10u
XM3A_16 m3a_15 G VSS VSS sg13_lv_nmos w=1.5u l=10u
XM3B_1 XB G m3b_1 VSS sg13_lv_nmos w=1.5u l=10u   $ matched half of M3A
XM3B_2 m3b_1 G m3b_2 VSS sg13_lv_nmos w=1.5u l=10u
XM3B_3 m3b_2 G m3b_3 VSS sg13_lv_nmos w=1.5u l=10u
XM3B_4 m3b_3 G m3b_4 VSS sg13_lv_nmos w=1.5u l=10u
XM3B_5 m3b_4 G m3b_5 VSS sg13_lv_nmos w=1.5u l=10u
XM3B_6 m3b_5 G m3b_6 VSS sg13_lv_nmos w=1.5u l=10u
XM3B_7 m3b_6 G m3b_7 VSS sg13_lv_nmos w=1.5u l=10u
XM3B_8 m3b_7 G m3b_8 VSS sg13_lv_nmos w=1.5u l=10u
XM3B_9 m3b_8 G m3b_9 VSS sg13_lv_nmos w=1.5u l=10u
XM3B_10 m3b_9 G m3b_10 VSS sg13_lv_nmos w=1.5u l=10u
XM3B_11 m3b_10 G m3b_11 VSS sg13_lv_nmos w=1.5u l=10u
XM3B_12 m3b_11 G m3b_12 VSS sg13_lv_nmos w=1.5u l=10u
XM3B_13 m3b_12 G m3b_13 VSS sg13_lv_nmos w=1.5u l=10u
XM3B_14 m3b_13 G m3b_14 VSS sg13_lv_nmos w=1.5u l=10u
XM3B_15 m3b_14 G m3b_15 VSS sg13_lv_nmos w=1.5u l=10u
XM3B_16 m3b_15 G VSS VSS sg13_lv_nmos w=1.5u l=10u
* ---- stage-1 common-mode loop: XA, XB held near the NB level ----
XM9A_1 S XA m9a_1 VSS sg13_lv_nmos w=0.5u l=8u   $ CM sense: 6 NB units in series, 16.7 nA at VGS = NB: XA/XB settle near NB, so M6 (2 units) carries 200 nA
XM9A_2 m9a_1 XA m9a_2 VSS sg13_lv_nmos w=0.5u l=8u
XM9A_3 m9a_2 XA m9a_3 VSS sg13_lv_nmos w=0.5u l=8u
XM9A_4 m9a_3 XA m9a_4 VSS sg13_lv_nmos w=0.5u l=8u
XM9A_5 m9a_4 XA m9a_5 VSS sg13_lv_nmos w=0.5u l=8u
XM9A_6 m9a_5 XA VSS VSS sg13_lv_nmos w=0.5u l=8u
XM9B_1 S XB m9b_1 VSS sg13_lv_nmos w=0.5u l=8u   $ CM sense, other side
XM9B_2 m9b_1 XB m9b_2 VSS sg13_lv_nmos w=0.5u l=8u
XM9B_3 m9b_2 XB m9b_3 VSS sg13_lv_nmos w=0.5u l=8u
XM9B_4 m9b_3 XB m9b_4 VSS sg13_lv_nmos w=0.5u l=8u
XM9B_5 m9b_4 XB m9b_5 VSS sg13_lv_nmos w=0.5u l=8u
XM9B_6 m9b_5 XB VSS VSS sg13_lv_nmos w=0.5u l=8u
XM10_1 S S m10_1 VDD sg13_lv_pmos w=1.5u l=8u   $ PMOS diode: 3 PB-unit density, 33 nA (sum of M9A+M9B)
XM10_2 m10_1 S m10_2 VDD sg13_lv_pmos w=1.5u l=8u
XM10_3 m10_2 S VDD VDD sg13_lv_pmos w=1.5u l=8u
XM11_1 G S m11_1 VDD sg13_lv_pmos w=1.5u l=8u   $ mirror of M10 (1:1), 33 nA into M12
XM11_2 m11_1 S m11_2 VDD sg13_lv_pmos w=1.5u l=8u
XM11_3 m11_2 S VDD VDD sg13_lv_pmos w=1.5u l=8u
XM12_1 G G m12_1 VSS sg13_lv_nmos w=1.5u l=10u   $ NMOS diode: W/L 2x M3 at 33 nA, so G gives M3 its 16.7 nA; loop: 38 dB DC, crossover 1.9 kHz, PM 98 deg
XM12_2 m12_1 G m12_2 VSS sg13_lv_nmos w=1.5u l=10u
XM12_3 m12_2 G m12_3 VSS sg13_lv_nmos w=1.5u l=10u
XM12_4 m12_3 G m12_4 VSS sg13_lv_nmos w=1.5u l=10u
XM12_5 m12_4 G m12_5 VSS sg13_lv_nmos w=1.5u l=10u
XM12_6 m12_5 G m12_6 VSS sg13_lv_nmos w=1.5u l=10u
XM12_7 m12_6 G m12_7 VSS sg13_lv_nmos w=1.5u l=10u
XM12_8 m12_7 G VSS VSS sg13_lv_nmos w=1.5u l=10u
* ---- stage 2, side A (OUTP) ----
XM6A1 OUTP XA VSS VSS sg13_lv_nmos w=0.5u l=8u   $ common source, NB unit density: 100 nA, gm/ID 15
XM6A2 OUTP XA VSS VSS sg13_lv_nmos w=0.5u l=8u   $ second unit: gm6 3 uS, p2 ~ 190 kHz with 2.3 pF; noise of stage 2 at f_CH halves with 2x current
XM7A1 OUTP PB VDD VDD sg13_lv_pmos w=1.5u l=8u   $ pull-up: PB unit, 100 nA, PMOS gm/gds ~ 600 (high output resistance)
XM7A2 OUTP PB VDD VDD sg13_lv_pmos w=1.5u l=8u   $ pull-up unit 2
XM7A3 OUTP PB VDD VDD sg13_lv_pmos w=1.5u l=8u   $ pull-up unit 3
XM7TA OUTP PB VDD VDD sg13_lv_pmos w=0.3u l=8u   $ trim, ~ +20 nA: balances the NMOS sinks' VDS (0.6 V vs NB 0.28 V) so CMC rests at NB
XM8A_1 OUTP CMC m8a_1 VSS sg13_lv_nmos w=0.5u l=8u   $ CMC sink: 2 NB units in series = 50 nA at CMC = NB; gm8 0.75 uS = gm6/4: CMFB loop plateau -12 dB, one crossing
XM8A_2 m8a_1 CMC VSS VSS sg13_lv_nmos w=0.5u l=8u
XM8FA_1 OUTP NB m8fa_1 VSS sg13_lv_nmos w=0.5u l=8u   $ fixed sink: 2 NB units in series = 50 nA
XM8FA_2 m8fa_1 NB VSS VSS sg13_lv_nmos w=0.5u l=8u
XRZA XA ZA VSS rhigh w=0.5u l=160u   $ R_z ~ 0.47 MOhm ~ 1.4/gm6: cancels the RHP zero (LHP zero); PM 88-102 deg over corners
XCCA1 ZA OUTP cap_cmim w=61u l=61u   $ C_c = 5.6 pF (top plate to the high-impedance side): f_u = gm1/(2 pi C_c) = 15 kHz, so that the main loop crosses at beta A1 f_u, about 0.35 f_CH, and the first stage's gain at f_CH shields the second stage's noise
* ---- stage 2, side B (OUTN) ----
XM6B1 OUTN XB VSS VSS sg13_lv_nmos w=0.5u l=8u   $ as XM6A1
XM6B2 OUTN XB VSS VSS sg13_lv_nmos w=0.5u l=8u   $ as XM6A2
XM7B1 OUTN PB VDD VDD sg13_lv_pmos w=1.5u l=8u   $ as XM7A1
XM7B2 OUTN PB VDD VDD sg13_lv_pmos w=1.5u l=8u   $ as XM7A2
XM7B3 OUTN PB VDD VDD sg13_lv_pmos w=1.5u l=8u   $ as XM7A3
XM7TB OUTN PB VDD VDD sg13_lv_pmos w=0.3u l=8u   $ as XM7TA
XM8B_1 OUTN CMC m8b_1 VSS sg13_lv_nmos w=0.5u l=8u   $ as XM8A
XM8B_2 m8b_1 CMC VSS VSS sg13_lv_nmos w=0.5u l=8u
XM8FB_1 OUTN NB m8fb_1 VSS sg13_lv_nmos w=0.5u l=8u   $ as XM8FA
XM8FB_2 m8fb_1 NB VSS VSS sg13_lv_nmos w=0.5u l=8u
XRZB XB ZB VSS rhigh w=0.5u l=160u   $ as XRZA
XCCB1 ZB OUTN cap_cmim w=61u l=61u   $ as XCCA1
.ends amp2
