* amp2: second amplifier of kedra, Miller-compensated two-stage fully differential amplifier (step 2, f_CH 40 kHz).
* sg13_lv MOS, rhigh, cap_cmim only.  Block of kedra (IHP SG13G2).
* Benches (run from the project's root, three corners each): benches/blocks/amp2_ac.sp, amp2_noise.sp,
* amp2_offset.sp.  Figures below: tt_1v20_27c / ss_1v08_0c / ff_1v32_70c, 2.3 pF a side, ideal 100 nA NB/PB.
*
* Ports
*   VDD VSS   supply 1.08 to 1.32 V; draws 0.64 uA at tt (0.62 ss, 0.66 ff) (amp2_ac.sp), no current into NB/PB/CMC
*   INP INN   inputs, common mode about vdd/2 (0.54..0.66 V); non-inverting: OUTP-OUTN = +A2*(INP-INN);
*             0.56 pF a side at 10 kHz (amp2_ac.sp, cin_ff; first cut 0.47): it loads O1 through CH2
*   OUTP OUTN outputs, common mode set by an external unity-gain CMFB through CMC; +-0.23 V a side around
*             vdd/2 with every saturated device at least VDSsat + 106 mV (ss; 167 tt, 151 ff)
*   CMC       common-mode control, NB level: CMC up -> output common mode down (as the first cut).  Rests within
*             5 mV of NB at the three corners, sigma 6 mV over mismatch (amp2_offset.sp).  With a unity-gain CMFB
*             the CM loop gain is 77 dB at DC and crosses once at 7 to 8.4 kHz, PM 85 deg or more (amp2_ac.sp).
*             Gate load on CMC: two NMOS of w=0.5u l=8u in series (less than the first cut's four gates).
*   NB        NMOS unit gate (unit w=0.5u l=8u, 100 nA); PB  PMOS unit gate (unit w=1.5u l=8u, 100 nA); no DC current
*
* Measured (amp2_ac.sp, amp2_noise.sp, amp2_offset.sp; tt / ss / ff):
*   unity-gain frequency 29.9 / 32.0 / 29.2 kHz (flat: weak-inversion gm1 falls with temperature as the MIM
*   corner does, cap wcs at 0 C, bcs at 70 C); PM in unity feedback 89 / 105 / 76 deg, 180 + phase at f_u/2
*   (near the main loop's crossover) 90 / 98 / 83 deg; phase -135 deg at 750 / 940 / 98 kHz; DC gain
*   68.8 / 68.2 / 69.1 dB (stage 1 x43, stage 2 x62 at tt; above 11 Hz the gain is the integrator's, as before).
*   input-referred noise, differential: 498 / 485 / 528 nV/rtHz at 10 Hz, 163 / 149 / 186 nV/rtHz at 1 kHz
*   (first cut: 822 and 316 at tt).  Split at 10 Hz (tt, power): load stacks' flicker 51 %, input pair's
*   flicker 37 %, channel noise the rest; at 1 kHz: loads' channel noise 45 %, pair's channel noise 31 %,
*   pair's gate-current noise 14 %.  Offset sigma 0.37 mV, worst of 10 seeds 0.93 mV (amp2_offset.sp, each corner).
*
* Topology (step 2; the first cut had a PMOS pair and a separate stage-1 CM loop of 26 series devices)
*   stage 1: NMOS pair M1 in deep weak inversion, 50 nA a side (gm/ID 32, gm1 1.6 uS at tt), on a fixed NMOS tail
*            M0 of 150 nA (1.5 NB units).  PMOS current-source loads M3 of 50 nA a side (half a PB unit) from PB.
*            The kit's NMOS has 0.6x the PMOS's flicker voltage per sqrt(area) and 0.7x its gate capacitance in
*            weak inversion (measured: 4.6 vs 7.9 uV*um at 10 Hz), so the pair is NMOS.
*   CM:      the tail's extra 50 nA is taken back by M11 (PMOS, mirror of M10), whose current MC sets from CMC:
*            CMC up -> MC and M11 up -> less pair current -> XA/XB up -> M6 weaker -> output CM down.  All that
*            noise is common mode.  Rest point: M0 = 2 x I_M3 + I_MC, all three built from whole NB/PB units
*            (series and parallel copies at the units' w and l), so CMC rests at NB over the corners.
*   stage 2: PMOS common source M6 (2 PB units' density, so XA/XB sit at VDD - VSG(PB) and the loads see the
*            PB diode's own VSD), NMOS sink M7 (2 NB units, 200 nA).  Miller C_c 8.4 pF a side with a series
*            rhigh R_z (about 1/gm6: moves the RHP zero out; larger R_z raises f_u at ss through an LHP zero).
* Lengths: the kit's sg13_lv models carry no lmax (PSP, not binned), but the model cards state L 0.13 to 10 um
* and W 0.15 to 10 um as their valid range, and the PCells draw at most L = 10 um, W = 10 um a finger: no device
* here is longer than 10 um.  Long equivalents are series stacks at the units' l = 8 um; 24 MOS in all
* (first cut 83), 12 internal series nodes.
* Sizes from single-device ngspice sweeps on the kit's models (gm/ID, gate-referred flicker at 10 Hz, cgg at
* the bias; the tables of scripts/tables.py hold no flicker) and from the benches above.

.subckt amp2 VDD VSS INP INN OUTP OUTN CMC NB PB
* ---- stage 1 ----
XM0_1 TAIL NB m0 VSS sg13_lv_nmos w=1.5u l=8u ng=3   $ tail: 3 NB-unit fingers x 2 in series = 1.5 units, 150 nA = 2 x 50 (pair) + 50 (returned by M11); unit w and l so the ratio holds over corners (M0 and MC as single w=0.75u and w=0.25u devices: CMC off NB by -11, +10, -34 mV)
XM0_2 m0 NB VSS VSS sg13_lv_nmos w=1.5u l=8u ng=3    $ second half of the tail stack
XM1A XA INP TAIL VSS sg13_lv_nmos w=40u l=10u ng=4   $ input: 400 um2, 10 um fingers, 50 nA deep weak inversion (gm/ID 32): gm1 1.6 uS; flicker 4.6 uV*um/sqrt(400) = 230 nV a side at 10 Hz; sigma(dVt) 0.2 mV; cgg 0.51 pF
XM1B XB INN TAIL VSS sg13_lv_nmos w=40u l=10u ng=4   $ matched half of M1A (separate instance, own mismatch draw)
XM3A_1 XA PB m3a_1 VDD sg13_lv_pmos w=4.5u l=8u ng=3   $ load: 3 PB-unit fingers x 6 in series = half a unit, 50 nA; 216 um2 for flicker (a 4-stack, 96 um2: 614 to 678 nV/rtHz at 10 Hz); its noise counts through gm3/gm1
XM3A_2 m3a_1 PB m3a_2 VDD sg13_lv_pmos w=4.5u l=8u ng=3
XM3A_3 m3a_2 PB m3a_3 VDD sg13_lv_pmos w=4.5u l=8u ng=3
XM3A_4 m3a_3 PB m3a_4 VDD sg13_lv_pmos w=4.5u l=8u ng=3
XM3A_5 m3a_4 PB m3a_5 VDD sg13_lv_pmos w=4.5u l=8u ng=3
XM3A_6 m3a_5 PB VDD VDD sg13_lv_pmos w=4.5u l=8u ng=3
XM3B_1 XB PB m3b_1 VDD sg13_lv_pmos w=4.5u l=8u ng=3   $ matched half of M3A
XM3B_2 m3b_1 PB m3b_2 VDD sg13_lv_pmos w=4.5u l=8u ng=3
XM3B_3 m3b_2 PB m3b_3 VDD sg13_lv_pmos w=4.5u l=8u ng=3
XM3B_4 m3b_3 PB m3b_4 VDD sg13_lv_pmos w=4.5u l=8u ng=3
XM3B_5 m3b_4 PB m3b_5 VDD sg13_lv_pmos w=4.5u l=8u ng=3
XM3B_6 m3b_5 PB VDD VDD sg13_lv_pmos w=4.5u l=8u ng=3
* ---- common-mode control: CMC -> MC -> M10/M11 -> current returned into the tail node ----
XMC_1 G CMC mc VSS sg13_lv_nmos w=0.5u l=8u   $ CM control: 2 NB units in series = 50 nA at CMC = NB; gm 0.85 uS: CM loop crosses at 7 to 8.4 kHz
XMC_2 mc CMC VSS VSS sg13_lv_nmos w=0.5u l=8u
XM10 G G VDD VDD sg13_lv_pmos w=0.75u l=8u   $ PMOS diode, 50 nA (half-unit density); small gates keep the pole at G above 1 MHz
XM11 TAIL G VDD VDD sg13_lv_pmos w=0.75u l=8u   $ 1:1 mirror of M10: returns MC's current into the tail node (its noise is common mode)
* ---- stage 2, side A (OUTP) ----
XM6A OUTP XA VDD VDD sg13_lv_pmos w=3u l=8u ng=2   $ common source: 2 PB-unit fingers, 200 nA set by M7; VSG = PB's, so M3's VSD matches the PB diode; gm6 3.1 uS: p2 near 200 kHz with 2.3 pF
XM7A OUTP NB VSS VSS sg13_lv_nmos w=1u l=8u ng=2   $ sink: 2 NB-unit fingers, 200 nA
XRZA XA ZA VDD rhigh w=0.5u l=127u   $ R_z 345 kOhm (1360 Ohm/sq) ~ 1.1/gm6: RHP zero moved out; more R_z puts an LHP zero near f_u at ss (res wcs), +15 % f_u at 400 kOhm; body at VDD beside XA
XCCA1 ZA OUTP cap_cmim w=53u l=53u   $ C_c half, 4.22 pF (a PCell unit is at most 8 pF): C_c = 8.44 pF, f_u = gm1/(2 pi C_c) = 30 kHz, so the main loop crosses at beta*A1*f_u, about 0.35 f_CH
XCCA2 ZA OUTP cap_cmim w=53u l=53u   $ C_c other half
* ---- stage 2, side B (OUTN) ----
XM6B OUTN XB VDD VDD sg13_lv_pmos w=3u l=8u ng=2   $ as XM6A
XM7B OUTN NB VSS VSS sg13_lv_nmos w=1u l=8u ng=2   $ as XM7A
XRZB XB ZB VDD rhigh w=0.5u l=127u   $ as XRZA
XCCB1 ZB OUTN cap_cmim w=53u l=53u   $ as XCCA1
XCCB2 ZB OUTN cap_cmim w=53u l=53u   $ as XCCA2
.ends amp2
