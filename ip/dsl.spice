* ======================================================================================================================
* dsl.spice: the electrode-offset servo (DC-servo loop, DSL) with its fast-settle mode
* ======================================================================================================================
* STATUS: a first cut, NOT in the product. Wired into kedra (commit 613cf69, in main's history) it holds the gain
* with +50 mV of electrode offset at every corner, but the OTAs' own noise reaches the input unshaped (the locked
* noise row reads 86.3 nV/rtHz at tt) and the supply tone through their Miller capacitors fails the locked PSRR row
* (60 dB): kedra keeps C_D's plates on VCM until both are mended (signoff/pending, kedra_servo). Not a signoff cell.
*
* What it does. CH1 sits ahead of C_S, so a differential DC V_e at the input reaches GN as a square wave in step with
* PH1/PH2 and is amplified like the signal (DR23). The servo integrates the output's differential DC and drives C_D's
* far plates DP/DN (8 units of 129.5 fF on each GN, in kedra_core) with that integral, chopped in step with CH1:
* C_D x (DP-DN) cancels C_S x V_e at every chopping edge when DP-DN = -(C_S/C_D) V_e, 0.625 V differential for 50 mV.
* Loop gain T = (C_D/C_F) w_u/s = 8 w_u/s, w_u the integrator's unity frequency (V_D per volt of output): the
* amplifier becomes a high-pass with f_hp = 8 f_u.
*
* Architecture (the reasons).
* - Integrator: two single-ended Miller integrators (an OTA each, C_I from its output H to its inverting input N, the
*   non-inverting input on VR, VCM through a switched-capacitor low-pass). A Miller integrator is needed, not a gm-C:
*   every chopping edge moves C_D x V_D of charge out of one H node and into the other (C_S x V_e, the charge the
*   electrode's offset draws through CH1, here supplied by the servo): 52 nA at 50 mV and 40 kHz, a 12 Mohm switched-
*   capacitor load between HP and HN, which would discharge a gm-C's capacitor in 0.5 ms. The OTA's push-pull output
*   (a sink of 75 nA at balance, up to 150) carries it, the 30 pF C_H between HP and HN holds the step at each edge
*   (C_D V_D / C_H = 22 mV at 50 mV), and N's voltage is the OTA's: the integration is exact at DC. Single-ended
*   halves: N is held on VR (VCM, filtered) by each OTA (a fully differential integrator's N would float in common
*   mode with only C_I on it).
* - Normal input element: a chopped, duty-cycled transconductor. f_hp <= 0.5 Hz with C_I = 40 pF a side needs 4 pS
*   (about 250 Gohm): a switched rhigh cannot give it (its body pumps C_body/4 per pulse, tens of fF: about 1 Gohm, as
*   the RRL's resistors show), nor a switched capacitor at f_CH (0.1 fF). A 5-transistor cell (NMOS pair, PMOS mirror,
*   2.2 nA) whose output branch is split 1:31: the one-unit segment is steered into N only during RRLP's 24.4 ns
*   pulses at T/4 and 3T/4 (duty D = 1.95e-3), the 31 others always into VCM. g_eff = (gm/32) D, about 1 to 4.5 pS
*   over the corners (hpf bench's switched run). Sampling at T/4 and 3T/4 reads the output between chopping edges, as
*   the RRL does. The cell is chopped (input chopper on OUTP/OUTN, and its pulse goes to N_P in PH1 and N_N in PH2; a
*   second cell with swapped gates feeds the other side), so its offset (mirror mismatch) lands on N_P and N_N alike
*   and the differential integral does not see it: the servo's null is the output's true zero.
* - Fast settle (FS high): two rhigh resistors R_FS (10 Mohm) from OUTP to N_P and OUTN to N_N, switched at both ends,
*   and the OTAs' tail four times larger: w_u = 1/(R_FS C_I), f_hp about 2.6 kHz (hpf bench, fs_corner_hz at tt),
*   16,000 times the normal corner. A resistor is linear over the output's whole range, so the start-up (the output
*   at a rail, 1.1 V differential rather than 100 x 50 mV) is not slew-limited: 57 nA, H settled about 0.6 ms after
*   the output comes up, inside FS's 40 periods (1 ms). No current is spent on FS outside FS. When FS falls with
*   the 2 kHz tone on, the integrator keeps what it held at that instant (its tone part at a 2.6 kHz corner is about
*   0.6 of the tone's input-referred millivolt, times 12.5 on H): a DC step at the output of tens of mV that the
*   0.15 Hz corner then removes in seconds; the gain row's window sees a DC offset, not a distortion.
* - Output chopper: TGs from HP/HN onto DP/DN, in step with CH1 (PH1: DP = HP, DN = HN; PH2 crossed).
*
* Noise (DR31). The transconductor's noise reaches the input shaped by f_hp/f (an integrator's input). The OTAs' own
* input noise is not shaped: it sits on H, and H's baseband noise reaches the input times C_D/C_S = 0.08 (H is the
* servo's state, chopped onto GN in step with CH1, so its baseband lands in band). The noise bench counts the servo's
* devices at baseband (benches/noise.sp): at tt the OTAs give 84 nV/rtHz over 0.1 to 2 kHz and 550 at 10 Hz (their
* mirror loads' and input pairs' flicker, about 35 nV of thermal): far over the noise row. H must deliver each
* chopping edge's charge (C_D V_D, 52 nA at 50 mV) with an impedance low at baseband, so its noise is its driver's;
* a driver with 6 nV of room at ff needs about 60 nV/rtHz on H, some 0.5 uA in its input pair against this budget's
* 0.15 uW (doc/design-note.md, "The electrode-offset servo"; doc/failures/servo-driver-noise.md).
* Power: OTAs 2 x (15 + 7.5 + 75) nA, transconductors 2 x 2.2 nA, inverters: about 200 nA, 0.24 uW at 1.2 V (op).
* Area of the integrating capacitors: 2 x 40 pF, 2 x 5 x 5329 um^2 = 0.053 mm^2 (budget 0.06 mm^2).
* Ports: VDD VSS, OUTP OUTN (the amplifier's outputs, sensed), DP DN (C_D's far plates, driven), PH1 PH2 RRLP (the
* clocks), FS (fast settle), NB (the mirror tree's NMOS bias: 100 nA a w=0.5u l=8u unit), VCM (vdd/2: the OTAs'
* reference and the dump of the transconductors' unused segments).
.subckt dsl VDD VSS OUTP OUTN DP DN PH1 PH2 RRLP FS NB VCM

* ---- clock inverters -------------------------------------------------------------------------------------------------
XI1N ph1b  PH1  VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum inverter: PH1B for the TGs' PMOS halves
XI1P ph1b  PH1  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI2N ph2b  PH2  VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ PH2B
XI2P ph2b  PH2  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI3N rrlpb RRLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ RRLPB
XI3P rrlpb RRLP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI4N fsb   FS   VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ FSB
XI4P fsb   FS   VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* ---- the switched element: chopped, duty-cycled transconductors and the FS resistors, into N_P and N_N ---------------
* (its own subcircuit, so that benches/measure/hpf.py can run it alone with N held, for its equivalent value)
XSW VDD VSS OUTP OUTN NP NN PH1 PH2 ph1b ph2b RRLP rrlpb FS fsb NB VCM dsl_sw

* ---- the integrators' reference VR: VCM through a switched-capacitor low-pass ------------------------------------------
* VCM carries a few mV of the 2 kHz tone (4 mV at tt with the output's common mode), and each OTA's N follows its
* reference: with 50 mV of electrode offset the two OTAs sit at H levels 0.6 V apart and follow it unequally, 1 mV of
* differential on H at 2 kHz, +0.6 dB of gain through C_D (signoff sim edo at tt, build/edo_tt5). C_SR 50 fF moves
* between VCM (PH1) and VR (PH2) into C_R 5 pF: a 64 Hz low-pass (f_CH C_SR / (2 pi C_R)), 30 times down at 2 kHz; no
* current flows out of VR but the OTAs' gate leakage (pA: mV across the switched capacitor's 500 Mohm, common to both).
* During FS a TG ties VR to VCM (FS comes after PRE; the low-pass then holds VR where FS left it).
XVS1N csr PH1  VCM VSS sg13_lv_nmos w=0.15u l=0.13u  $ PH1: C_SR to VCM (minimum TG)
XVS1P csr ph1b VCM VDD sg13_lv_pmos w=0.15u l=0.13u
XVS2N csr PH2  VR  VSS sg13_lv_nmos w=0.15u l=0.13u  $ PH2: C_SR to VR
XVS2P csr ph2b VR  VDD sg13_lv_pmos w=0.15u l=0.13u
XVF1N VCM FS   VR  VSS sg13_lv_nmos w=0.3u  l=0.13u  $ FS: VR on VCM directly (its 2.5 ms time constant would
XVF1P VCM fsb  VR  VDD sg13_lv_pmos w=0.3u  l=0.13u  $ leave VR at 0 V after power-up: build/edo_tt6)
XCSR  csr VSS cap_cmim w=5.8u  l=5.8u                $ C_SR, 50 fF
XCR   VR  VSS cap_cmim w=57.7u l=57.7u               $ C_R, 5 pF

* ---- the two integrators: OTA (N inverting, VR non-inverting) with C_I from H to N -------------------------------------
XOTP VDD VSS NP VR HP NB FS dsl_ota
XOTN VDD VSS NN VR HN NB FS dsl_ota
* C_I 40 pF a side: five 8 pF units (73 um, the PCell's largest), top plate on N (its substrate parasitic on H, the
* driven side). 2 x 40 pF = 0.053 mm^2: the area budget's 0.06 mm^2 less the room for the units' spacing.
XCIP1 NP HP cap_cmim w=73u l=73u  $ C_I, P side, unit 1 of 5: f_u = 2 g_eff/(2 pi C_I) = 0.031 Hz, f_hp = 0.25 Hz at tt
XCIP2 NP HP cap_cmim w=73u l=73u
XCIP3 NP HP cap_cmim w=73u l=73u
XCIP4 NP HP cap_cmim w=73u l=73u
XCIP5 NP HP cap_cmim w=73u l=73u
XCIN1 NN HN cap_cmim w=73u l=73u  $ C_I, N side
XCIN2 NN HN cap_cmim w=73u l=73u
XCIN3 NN HN cap_cmim w=73u l=73u
XCIN4 NN HN cap_cmim w=73u l=73u
XCIN5 NN HN cap_cmim w=73u l=73u
* C_H: 30 pF between HP and HN (four 7.5 pF units, antiparallel halves): each chopping edge takes C_D V_D from one H
* and gives it to the other; 30 pF keeps that step to 22 mV at 50 mV (8 x that at the output before the OTAs restore
* it); the OTAs' second pole, gm_CS/(2 pi 2 C_H) = 4.5 kHz, sits 2 times over their unity gain.
XCH1 HP HN cap_cmim w=70.7u l=70.7u  $ C_H, 7.5 pF
XCH2 HN HP cap_cmim w=70.7u l=70.7u
XCH3 HP HN cap_cmim w=70.7u l=70.7u
XCH4 HN HP cap_cmim w=70.7u l=70.7u

* ---- output chopper: PH1 DP = HP, DN = HN; PH2 crossed ------------------------------------------------------------------
* TGs into C_D (1.04 pF to GN): R_on of a few kohm settles in ns; at 0.23 to 0.85 V (ss) both halves conduct.
XCD1N HP PH1  DP VSS sg13_lv_nmos w=1u l=0.13u  $ PH1: HP -> DP (as CH1 puts INP on XP)
XCD1P HP ph1b DP VDD sg13_lv_pmos w=2u l=0.13u
XCD2N HN PH1  DN VSS sg13_lv_nmos w=1u l=0.13u  $ PH1: HN -> DN
XCD2P HN ph1b DN VDD sg13_lv_pmos w=2u l=0.13u
XCD3N HP PH2  DN VSS sg13_lv_nmos w=1u l=0.13u  $ PH2: HP -> DN
XCD3P HP ph2b DN VDD sg13_lv_pmos w=2u l=0.13u
XCD4N HN PH2  DP VSS sg13_lv_nmos w=1u l=0.13u  $ PH2: HN -> DP
XCD4P HN ph2b DP VDD sg13_lv_pmos w=2u l=0.13u
.ends dsl

* ======================================================================================================================
* dsl_sw: the servo's switched element: input chopper, the two duty-cycled transconductors with their steering and
* output chopper, and the fast-settle resistors; its outputs are the integrators' inputs N_P and N_N
* ======================================================================================================================
.subckt dsl_sw VDD VSS OUTP OUTN NP NN PH1 PH2 ph1b ph2b RRLP rrlpb FS fsb NB VCM
* ---- input chopper: PH1 ca = OUTP, cb = OUTN; PH2 crossed --------------------------------------------------------------
* Minimum TGs: they drive the transconductors' gates only (about 20 fF).
XCI1N ca PH1  OUTP VSS sg13_lv_nmos w=0.15u l=0.13u  $ PH1: OUTP -> ca
XCI1P ca ph1b OUTP VDD sg13_lv_pmos w=0.15u l=0.13u
XCI2N cb PH1  OUTN VSS sg13_lv_nmos w=0.15u l=0.13u  $ PH1: OUTN -> cb
XCI2P cb ph1b OUTN VDD sg13_lv_pmos w=0.15u l=0.13u
XCI3N ca PH2  OUTN VSS sg13_lv_nmos w=0.15u l=0.13u  $ PH2: OUTN -> ca
XCI3P ca ph2b OUTN VDD sg13_lv_pmos w=0.15u l=0.13u
XCI4N cb PH2  OUTP VSS sg13_lv_nmos w=0.15u l=0.13u  $ PH2: OUTP -> cb
XCI4P cb ph2b OUTP VDD sg13_lv_pmos w=0.15u l=0.13u

* ---- the two duty-cycled transconductors (A: gates ca/cb, pulse to N_P in PH1; B: gates swapped, to N_N in PH1) -------
* The output current of the one-unit segment, I_1/16 - I_2/16, leaves node Q toward N when (gate 1 - gate 2) > 0.
XGMA VDD VSS ca cb qa NB VCM dsl_gm
XGMB VDD VSS cb ca qb NB VCM dsl_gm
* steering: Q into R during RRLP, into VCM otherwise (two series TGs, RRLPB and FSB, so that FS also leaves Q on R)
XSA1N qa   RRLP  ra  VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum TGs: least charge injected into N (CM: both N alike)
XSA1P qa   rrlpb ra  VDD sg13_lv_pmos w=0.15u l=0.13u
XSA2N qa   FS    ra  VSS sg13_lv_nmos w=0.15u l=0.13u  $ FS: the segment joins continuously (its g: 1e-4 of R_FS's)
XSA2P qa   fsb   ra  VDD sg13_lv_pmos w=0.15u l=0.13u
XDA1N qa   rrlpb da1 VSS sg13_lv_nmos w=0.15u l=0.13u  $ dump: Q to VCM while RRLP and FS are low (Q stays at N's level)
XDA1P qa   RRLP  da1 VDD sg13_lv_pmos w=0.15u l=0.13u
XDA2N da1  fsb   VCM VSS sg13_lv_nmos w=0.15u l=0.13u
XDA2P da1  FS    VCM VDD sg13_lv_pmos w=0.15u l=0.13u
XSB1N qb   RRLP  rb  VSS sg13_lv_nmos w=0.15u l=0.13u  $ cell B: the same steering
XSB1P qb   rrlpb rb  VDD sg13_lv_pmos w=0.15u l=0.13u
XSB2N qb   FS    rb  VSS sg13_lv_nmos w=0.15u l=0.13u
XSB2P qb   fsb   rb  VDD sg13_lv_pmos w=0.15u l=0.13u
XDB1N qb   rrlpb db1 VSS sg13_lv_nmos w=0.15u l=0.13u
XDB1P qb   RRLP  db1 VDD sg13_lv_pmos w=0.15u l=0.13u
XDB2N db1  fsb   VCM VSS sg13_lv_nmos w=0.15u l=0.13u
XDB2P db1  FS    VCM VDD sg13_lv_pmos w=0.15u l=0.13u
* output chopper of the transconductors: A's pulse to N_P in PH1 (T/4) and to N_N in PH2 (3T/4); B's the other way
XOA1N ra   PH1   NP  VSS sg13_lv_nmos w=0.15u l=0.13u
XOA1P ra   ph1b  NP  VDD sg13_lv_pmos w=0.15u l=0.13u
XOA2N ra   PH2   NN  VSS sg13_lv_nmos w=0.15u l=0.13u
XOA2P ra   ph2b  NN  VDD sg13_lv_pmos w=0.15u l=0.13u
XOB1N rb   PH1   NN  VSS sg13_lv_nmos w=0.15u l=0.13u
XOB1P rb   ph1b  NN  VDD sg13_lv_pmos w=0.15u l=0.13u
XOB2N rb   PH2   NP  VSS sg13_lv_nmos w=0.15u l=0.13u
XOB2P rb   ph2b  NP  VDD sg13_lv_pmos w=0.15u l=0.13u

* ---- fast settle: R_FS from each output to its N, switched at both ends by FS ------------------------------------------
* 10 Mohm (rhigh w=0.5u, 2 x 1700 um: 6800 squares at 1360 ohm/sq, about 9 % more at the op as the core's resistors
* read): f_hp = 8/(2 pi R_FS C_I) = 3.2 kHz at tt, 2.9 times under the OTAs' unity gain in FS (9 kHz: their FS
* current, dsl_ota). 32 Mohm (1 kHz) was too slow: from a saturated output (1.1 V differential, not 100 x 50 mV) H
* moved at 0.45 V/ms and reached -0.41 V of the -0.62 V needed when FS ended (signoff sim edo at tt, build/edo_tt1).
* TGs at both ends: with FS low the resistor floats and its body pumps nothing.
XFP1N OUTP FS  fp1 VSS sg13_lv_nmos w=0.3u l=0.13u   $ in series with 10 Mohm: any R_on will do
XFP1P OUTP fsb fp1 VDD sg13_lv_pmos w=0.3u l=0.13u
XRFP1 fp1  fpm VSS     rhigh        w=0.5u l=1700u   $ R_FS, first half
XRFP2 fpm  fp2 VSS     rhigh        w=0.5u l=1700u   $ R_FS, second half
XFP2N fp2  FS  NP  VSS sg13_lv_nmos w=0.3u l=0.13u
XFP2P fp2  fsb NP  VDD sg13_lv_pmos w=0.3u l=0.13u
XFN1N OUTN FS  fn1 VSS sg13_lv_nmos w=0.3u l=0.13u
XFN1P OUTN fsb fn1 VDD sg13_lv_pmos w=0.3u l=0.13u
XRFN1 fn1  fnm VSS     rhigh        w=0.5u l=1700u
XRFN2 fnm  fn2 VSS     rhigh        w=0.5u l=1700u
XFN2N fn2  FS  NN  VSS sg13_lv_nmos w=0.3u l=0.13u
XFN2P fn2  fsb NN  VDD sg13_lv_pmos w=0.3u l=0.13u

.ends dsl_sw

* ======================================================================================================================
* dsl_gm: the duty-cycled transconductor: a 5-transistor cell (NMOS pair) with its output branch split 1:31
* ======================================================================================================================
* Tail 2.2 nA: eleven NMOS of w=0.15u l=10u in series on NB (W/L 1/733 against the NB unit's 1/16 at 100 nA; l kept at
* the models' 10 um and stacked). Each side 1.1 nA, deep weak inversion: gm = I/(n U_T), about 30 nS at 27 C. The
* output branch (M2 and the PMOS mirror's output) is 32 units: one unit's current reaches Q (steered to N), the other
* 31 go to VCM at the same drain voltage, so Q carries gm/32 (with 1:15 the hpf bench read 0.66 Hz at ff_1v32_70c).
* The pair's units are narrow and long (w=0.15u l=10u, 32 of them: W/L 0.48 in all) so that V_GS at 1.1 nA keeps M2's
* V_DS (VCM less the pair's source) in saturation at ff_1v32_70c: with w=8u l=2u the source sat 0.1 V under VCM there,
* M2 in triode, and the switched run read no conductance (build/hpf_ff2). A PMOS pair with an NMOS mirror (tried next)
* failed at ff the other way: a w=16u l=4u NMOS diode at 1.1 nA sits at V_GS about 0 and its mirror's off-current,
* 81 nA at 70 C, pulled VCM to 0.18 V in the frozen op (build/hpf_ff5). The PMOS mirror here: 32 units of w=0.25u
* l=8u. Current out of Q: (I_1 - I_2)/32, positive when G1 > G2.
.subckt dsl_gm VDD VSS G1 G2 Q NB VCM
XT01 t   NB t1  VSS sg13_lv_nmos w=0.15u l=10u  $ tail stack, 1 of 11: 2.2 nA
XT02 t1  NB t2  VSS sg13_lv_nmos w=0.15u l=10u
XT03 t2  NB t3  VSS sg13_lv_nmos w=0.15u l=10u
XT04 t3  NB t4  VSS sg13_lv_nmos w=0.15u l=10u
XT05 t4  NB t5  VSS sg13_lv_nmos w=0.15u l=10u
XT06 t5  NB t6  VSS sg13_lv_nmos w=0.15u l=10u
XT07 t6  NB t7  VSS sg13_lv_nmos w=0.15u l=10u
XT08 t7  NB t8  VSS sg13_lv_nmos w=0.15u l=10u
XT09 t8  NB t9  VSS sg13_lv_nmos w=0.15u l=10u
XT10 t9  NB t10 VSS sg13_lv_nmos w=0.15u l=10u
XT11 t10 NB VSS VSS sg13_lv_nmos w=0.15u l=10u
XM1  d   G1 t   VSS sg13_lv_nmos w=4.8u  l=10u  $ input, mirror side: 32 units of w=0.15u
XM2A Q   G2 t   VSS sg13_lv_nmos w=0.15u l=10u  $ input, output side: the one unit that reaches Q
XM2B VCM G2 t   VSS sg13_lv_nmos w=4.65u l=10u  $ input, output side: the 31 units dumped into VCM
XPD  d   d  VDD VDD sg13_lv_pmos w=8u    l=8u   $ mirror diode: 32 units of w=0.25u
XPA  Q   d  VDD VDD sg13_lv_pmos w=0.25u l=8u   $ mirror output: the one unit
XPB  VCM d  VDD VDD sg13_lv_pmos w=7.75u l=8u   $ mirror output: the 31 units
.ends dsl_gm

* ======================================================================================================================
* dsl_ota: the integrators' two-stage OTA (N inverting, R non-inverting, output H)
* ======================================================================================================================
* Stage 1: NMOS pair (w=4u l=2u, 8 um^2 for flicker) on a 15 nA tail (two NB-unit slices of w=0.15u l=8u in series),
* PMOS mirror load; gm1 = 7.5 nA/(n U_T) = 0.22 uS. Stage 2, push-pull: a PMOS common source on the mirror's output
* node X (w=9.3u, 9.3 times the load, 70 nA at X's balanced level) and an NMOS sink driven by a copy of M1's current
* (XL3 into the diode XND, the sink 10 times it: 75 nA at balance, up to 150 nA when N rises). The H that receives the
* chopping edges' charge (the lower one) must sink it: 52 nA at 50 mV of electrode offset, 57 nA with the MIM at
* +10 %. A fixed 70 nA sink (the first cut) left 18 nA to restore C_H's step after each edge: the OTA slewed, N left
* VCM by tens of mV for a millisecond after FS and the output rang (signoff sim edo at tt, build/edo_tt4); the
* push-pull sink doubles at no quiescent cost. C_c 15 pF from X to H: unity gain gm1/(2 pi C_c) = 2.3 kHz, under the
* output pole (about 4 kHz with the differential load 2 C_H). Inverting input: N (the stage's mirror side), so that H
* falls when N rises. With FS high the tail grows four times (a switched NB slice), and with it the sink (through
* M1's copy) and the CS current: unity gain 9 kHz for the FS loop's 3.2 kHz.
.subckt dsl_ota VDD VSS N R H NB FS
XTA  tt  NB ta  VSS sg13_lv_nmos w=0.15u l=8u   $ tail, 30 nA slice
XTB  ta  NB VSS VSS sg13_lv_nmos w=0.15u l=8u   $ tail, second slice in series: 15 nA
XTF  tt  NB tf  VSS sg13_lv_nmos w=0.23u l=8u   $ FS: 46 nA more tail (4 times): unity gain 9 kHz during FS
XTFS tf  FS VSS VSS sg13_lv_nmos w=1u    l=0.13u $ its switch (mV of drop)
XM1  d   N  tt  VSS sg13_lv_nmos w=4u    l=2u   $ input (inverting), 7.5 nA, weak inversion
XM2  x   R  tt  VSS sg13_lv_nmos w=4u    l=2u   $ input (non-inverting), on VCM
XL1  d   d  VDD VDD sg13_lv_pmos w=1u    l=4u   $ mirror diode
XL2  x   d  VDD VDD sg13_lv_pmos w=1u    l=4u   $ mirror output
XCS  H   x  VDD VDD sg13_lv_pmos w=9.3u  l=4u   $ output, common source: 70 nA at X's balanced level
XL3  e   d  VDD VDD sg13_lv_pmos w=1u    l=4u   $ copy of M1's current (the mirror diode's), 7.5 nA
XND  e   e  VSS VSS sg13_lv_nmos w=0.15u l=8u   $ its NMOS diode
XSK  H   e  VSS VSS sg13_lv_nmos w=1.5u  l=8u   $ output sink, 10 times M1's current: 75 nA at balance, up to 150 nA
XCC1 x   H  cap_cmim w=57.7u l=57.7u            $ C_c, 5 pF, 1 of 3 (15 pF)
XCC2 x   H  cap_cmim w=57.7u l=57.7u
XCC3 x   H  cap_cmim w=57.7u l=57.7u
.ends dsl_ota
