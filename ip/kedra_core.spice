* ======================================================================================================================
* kedra_core.spice: drawn input core: choppers, C_S/C_F, push-pull pair, RRL switches
* ======================================================================================================================
* Follows the push-pull LNIA with capacitor-reuse RRL of Hu, Lin, Gupta, IEEE TCSI 2021, section III-B (Fig. 4a);
* the changes are in doc/design-note.md (full reference in doc/blocks.md).
.subckt kedra_core VDD VSS INP INN FBP FBN O1P O1N A2P A2N RRP RRN RPP RPN VBP VGN PBT CMC1 PH1 PH2 RRLP PRE
+ GNP GNN GPP GPN BST BOP BON DP DN

* ---- clock inverters -------------------------------------------------------------------------------------------------
* Minimum sg13_lv inverters: they drive only switch gates.
XI1N PH1B  PH1  VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ inverter: PH1B for the PMOS halves of the TGs
XI1P PH1B  PH1  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI2N PH2B  PH2  VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ inverter: PH2B
XI2P PH2B  PH2  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI3N RRLPB RRLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ inverter: RRLPB for the PMOS halves of the RRL switches
XI3P RRLPB RRLP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI4N PREB  PRE  VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ inverter: PREB for the PMOS halves of the PRE switches
XI4P PREB  PRE  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI5N BSTB  BST  VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ inverter: BSTB for the PMOS halves of the boost's gates
XI5P BSTB  BST  VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* ---- CH1: input chopper ----------------------------------------------------------------------------------------------
* Transmission gates at vdd/2. Wn=8u Wp=16u l=0.13u: R_on 530 ohm at tt, 200 at ff/70C (4.2 and 3.5 nV/rtHz
* differential; budget 700 ohm, 5.2 nV), 4.5 kohm at ss/0C where the mid-rail gap is widest and kT is lowest (11 nV).
* Larger switches inject more charge (offset budget 8 uV).
XC1AN INP PH1  XP VSS sg13_lv_nmos w=8u  l=0.13u  $ PH1: INP -> XP
XC1AP INP PH1B XP VDD sg13_lv_pmos w=16u l=0.13u
XC1BN INN PH1  XN VSS sg13_lv_nmos w=8u  l=0.13u  $ PH1: INN -> XN
XC1BP INN PH1B XN VDD sg13_lv_pmos w=16u l=0.13u
XC1CN INP PH2  XN VSS sg13_lv_nmos w=8u  l=0.13u  $ PH2: INP -> XN
XC1CP INP PH2B XN VDD sg13_lv_pmos w=16u l=0.13u
XC1DN INN PH2  XP VSS sg13_lv_nmos w=8u  l=0.13u  $ PH2: INN -> XP
XC1DP INN PH2B XP VDD sg13_lv_pmos w=16u l=0.13u

* ---- C_S, C_F and the servo's C_D -----------------------------------------------------------------------------------
* From one 129.5 fF unit (cap_cmim 9.24u x 9.24u: 1.5 fF/um^2 and 0.04 fF/um of edge): C_S = 100 units, C_F = 1 unit
* (gain 100), C_D = 8 units. The unit is 28 % larger than step 3's 101 fF so that C_D's 1.04 pF on GN costs the noise
* divider nothing against step 3 (DR30). Top plate (PLUS) on GN, bottom plate on the low-impedance side.
XCSP GNP XP cap_cmim w=9.24u l=9.24u m=100  $ C_S 12.95 pF: sets the noise divider (C_S+C_F+C_D+C_par)/C_S
XCSN GNN XN cap_cmim w=9.24u l=9.24u m=100
XCFP GNP YP cap_cmim w=9.24u l=9.24u        $ C_F 129.5 fF: one unit, gain C_S/C_F = 100
XCFN GNN YN cap_cmim w=9.24u l=9.24u
* C_D: +-50 mV of electrode offset needs C_D = C_S x 50 mV / V_D, V_D the servo's linear differential drive at
* ss_1v08_0c (each side 0.15 to 0.93 V: V_D = 0.78 V), so at least 0.83 pF = 6.4 units. 8 units (1.04 pF) need only
* 0.62 V of it (80 %, each side 0.23 to 0.85 V), the margin for a servo output stage not yet designed (step 5); the
* eighth unit costs about 0.6 % of GN's divider (GN's total about 20 pF with C_INT's series share), and the noise row
* holds with it at every corner on the schematic with step 3's wiring estimated (doc/design-note.md, "Boost and C_D").
XCDP GNP DP cap_cmim w=9.24u l=9.24u m=8    $ C_D 1.04 pF: 50 mV at the input is 0.62 V differential from the servo
XCDN GNN DN cap_cmim w=9.24u l=9.24u m=8    $ (step 5), chopped in step with CH1; tied to VCM until then

* ---- CH3: feedback chopper -------------------------------------------------------------------------------------------
* At the output (vdd/2 +- 0.2 V), into C_F; small TGs (101 fF load).
XC3AN FBN PH1  YP VSS sg13_lv_nmos w=1u l=0.13u  $ PH1: FBN -> YP
XC3AP FBN PH1B YP VDD sg13_lv_pmos w=2u l=0.13u
XC3BN FBP PH1  YN VSS sg13_lv_nmos w=1u l=0.13u  $ PH1: FBP -> YN
XC3BP FBP PH1B YN VDD sg13_lv_pmos w=2u l=0.13u
XC3CN FBN PH2  YN VSS sg13_lv_nmos w=1u l=0.13u  $ PH2: FBN -> YN
XC3CP FBN PH2B YN VDD sg13_lv_pmos w=2u l=0.13u
XC3DN FBP PH2  YP VSS sg13_lv_nmos w=1u l=0.13u  $ PH2: FBP -> YP
XC3DP FBP PH2B YP VDD sg13_lv_pmos w=2u l=0.13u

* ---- push-pull pair --------------------------------------------------------------------------------------------------
* 3.6 uA a side, set by the PMOS tail (7.2 uA). NMOS w=30u l=4u: 120 nA/um, gm/ID about 23 (tables, L=4u), about
* 80 uS; PMOS w=128u l=2u: 28 nA/um, gm/ID about 24, about 87 uS, 256 um^2 so that its flicker at f_CH stays under its
* thermal noise. Gm = gm_N + gm_P C_INT/(C_INT+C_P2) about 165 uS a side. The PMOS pair sits in its own well on the
* tail node PS (no body effect; its well does not load VDD).
XMNP O1P GNP TAIL VSS sg13_lv_nmos w=30u  l=4u ng=2  $ input NMOS, side P
XMNN O1N GNN TAIL VSS sg13_lv_nmos w=30u  l=4u ng=2  $ input NMOS, side N
XMPP O1P GPP PS   PS  sg13_lv_pmos w=128u l=2u ng=8  $ input PMOS, side P (gate through C_INT)
XMPN O1N GPN PS   PS  sg13_lv_pmos w=128u l=2u ng=8  $ input PMOS, side N
* ---- PMOS tail -------------------------------------------------------------------------------------------------------
* Sets the stage-1 current from the mirror tree (PBT), so that GP's common mode, which gate current through R_eff
* moves, no longer sets the current (DR12). 72 units of w=1.33u l=2u (one unit 100 nA at PBT) in one device:
* 75 nA/um, gm/ID about 20, V_DSsat about 0.1 V for the 0.15 V it is given at ss_1v08_0c.
XMPT PS PBT VDD VDD sg13_lv_pmos w=96u l=2u ng=8  $ PMOS tail, 7.2 uA
* ---- NMOS tail -------------------------------------------------------------------------------------------------------
* 72 NMOS units (w=0.5u l=8u each, 100 nA at NB) in one device; CMFB1 trims it to the PMOS tail's current with O1's
* common mode at VCM. V_DS 0.2 V (VGN's lift) against a V_DSsat of about 0.13 V at gm/ID 15.
XMT TAIL CMC1 VSS VSS sg13_lv_nmos w=36u l=8u ng=6  $ NMOS tail, 72 units
* ---- C_INT -----------------------------------------------------------------------------------------------------------
* Couples the PMOS gates to GN (and is the RRL's integrating capacitor): 20 units of 1 pF a side, so that
* C_INT/(C_INT+C_P2) = 0.95 with the 1.1 pF of the PMOS gate, and GP's node, loaded by C_INT in series with GN, is low
* in impedance at f_CH, where R_eff's and the gate current's noise land (DR17: 22.9 against 23.8 nV/rtHz at ff with
* 20 pF against 10 pF). Top plate on GN, bottom plate (its substrate parasitic, about 0.01 fF/um^2) on GP: there it
* adds to GP's 5 pF (gate and Miller) and costs 1 % of gm_P, where on GN it would add to the noise divider's C_par
* (about 130 fF against C_S's 10 pF).
XCIP GNP GPP cap_cmim w=25.8u l=25.8u m=20  $ C_INT 20 pF
XCIN GNN GPN cap_cmim w=25.8u l=25.8u m=20

* ---- switched resistors (RRL) ----------------------------------------------------------------------------------------
* Switched at both ends: rhigh w=0.5u l=588u, 1.90 Mohm at tt (an op of the kit's rhigh, 0.1 V across; it was sized
* with 1.74 Mohm, 1360 ohm/sq over the drawn width), a pulse pair every period (M = 1). Each 24.4 ns pulse moves
* C_sw = t_p/R + C_body/4 = 12.8 + 14.0 fF: the body's two halves equalise between pulses and are charged apart again
* at each pulse (one switched end would pump C_body/2); 588 um made C_sw least for 24.4 ns with 1.74 Mohm.
* R_eff = 1/(2 f_CH C_sw) = 466 Mohm (446 Mohm with 1.74 Mohm: the frozen benches keep 446, the noisier side). A pair every second period (L = 300 um, 720 Mohm) met DR17's 600 Mohm
* but not the settle row at ff_1v32_70c: the gates' tunnelling current between pairs made a sawtooth that moved the
* per-period residual by +-4 to 5.5 % against its 5 % band (doc/failures/rrl-pair-every-second-period.md); R_eff's
* noise at 446 Mohm is in the noise row. GN sits near VGN (0.45 V at tt, 0.60 V at ss/0C) and GP near VBP (0.45 to
* 0.8 V): transmission gates on both.
XSGNPA RRP   RRLP  RGNPA VSS sg13_lv_nmos w=0.5u l=0.13u  $ RRL end, RRL to GNP
XSGNPB RRP   RRLPB RGNPA VDD sg13_lv_pmos w=0.5u l=0.13u
XRGNP  RGNPA RGNPB VSS       rhigh        w=0.5u l=588u   $ 1.74 Mohm
XSGNPC RGNPB RRLP  GNP   VSS sg13_lv_nmos w=0.5u l=0.13u  $ gate end
XSGNPD RGNPB RRLPB GNP   VDD sg13_lv_pmos w=0.5u l=0.13u
XSGNNA RRN   RRLP  RGNNA VSS sg13_lv_nmos w=0.5u l=0.13u  $ RRL to GNN
XSGNNB RRN   RRLPB RGNNA VDD sg13_lv_pmos w=0.5u l=0.13u
XRGNN  RGNNA RGNNB VSS       rhigh        w=0.5u l=588u
XSGNNC RGNNB RRLP  GNN   VSS sg13_lv_nmos w=0.5u l=0.13u
XSGNND RGNNB RRLPB GNN   VDD sg13_lv_pmos w=0.5u l=0.13u
XSGPPA RPP   RRLP  RGPPA VSS sg13_lv_nmos w=0.5u l=0.13u  $ RRL (VBP-centred) to GPP
XSGPPB RPP   RRLPB RGPPA VDD sg13_lv_pmos w=0.5u l=0.13u
XRGPP  RGPPA RGPPB VSS       rhigh        w=0.5u l=588u
XSGPPC RGPPB RRLP  GPP   VSS sg13_lv_nmos w=0.5u l=0.13u
XSGPPD RGPPB RRLPB GPP   VDD sg13_lv_pmos w=0.5u l=0.13u
XSGPNA RPN   RRLP  RGPNA VSS sg13_lv_nmos w=0.5u l=0.13u  $ RRL (VBP-centred) to GPN
XSGPNB RPN   RRLPB RGPNA VDD sg13_lv_pmos w=0.5u l=0.13u
XRGPN  RGPNA RGPNB VSS       rhigh        w=0.5u l=588u
XSGPNC RGPNB RRLP  GPN   VSS sg13_lv_nmos w=0.5u l=0.13u
XSGPND RGPNB RRLPB GPN   VDD sg13_lv_pmos w=0.5u l=0.13u

* ---- PRE: precharge switches -----------------------------------------------------------------------------------------
* Precharge GN to VGN and GP to VBP for the first four periods (DR1, DR20); transmission gates on both (DR18: VBP falls
* to about 0.45 V at ss with the tail's drop), well under VGN's 700 kohm at every corner; injection about 1 fC, 0.1 mV
* on 10 pF, and the halves' charges partly cancel.
XPGNP  VGN PRE  GNP VSS sg13_lv_nmos w=1u l=0.13u
XPGNPP VGN PREB GNP VDD sg13_lv_pmos w=1u l=0.13u
XPGNN  VGN PRE  GNN VSS sg13_lv_nmos w=1u l=0.13u
XPGNNP VGN PREB GNN VDD sg13_lv_pmos w=1u l=0.13u
XPGPP  VBP PRE  GPP VSS sg13_lv_nmos w=1u l=0.13u
XPGPPP VBP PREB GPP VDD sg13_lv_pmos w=1u l=0.13u
XPGPN  VBP PRE  GPN VSS sg13_lv_nmos w=1u l=0.13u
XPGPNP VBP PREB GPN VDD sg13_lv_pmos w=1u l=0.13u

* ---- CH2: output chopper of stage 1 ----------------------------------------------------------------------------------
* Into amp2's gates; small TGs (no DC current).
XC2AN O1P PH1  A2N VSS sg13_lv_nmos w=1u l=0.13u  $ PH1: O1P -> A2N
XC2AP O1P PH1B A2N VDD sg13_lv_pmos w=2u l=0.13u
XC2BN O1N PH1  A2P VSS sg13_lv_nmos w=1u l=0.13u  $ PH1: O1N -> A2P
XC2BP O1N PH1B A2P VDD sg13_lv_pmos w=2u l=0.13u
XC2CN O1P PH2  A2P VSS sg13_lv_nmos w=1u l=0.13u  $ PH2: O1P -> A2P
XC2CP O1P PH2B A2P VDD sg13_lv_pmos w=2u l=0.13u
XC2DN O1N PH2  A2N VSS sg13_lv_nmos w=1u l=0.13u  $ PH2: O1N -> A2N
XC2DP O1N PH2B A2N VDD sg13_lv_pmos w=2u l=0.13u

* ---- boost: C_B from the output onto the X nodes, chopped in step with CH1 (BST high) ---------------------------------
* The chopped C_S draws 2 f_CH (C_S + C_p) of charge a volt from the source; C_B returns it from the output, whose chopped
* image has the input's sign and G = C_S/C_F times its size: C_B (G - 1) = C_S + C_p cancels it. Loop gain with the
* inputs open T = G C_B / (C_S + C_p + C_B): C_B is one unit and a matched trim for about 0.93 (at most 0.95, DR29);
* the source's charge a volt falls from C_S + C_p to C_S + C_p - (G - 1) C_B: |zin| 13.4 Mohm at tt against 0.93
* unboosted. T follows the MIM corner (+-10 %) against C_p's wiring and junctions, which do not scale: ss reads 4 %
* above ff (benches/boost.sp). C_B's bottom plate is on Z, the driven side, so its substrate parasitic loads the
* output, not X. BST low opens the series gates and C_B hangs from X on a floating node.
XBSPN BOP   BST  BQP VSS sg13_lv_nmos w=1u l=0.13u  $ BST: BOP -> BQP (the output, vdd/2 +- 0.2 V)
XBSPP BOP   BSTB BQP VDD sg13_lv_pmos w=2u l=0.13u
XBSNN BON   BST  BQN VSS sg13_lv_nmos w=1u l=0.13u  $ BST: BON -> BQN
XBSNP BON   BSTB BQN VDD sg13_lv_pmos w=2u l=0.13u
XCBAN BQP   PH1  ZP  VSS sg13_lv_nmos w=1u l=0.13u  $ PH1: BQP -> ZP (as CH1 puts INP on XP)
XCBAP BQP   PH1B ZP  VDD sg13_lv_pmos w=2u l=0.13u
XCBBN BQN   PH1  ZN  VSS sg13_lv_nmos w=1u l=0.13u  $ PH1: BQN -> ZN
XCBBP BQN   PH1B ZN  VDD sg13_lv_pmos w=2u l=0.13u
XCBCN BQP   PH2  ZN  VSS sg13_lv_nmos w=1u l=0.13u  $ PH2: BQP -> ZN
XCBCP BQP   PH2B ZN  VDD sg13_lv_pmos w=2u l=0.13u
XCBDN BQN   PH2  ZP  VSS sg13_lv_nmos w=1u l=0.13u  $ PH2: BQN -> ZP
XCBDP BQN   PH2B ZP  VDD sg13_lv_pmos w=2u l=0.13u
XCBP  XP    ZP   cap_cmim w=9.24u l=9.24u           $ C_B: one unit, matched to C_S and C_F
XCBN  XN    ZN   cap_cmim w=9.24u l=9.24u
* The trim, fitted on the drawn core's extraction (boost and electrode benches at three corners, trims of 2.1, 2.5,
* 2.8 and 3.1 um: doc/design-note.md, "Boost and C_D"): T rises 0.0064 a fF and is highest at ss, where the input
* also draws the most (C_S +10 %), and |zin| at 2 kHz is held under 1/(2 pi 2 kHz C_par) by the 5 to 6 pF that the
* output's lag behind the input leaves in quadrature. 2.5 um keeps T at most 0.944 (ss); |zin| is 8.4/8.2/8.4 Mohm
* at tt/ss/ff on trap (under 10: signoff/pending). On the schematic alone T is 1.10 (doc/failures/boost-latch-schematic.md).
XCBTP XP    ZP   cap_cmim w=2.5u  l=2.5u            $ C_B trim 9.8 fF (C_B 139.3 fF): T 0.935/0.944/0.917 (boost bench)
XCBTN XN    ZN   cap_cmim w=2.5u  l=2.5u

.ends kedra_core
