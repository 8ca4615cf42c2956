* amp2: second amplifier of kedra, Miller-compensated two-stage fully differential amplifier (step 3, f_CH 40 kHz).
* sg13_lv MOS, rhigh, cap_cmim only.  Block of kedra (IHP SG13G2).
* Benches (run from the project's root, three corners each): benches/blocks/amp2_ac.sp, amp2_noise.sp,
* amp2_offset.sp.  Figures below: tt_1v20_27c / ss_1v08_0c / ff_1v32_70c, 2.3 pF a side, ideal 100 nA NB/PB.
*
* Ports
*   VDD VSS   supply 1.08 to 1.32 V; draws 0.69 uA at tt (0.67 ss, 0.71 ff) (amp2_ac.sp, idd_ua; step 2: 0.64),
*             no current into NB/PB/CMC
*   INP INN   inputs, common mode about vdd/2 (0.54..0.66 V); non-inverting: OUTP-OUTN = +A2*(INP-INN);
*             0.87 pF a side at 10 kHz (amp2_ac.sp, cin_ff 870 / 877 / 866; step 2: 0.56): it loads O1 through CH2
*   OUTP OUTN outputs, common mode set by an external unity-gain CMFB through CMC; +-0.23 V a side around
*             vdd/2 with every saturated device at least VDSsat + 74 mV (ff, at the loads M3; 127 tt, 100 ss)
*             (amp2_ac.sp, headroom_min_mv)
*   CMC       common-mode control, NB level: CMC up -> output common mode down (as before).  Rests within
*             4.3 mV of NB at the three corners (-4.2 / -2.6 / -4.2 mV, amp2_ac.sp), sigma 4.9 mV over mismatch
*             (amp2_offset.sp, cmc_sigma_mv 4.9 / 4.8 / 4.9).  With a unity-gain CMFB the CM loop gain is 77 dB at DC and crosses once at 7.1 to
*             7.5 kHz, PM 85 deg or more (amp2_ac.sp).  Gate load on CMC: two NMOS of w=0.5u l=8u in series.
*   NB        NMOS unit gate (unit w=0.5u l=8u, 100 nA): tail M0, CM control MC, load-bias feeder MF, sink M7
*   PB        PMOS unit gate (unit w=1.5u l=8u, 100 nA).  Step 3 no longer connects it to any device (the loads
*             take their gate from the local, degenerated diode MD, fed from NB); kept in the port list for the
*             callers.  No DC current.
*
* Measured (amp2_ac.sp, amp2_noise.sp, amp2_offset.sp; tt / ss / ff):
*   unity-gain frequency 30.9 / 31.6 / 31.1 kHz (flat: weak-inversion gm1 falls with temperature as the MIM
*   corner does, cap wcs at 0 C, bcs at 70 C); PM in unity feedback 89 / 104 / 75 deg, 180 + phase at f_u/2
*   (near the main loop's crossover) 90 / 98 / 82 deg; phase -135 deg at 0.71 / 0.89 / 0.097 MHz; gain margin
*   33 / 29 / 19 dB; DC gain 68.6 / 68.1 / 68.9 dB (above 11 Hz the gain is the integrator's, as before).
*   input-referred noise, differential (amp2_noise.sp): 290 / 285 / 312 nV/rtHz at 10 Hz (target <= 330;
*   step 2: 498 / 485 / 528), 125 / 115 / 146 nV/rtHz at 1 kHz (step 2: 163 / 149 / 186), 4.4 / 4.1 / 5.0 uV rms
*   over 1 Hz to 1 kHz.  Split at 10 Hz (power, tt / ff): input pair's flicker 68 / 60 %, pair's channel noise
*   9 / 10 %, load stacks' flicker 6 / 12 % (step 2: 51 / 53 %), M7 and M6 flicker 4 and 3 %, pair's gate
*   current 4 %, degeneration resistors 4 %.  At 1 kHz (tt): pair's channel noise 50 %, pair's gate-current noise
*   22 %, degeneration resistors' thermal noise 16 %, loads' channel noise 6 %.
*   Offset (amp2_offset.sp, 10 seeds, MOS and rhigh mismatch): sigma 0.31 / 0.31 / 0.32 mV, worst 0.92 / 0.91 /
*   0.93 mV (with MOS mismatch only, as step 2's bench: sigma 0.26 mV, worst 0.72 mV; step 2: 0.37 and 0.93).
*   The operating point converges (some ops through source stepping after gmin stepping fails, as in step 2).
*
* Topology (step 3 = step 2 with degenerated loads on a local bias and a larger input pair)
*   stage 1: NMOS pair M1 in deep weak inversion, 50 nA a side (gm/ID 33, gm1 1.7 uS at tt), on a fixed NMOS tail
*            M0 of 150 nA (1.5 NB units).  PMOS current-source loads M3 of 50 nA a side, each with a source
*            resistor R_S (rhigh, 2.6 MOhm at tt, 3.4 ss, 1.8 ff; 134 / 170 / 94 mV): a degenerated source's
*            output noise current falls by 1/(1 + gm3*R_S), gm3*R_S about 3.8 tt, 5.5 ss, 2.5 ff, so the loads'
*            flicker, referred to the input by gm3/gm1, went from half of the noise power to 6 to 12 %.
*            The loads' gates are PL, a diode MD of the same stack and the same R_S (R_D), fed 50 nA by MF
*            (2 NB units in series, as MC): the load current stays 1:1 with a 0.5-NB-unit current over the
*            corners, so M0 = 2 x I_M3 + I_MC still holds with CMC at NB.  MD, R_D and MF add only common-mode
*            noise (both loads share PL).  The kit's NMOS has 0.6x the PMOS's flicker voltage per sqrt(area)
*            and 0.7x its gate capacitance in weak inversion (4.6 vs 7.9 uV*um at 10 Hz), so the pair is NMOS.
*   CM:      the tail's extra 50 nA is taken back by M11 (PMOS, mirror of M10), whose current MC sets from CMC:
*            CMC up -> MC and M11 up -> less pair current -> XA/XB up -> M6 weaker -> output CM down.  All that
*            noise is common mode.  Rest point: M0 = 2 x I_M3 + I_MC, all three now built from NB units.
*   stage 2: PMOS common source M6 (2 PB units' density: VSG6 = VSG of a PB unit, which is the loads' VSD, 0.44 V
*            tt, 0.36 V ff: room for the R_S drop and the stack's VDSsat), NMOS sink M7 (2 NB units, 200 nA).
*            Miller C_c 8.4 pF a side with a series rhigh R_z (about 1/gm6: moves the RHP zero out).
* Lengths: the kit's sg13_lv models carry no lmax (PSP, not binned), but the model cards state L 0.13 to 10 um
* and W 0.15 to 10 um as their valid range, and the PCells draw at most L = 10 um, W = 10 um a finger: no device
* here is longer than 10 um or has a finger wider than 10 um.  Long equivalents are series stacks at l = 8 um;
* 32 MOS in all (step 2: 24), 5 rhigh (three of 800 um at w=0.5u, to be drawn bent), 4 cap_cmim.
* Sizes from single-device ngspice sweeps on the kit's models and from the benches above.
* Tried for step 3 (amp2_noise.sp / amp2_ac.sp, ff): R_S 676 um with 216 um2 loads and a 600 um2 pair: 343 nV/rtHz
* at 10 Hz (loads' flicker 24 %); R_S 900 to 1100 um: 316 to 311 nV but headroom 60 to 37 mV at ff; M6 at one PB
* unit (more VSG6 for the loads): PM 64 deg and f135 56 kHz at ff, ss headroom 44 mV.

.subckt amp2 VDD VSS INP INN OUTP OUTN CMC NB PB
* ---- stage 1 ----
XM0_1 TAIL NB m0 VSS sg13_lv_nmos w=1.5u l=8u ng=3   $ tail: 3 NB-unit fingers x 2 in series = 1.5 units, 150 nA = 2 x 50 (pair) + 50 (returned by M11); unit w and l so the ratio holds over corners
XM0_2 m0 NB VSS VSS sg13_lv_nmos w=1.5u l=8u ng=3    $ second half of the tail stack
XM1A XA INP TAIL VSS sg13_lv_nmos w=64u l=10u ng=8   $ input: 640 um2 (8 fingers of 8 um x 10 um), 50 nA deep weak inversion: gm1 1.7 uS; flicker 4.6 uV*um/sqrt(640) = 180 nV a side at 10 Hz (step 2's 400 um2: 230); cgg 0.80 pF, so cin 0.87 pF (limit 1.0); 700 um2 would reach about 0.95 pF
XM1B XB INN TAIL VSS sg13_lv_nmos w=64u l=10u ng=8   $ matched half of M1A (separate instance, own mismatch draw)
XM3A_1 XA PL m3a_1 VDD sg13_lv_pmos w=10u l=8u ng=5   $ load: 6 in series of 5 fingers 2 um x 8 um = 480 um2 (step 2: 216; 432 um2 gave 325 nV at ff), 50 nA from PL; wide for deep weak inversion: low VDSsat, headroom 74 mV at ff with R_S's drop
XM3A_2 m3a_1 PL m3a_2 VDD sg13_lv_pmos w=10u l=8u ng=5
XM3A_3 m3a_2 PL m3a_3 VDD sg13_lv_pmos w=10u l=8u ng=5
XM3A_4 m3a_3 PL m3a_4 VDD sg13_lv_pmos w=10u l=8u ng=5
XM3A_5 m3a_4 PL m3a_5 VDD sg13_lv_pmos w=10u l=8u ng=5
XM3A_6 m3a_5 PL sa VDD sg13_lv_pmos w=10u l=8u ng=5
XRSA sa VDD VDD rhigh w=0.5u l=800u   $ R_S: 2.6 MOhm at tt (1740 squares), degenerates M3A (gm3*R_S 2.5 to 5.5); 800 um balances noise (ff 312 nV) against headroom (ff 74 mV); body at VDD
XM3B_1 XB PL m3b_1 VDD sg13_lv_pmos w=10u l=8u ng=5   $ matched half of M3A
XM3B_2 m3b_1 PL m3b_2 VDD sg13_lv_pmos w=10u l=8u ng=5
XM3B_3 m3b_2 PL m3b_3 VDD sg13_lv_pmos w=10u l=8u ng=5
XM3B_4 m3b_3 PL m3b_4 VDD sg13_lv_pmos w=10u l=8u ng=5
XM3B_5 m3b_4 PL m3b_5 VDD sg13_lv_pmos w=10u l=8u ng=5
XM3B_6 m3b_5 PL sb VDD sg13_lv_pmos w=10u l=8u ng=5
XRSB sb VDD VDD rhigh w=0.5u l=800u   $ as XRSA
* ---- load bias: local degenerated diode, a copy of one load, fed from NB ----
XMF_1 PL NB mf VSS sg13_lv_nmos w=0.5u l=8u   $ feeder: 2 NB units in series = 50 nA (as MC), so the loads' current is NB-derived like M0's and MC's
XMF_2 mf NB VSS VSS sg13_lv_nmos w=0.5u l=8u
XMD_1 PL PL md_1 VDD sg13_lv_pmos w=10u l=8u ng=5   $ diode: the same stack and resistor as each load, 1:1 over corners; its noise and R_D's reach both loads alike (common mode)
XMD_2 md_1 PL md_2 VDD sg13_lv_pmos w=10u l=8u ng=5
XMD_3 md_2 PL md_3 VDD sg13_lv_pmos w=10u l=8u ng=5
XMD_4 md_3 PL md_4 VDD sg13_lv_pmos w=10u l=8u ng=5
XMD_5 md_4 PL md_5 VDD sg13_lv_pmos w=10u l=8u ng=5
XMD_6 md_5 PL sd VDD sg13_lv_pmos w=10u l=8u ng=5
XRD sd VDD VDD rhigh w=0.5u l=800u   $ R_D: as R_S, so the mirror ratio holds with the resistor corners
* ---- common-mode control: CMC -> MC -> M10/M11 -> current returned into the tail node ----
XMC_1 G CMC mc VSS sg13_lv_nmos w=0.5u l=8u   $ CM control: 2 NB units in series = 50 nA at CMC = NB; gm 0.85 uS: CM loop crosses at 7.1 to 7.5 kHz
XMC_2 mc CMC VSS VSS sg13_lv_nmos w=0.5u l=8u
XM10 G G VDD VDD sg13_lv_pmos w=0.75u l=8u   $ PMOS diode, 50 nA (half-unit density); small gates keep the pole at G above 1 MHz
XM11 TAIL G VDD VDD sg13_lv_pmos w=0.75u l=8u   $ 1:1 mirror of M10: returns MC's current into the tail node (its noise is common mode)
* ---- stage 2, side A (OUTP) ----
XM6A OUTP XA VDD VDD sg13_lv_pmos w=3u l=8u ng=2   $ common source: 2 PB-unit fingers, 200 nA set by M7, so VSG6 = a PB unit's VSG (the loads' VSD); gm6 3.1 uS: p2 near 200 kHz with 2.3 pF; one unit (w=1.5u) cut PM to 64 deg at ff
XM7A OUTP NB VSS VSS sg13_lv_nmos w=1u l=8u ng=2   $ sink: 2 NB-unit fingers, 200 nA
XRZA XA ZA VDD rhigh w=0.5u l=127u   $ R_z 345 kOhm (1360 Ohm/sq) ~ 1.1/gm6: RHP zero moved out; more R_z puts an LHP zero near f_u at ss (res wcs), +15 % f_u at 400 kOhm; body at VDD beside XA
XCCA1 ZA OUTP cap_cmim w=53u l=53u   $ C_c half, 4.22 pF (a PCell unit is at most 8 pF): C_c = 8.44 pF, f_u = gm1/(2 pi C_c) = 31 kHz, so the main loop crosses at beta*A1*f_u, about 0.35 f_CH
XCCA2 ZA OUTP cap_cmim w=53u l=53u   $ C_c other half
* ---- stage 2, side B (OUTN) ----
XM6B OUTN XB VDD VDD sg13_lv_pmos w=3u l=8u ng=2   $ as XM6A
XM7B OUTN NB VSS VSS sg13_lv_nmos w=1u l=8u ng=2   $ as XM7A
XRZB XB ZB VDD rhigh w=0.5u l=127u   $ as XRZA
XCCB1 ZB OUTN cap_cmim w=53u l=53u   $ as XCCA1
XCCB2 ZB OUTN cap_cmim w=53u l=53u   $ as XCCA2
.ends amp2
