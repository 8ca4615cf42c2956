* kedra_core: the input core of kedra, the part that is drawn.
* CH1, C_S, C_F, CH3, the push-pull NMOS/PMOS pair with its NMOS tail, C_INT, the four switched rhigh resistors
* (GN from the RRL OTA's VGN-centred pair RRP/RRN, GP from its VBP-centred pair RPP/RPN), the PRE precharge
* switches, CH2 and the clock inverters. Follows the push-pull LNIA with capacitor-reuse RRL of Hu, Lin, Gupta,
* "A 197.1-uW Wireless Sensor SoC With an Energy-Efficient Analog Front-End and a Harmonic Injection-Locked OOK TX",
* IEEE TCSI 2021, section III-B (Fig. 4a); changes are in docs/design-note.md.
*
* Ports
*   VDD VSS          supply
*   INP INN          differential input (common mode vdd/2 from the source)
*   FBP FBN          feedback from the amplifier output (kedra ties FBP=OUTP, FBN=OUTN)
*   O1P O1N          first-stage output (before CH2): to the RRL OTA and CMFB1
*   A2P A2N          CH2 output: to amp2's INP/INN
*   RRP RRN          RRL OTA output centred on VGN (corrects GN)
*   RPP RPN          RRL OTA output centred on VBP (corrects GP)
*   VBP VGN          gate biases from the bias block (PRE targets)
*   CMC1             tail gate, driven by CMFB1 (nominal level NB: the tail is 60 NMOS units)
*   PH1 PH2          chopping clocks, non-overlapping, PH1 high in the first half period
*   RRLP             RRL sampling pulses (50 ns at T/4 and 3T/4)
*   PRE              precharge, high for the first two periods after power-up
*   GNP GNN GPP GPN  the pair's gates, for the op-based benches only (kedra leaves them internal)
*
* Signs (PH1): INP -> C_S -> GNP -> O1P (inverted) -> A2N -> amp2 -> OUTN -> FBN -> C_F -> GNP: negative feedback,
* and OUTP-OUTN = +(C_S/C_F)(INP-INN). PH2 crosses CH1, CH2 and CH3 together.
.subckt kedra_core VDD VSS INP INN FBP FBN O1P O1N A2P A2N RRP RRN RPP RPN VBP VGN CMC1 PH1 PH2 RRLP PRE
+ GNP GNN GPP GPN

* ---- clock inverters (minimum sg13_lv inverters; they drive only switch gates) ----
XI1N PH1B PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ inverter: PH1B for the PMOS halves of the TGs
XI1P PH1B PH1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI2N PH2B PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ inverter: PH2B
XI2P PH2B PH2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI3N RRLPB RRLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ inverter: RRLPB for the PMOS GP switches
XI3P RRLPB RRLP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI4N PREB PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ inverter: PREB for the PMOS GP precharge switches
XI4P PREB PRE VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* ---- CH1: input chopper, transmission gates at vdd/2. Wn=8u Wp=16u l=0.13u: R_on 530 ohm at tt, 200 at ff/70C
* (4.2 and 3.5 nV/rtHz differential; budget 700 ohm, 5.2 nV), 4.5 kohm at ss/0C where the mid-rail gap is widest
* and kT is lowest (11 nV). Larger switches inject more charge (offset budget 8 uV).
XC1AN INP PH1 XP VSS sg13_lv_nmos w=8u l=0.13u      $ PH1: INP -> XP
XC1AP INP PH1B XP VDD sg13_lv_pmos w=16u l=0.13u
XC1BN INN PH1 XN VSS sg13_lv_nmos w=8u l=0.13u      $ PH1: INN -> XN
XC1BP INN PH1B XN VDD sg13_lv_pmos w=16u l=0.13u
XC1CN INP PH2 XN VSS sg13_lv_nmos w=8u l=0.13u      $ PH2: INP -> XN
XC1CP INP PH2B XN VDD sg13_lv_pmos w=16u l=0.13u
XC1DN INN PH2 XP VSS sg13_lv_nmos w=8u l=0.13u      $ PH2: INN -> XP
XC1DP INN PH2B XP VDD sg13_lv_pmos w=16u l=0.13u

* ---- C_S and C_F from one 101 fF unit (cap_cmim 8.165u x 8.165u): C_S = 100 units, C_F = 1 unit (gain 100).
* Top plate (PLUS) on GN, bottom plate on the low-impedance chopper side.
XCSP GNP XP cap_cmim w=8.165u l=8.165u m=100         $ C_S 10.1 pF: sets the noise divider (C_S+C_F+C_par)/C_S
XCSN GNN XN cap_cmim w=8.165u l=8.165u m=100
XCFP GNP YP cap_cmim w=8.165u l=8.165u               $ C_F 101 fF: one unit, gain C_S/C_F = 100
XCFN GNN YN cap_cmim w=8.165u l=8.165u

* ---- CH3: feedback chopper at the output (vdd/2 +- 0.2 V) into C_F; small TGs (101 fF load)
XC3AN FBN PH1 YP VSS sg13_lv_nmos w=1u l=0.13u      $ PH1: FBN -> YP
XC3AP FBN PH1B YP VDD sg13_lv_pmos w=2u l=0.13u
XC3BN FBP PH1 YN VSS sg13_lv_nmos w=1u l=0.13u      $ PH1: FBP -> YN
XC3BP FBP PH1B YN VDD sg13_lv_pmos w=2u l=0.13u
XC3CN FBN PH2 YN VSS sg13_lv_nmos w=1u l=0.13u      $ PH2: FBN -> YN
XC3CP FBN PH2B YN VDD sg13_lv_pmos w=2u l=0.13u
XC3DN FBP PH2 YP VSS sg13_lv_nmos w=1u l=0.13u      $ PH2: FBP -> YP
XC3DP FBP PH2B YP VDD sg13_lv_pmos w=2u l=0.13u

* ---- push-pull pair: 3 uA a side (6 uA with the tail). NMOS w=27u l=4u: gm/ID 23 at 110 nA/um (tables, L=4u),
* 69 uS, gm/gds 55 at VDS 0.6 V (36 at the 0.3 V it sees: A1 = Gm/(gds_n+gds_p) about 70); PMOS w=128u l=2u:
* gm/ID 25 at 23 nA/um, 75 uS, gm/gds 640; 256 um^2, since its flicker at f_CH matched its thermal noise at half
* that area (noise bench). Gm = gm_N + gm_P C_INT/(C_INT+C_P2) about 135 uS a side.
XMNP O1P GNP TAIL VSS sg13_lv_nmos w=27u l=4u ng=2  $ input NMOS, side P
XMNN O1N GNN TAIL VSS sg13_lv_nmos w=27u l=4u ng=2  $ input NMOS, side N
XMPP O1P GPP VDD VDD sg13_lv_pmos w=128u l=2u ng=8  $ input PMOS, side P (gate through C_INT)
XMPN O1N GPN VDD VDD sg13_lv_pmos w=128u l=2u ng=8  $ input PMOS, side N
* tail: 60 NMOS units (w=0.5u l=8u each) in one device, 6 uA at CMC1 = NB; VDS 0.2 V (VGN's lift) against a
* VDSsat of about 0.13 V at gm/ID 15
XMT TAIL CMC1 VSS VSS sg13_lv_nmos w=30u l=8u ng=6   $ tail, 60 units
* C_INT couples the PMOS gates to GN (and is the RRL's integrating capacitor): 100 units, 10 pF a side, so that
* C_INT/(C_INT+C_P2) = 0.9 with the 1.1 pF of the PMOS gate, and GP's node, loaded by C_INT in series with GN,
* is low enough in impedance at f_CH that R_eff's and the gate current's noise there stay small (noise bench).
* Top plate on GP (its parasitic C_P2 divides the PMOS gm), bottom plate on GN.
XCIP GPP GNP cap_cmim w=8.165u l=8.165u m=100        $ C_INT 10 pF
XCIN GPN GNN cap_cmim w=8.165u l=8.165u m=100

* ---- switched resistors: rhigh 790 kohm (w=0.5u l=267u, 580 sq) with the switch at the gate end. Each 10 ns pulse
* moves C_sw = t_p/R + C_R,end = 12.7 fF + 12.7 fF (half the body, 0.0475 fF per um of length): 267 um is the
* length that minimises C_sw for 10 ns. A pulse pair every period (M = 1) gives R_eff = M/(2 f_CH C_sw) = 1.0 Gohm
* and per-period means free of the between-pulse drift that gate leakage causes (docs/failures/rrl-pulse-every-5.md).
* GN sits near VGN (0.45 V at tt, 0.60 V at ss/0C): transmission gates, since at ss an NMOS alone is nearly off
* with the body effect (chop at ss: ripple 62 uV with NMOS switches, docs/failures/gn-switch-at-ss.md); the PMOS
* half carries it at ss. GP sits near VBP (vdd - 0.4 V): PMOS switches, w=1u for R_on well under R at ss.
XRGNP RRP RGNP VSS rhigh w=0.5u l=267u              $ 790 kohm, RRL to GNP
XSGNP RGNP RRLP GNP VSS sg13_lv_nmos w=0.5u l=0.13u
XSGNPP RGNP RRLPB GNP VDD sg13_lv_pmos w=0.5u l=0.13u
XRGNN RRN RGNN VSS rhigh w=0.5u l=267u              $ 790 kohm, RRL to GNN
XSGNN RGNN RRLP GNN VSS sg13_lv_nmos w=0.5u l=0.13u
XSGNNP RGNN RRLPB GNN VDD sg13_lv_pmos w=0.5u l=0.13u
XRGPP RPP RGPP VSS rhigh w=0.5u l=267u              $ 790 kohm, RRL (VBP-centred) to GPP
XSGPP RGPP RRLPB GPP VDD sg13_lv_pmos w=1u l=0.13u
XRGPN RPN RGPN VSS rhigh w=0.5u l=267u              $ 790 kohm, RRL (VBP-centred) to GPN
XSGPN RGPN RRLPB GPN VDD sg13_lv_pmos w=1u l=0.13u

* ---- PRE: precharge GN to VGN and GP to VBP for the first two periods (DR1)
XPGNP VGN PRE GNP VSS sg13_lv_nmos w=1u l=0.13u     $ transmission gates, as the RRL switches on GN: well under
XPGNPP VGN PREB GNP VDD sg13_lv_pmos w=1u l=0.13u   $ VGN's 700 kohm at every corner; injection about 1 fC,
XPGNN VGN PRE GNN VSS sg13_lv_nmos w=1u l=0.13u     $ 0.1 mV on 10 pF, and the halves' charges partly cancel
XPGNNP VGN PREB GNN VDD sg13_lv_pmos w=1u l=0.13u
XPGPP VBP PREB GPP VDD sg13_lv_pmos w=0.3u l=0.13u
XPGPN VBP PREB GPN VDD sg13_lv_pmos w=0.3u l=0.13u

* ---- CH2: output chopper of stage 1, into amp2's gates; small TGs (no DC current)
XC2AN O1P PH1 A2N VSS sg13_lv_nmos w=1u l=0.13u     $ PH1: O1P -> A2N
XC2AP O1P PH1B A2N VDD sg13_lv_pmos w=2u l=0.13u
XC2BN O1N PH1 A2P VSS sg13_lv_nmos w=1u l=0.13u     $ PH1: O1N -> A2P
XC2BP O1N PH1B A2P VDD sg13_lv_pmos w=2u l=0.13u
XC2CN O1P PH2 A2P VSS sg13_lv_nmos w=1u l=0.13u     $ PH2: O1P -> A2P
XC2CP O1P PH2B A2P VDD sg13_lv_pmos w=2u l=0.13u
XC2DN O1N PH2 A2N VSS sg13_lv_nmos w=1u l=0.13u     $ PH2: O1N -> A2N
XC2DP O1N PH2B A2N VDD sg13_lv_pmos w=2u l=0.13u

* ---- wire loads, estimated until the core is drawn: routing and MIM bottom plates (about 0.0065 fF/um^2 of
* Metal5 over 3,300 um^2 for C_INT), removed when the layout key is added
CWGNP GNP VSS 60f   $ wire load
CWGNN GNN VSS 60f   $ wire load
CWGPP GPP VSS 30f   $ wire load
CWGPN GPN VSS 30f   $ wire load
CWO1P O1P VSS 20f   $ wire load
CWO1N O1N VSS 20f   $ wire load
CWXP XP VSS 70f     $ wire load
CWXN XN VSS 70f     $ wire load
.ends kedra_core
