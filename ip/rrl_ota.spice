* rrl_ota: kedra ripple-reduction-loop amplifier (chopped, single stage, two output pairs)
*
* .subckt rrl_ota VDD VSS INP INN OUTP OUTN VGN OPP OPN VBP PH1 PH2 NB PB
*   INP/INN   input, the stage-1 output O1 (CM 0.5 to 0.7 V); gates only, no DC current.
*   OUTP/OUTN output pair centred on VGN: OUTP-OUTN = +A_RRL*(INP-INN), A_RRL about 0.6.
*   VGN       reference for OUTP/OUTN (0.2 to 0.5 V); drives gates only, no DC current.
*   OPP/OPN   output pair centred on VBP: OPP-OPN = +A_RRL*(INP-INN).
*   VBP       reference for OPP/OPN (about vdd-0.4 V); drives gates only, no DC current.
*   PH1/PH2   non-overlapping chopper clocks, 0/vdd; PH1 straight, PH2 crossed (input and both outputs).
*   NB        NMOS mirror gate (unit w=0.5u l=8u = 100 nA); two units in series give the 50 nA tail.
*   PB        PMOS mirror gate (unit w=1.5u l=8u = 100 nA); two units in series feed SRC_G (50 nA).
*   Supply current 0.140 uA tt, 0.136 ss, 0.148 ff (budget 0.3 uA), clock inverters included.
*   Measured (benches/blocks/rrl_ota_offset.sp): A_RRL 0.541/0.528/0.540 (OUT) and 0.584/0.590/0.577
*   (OP) at tt/ff/ss; output CM within 0.4 mV of VGN/VBP; pulse-pair offset < 1.3 uV for a 5 mV
*   internal offset.
*
* How it works. Between the input chopper and the two output choppers sits a transconductor with
* diode loads. The NMOS input pair is split into 5 equal fingers a side: 4 drain into their own
* side's load and 1 into the other side's, so each load carries the same DC but only 3/5 of the
* differential current. All devices are in weak inversion, where gm/ID is the same for the NMOS
* inputs and the PMOS diode loads, so A = 0.6 * (gm/ID)in/(gm/ID)load is a device ratio.
*  - OP pair (VBP): PMOS diode loads XB/YB from node SRCP. A flipped-voltage-follower loop sets SRCP:
*    PMOS copies of the two loads (gates XB, YB) are compared with a PMOS replica whose gate is VBP,
*    all on the same source SRCP, through an NMOS 4T cascode mirror; the shunt PMOS XSP closes the
*    loop, so the loads' mean gate voltage equals VBP (PMOS on a common source: V_DS-insensitive).
*  - OUT pair (VGN): PMOS copies of the B loads feed NMOS mirrors that sink the same ratioed currents
*    from XG/YG, loaded by PMOS diodes from SRCG. SRCG is fed by a PB current source and an NMOS
*    shunt closes the same comparison against a PMOS replica with its gate at VGN.
*  - Choppers: transmission gates, PH1 straight, PH2 crossed, at the input and at both output pairs,
*    so the cell's own offset alternates between the T/4 and 3T/4 samples and cancels in their average.
*  - Differential MIM capacitors after the output choppers (3.4 pF a pair) keep a 60 fF charge-share
*    under 1 % at every corner; each output also has 0.15 pF to VSS for the common mode.
* Sizes are from build/tables (tt unless said): "density" below is drain current per W/L square.
* Ratioed PMOS are built from one unit each (B: w=2u l=2u, G: w=1u l=1u) so narrow-width effects
* cancel in the ratios; m= copies share a mismatch draw, which is harmless here (all inside choppers).

.subckt rrl_ota VDD VSS INP INN OUTP OUTN VGN OPP OPN VBP PH1 PH2 NB PB

* ---- clock inverters (make PH1B, PH2B for the PMOS halves of the transmission gates)
XI1P ph1b PH1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u   $ min-size inverter, drives 6 TG PMOS gates
XI1N ph1b PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ min-size inverter
XI2P ph2b PH2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u   $ min-size inverter
XI2N ph2b PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ min-size inverter

* ---- input chopper: PH1 ip=INP im=INN; PH2 ip=INN im=INP (gates only: R_on irrelevant, small for injection)
XCI1N ip  PH1  INP VSS sg13_lv_nmos w=0.3u l=0.13u  $ TG, min size: drives only gate capacitance
XCI1P ip  ph1b INP VDD sg13_lv_pmos w=0.3u l=0.13u  $ TG PMOS half (CM 0.5-0.7 V needs both halves)
XCI2N im PH1  INN VSS sg13_lv_nmos w=0.3u l=0.13u  $ TG
XCI2P im ph1b INN VDD sg13_lv_pmos w=0.3u l=0.13u  $ TG
XCI3N ip  PH2  INN VSS sg13_lv_nmos w=0.3u l=0.13u  $ TG
XCI3P ip  ph2b INN VDD sg13_lv_pmos w=0.3u l=0.13u  $ TG
XCI4N im PH2  INP VSS sg13_lv_nmos w=0.3u l=0.13u  $ TG
XCI4P im ph2b INP VDD sg13_lv_pmos w=0.3u l=0.13u  $ TG

* ---- tail: two NB units in series = 50 nA (total current budget 0.3 uA)
XMT1 tailm NB VSS   VSS sg13_lv_nmos w=0.5u l=8u     $ NB unit (100 nA), stacked -> 50 nA
XMT2 tail  NB tailm VSS sg13_lv_nmos w=0.5u l=8u     $ NB unit, second of the stack

* ---- input pair: 5 fingers a side, 5 nA each, W/L=1 -> 5 nA/sq: deep weak inversion, gm/ID ~30
*      (tables L=2: gm/ID 23 at 198 nA/um; 2.5 nA/um is far below), so gm/ID tracks the PMOS loads.
*      4 fingers to the own side, 1 crossed: differential current 3/5 of gm*vid -> A = 0.6.
XMP1 xb ip  tail VSS sg13_lv_nmos w=2u l=2u m=4      $ 4 straight fingers, side P (offset chopped)
XMP2 yb ip  tail VSS sg13_lv_nmos w=2u l=2u          $ 1 crossed finger, side P
XMN1 yb im tail VSS sg13_lv_nmos w=2u l=2u m=4      $ 4 straight fingers, side N
XMN2 xb im tail VSS sg13_lv_nmos w=2u l=2u          $ 1 crossed finger, side N

* ---- OP pair (VBP): PMOS diode loads on SRCP, 25 nA at W/L=8 -> 3 nA/sq, gm/ID ~30 (weak inv.),
*      V_SG ~0.23 V tt / 0.29 ss / 0.14 ff, so SRCP = VBP+V_SG stays >= 0.1 V below VDD at every corner.
XLB1 xb xb srcp srcp sg13_lv_pmos w=2u l=2u m=8        $ load, gm = 25nA*30 = 0.75 uS (1.3 MOhm)
XLB2 yb yb srcp srcp sg13_lv_pmos w=2u l=2u m=8        $ load
* CM sense: copies of the loads (1/8 each) against a replica (1/4) with its gate at VBP
XCB1 eb  xb  srcp srcp sg13_lv_pmos w=2u l=2u        $ 1/8 copy of XLB1, same density
XCB2 eb  yb  srcp srcp sg13_lv_pmos w=2u l=2u        $ 1/8 copy of XLB2
XRB  drb VBP srcp srcp sg13_lv_pmos w=2u l=2u m=2       $ replica, 1/4 of a load: equal density when CM = VBP
* NMOS 4T cascode mirror eb -> drb (6 nA): eb sits near 0.3 V, drb near 0.6 V; the cascode makes the
* bottom devices see the same V_DS (NMOS DIBL is about 2 mV of V_GS per 100 mV at L=8, i.e. ~6 % of
* current, which would be a 2 mV CM error; measured mirror error now < 1 %)
XEBT eb   eb  eba  VSS sg13_lv_nmos w=0.3u l=40u      $ 4T cascode mirror eb -> drb (6 nA). Top: 850 nA/sq so V_GS >= 5 UT even at ff
XEBB eba  eba VSS  VSS sg13_lv_nmos w=0.5u l=16u      $ diode stack bottom (moderate density: eb <= 0.6 V at ss, under SRCP-0.3)
XDBT drb  eb  dba  VSS sg13_lv_nmos w=0.3u l=40u      $ output cascode: holds dba = eba, so the bottoms match
XDBB dba  eba VSS  VSS sg13_lv_nmos w=0.5u l=16u       $ output bottom (V_DS equal to the diode's in any region)
* shunt of the flipped voltage follower: supplies all of SRCP (~90 nA)
XSP  srcp drb VDD VDD sg13_lv_pmos w=0.5u l=16u      $ FVF shunt, ~90 nA at 6x a PB unit's density: V_SG ~0.5 tt/0.42 ff puts drb >= 0.15 V under SRCP (XRB saturated)
XCCB drb VSS cap_cmim w=6u l=6u                      $ 54 fF: dominant pole of the CM loop; holds XSP on at power-up

* ---- OUT pair (VGN): copy the B-load currents (1/2) into NMOS mirrors sinking from XG/YG
XGC1 qx xb srcp srcp sg13_lv_pmos w=2u l=2u m=4         $ 1/2 copy of XLB1: 12.5 nA with the signal ratio
XGC2 qy yb srcp srcp sg13_lv_pmos w=2u l=2u m=4         $ 1/2 copy of XLB2
* NMOS mirrors at 12.5 nA, W/L 1/48 (0.6 uA/sq): V_GS ~0.25 tt/0.15 ff, near XG's V_DS (VGN)
XQX qx qx VSS VSS sg13_lv_nmos w=0.5u l=24u          $ diode; long: V_GS near VGN level, ratio by V_DS match
XQY qy qy VSS VSS sg13_lv_nmos w=0.5u l=24u          $ diode
XSX xg qx VSS VSS sg13_lv_nmos w=0.5u l=24u          $ sink from XG, 1:1
XSY yg qy VSS VSS sg13_lv_nmos w=0.5u l=24u          $ sink from YG, 1:1
* G loads: PMOS diodes on SRCG, 12.5 nA at W/L=8 (1.6 nA/sq, weak inversion like the B loads); the
* small unit (w=1u l=1u) keeps the gate capacitance on XG/YG low: each chopper swap shares it with the
* output capacitors, which costs gain (0.57 DC -> 0.54 chopped)
XLG1 xg xg srcg srcg sg13_lv_pmos w=1u l=1u m=8         $ load, gm ~0.37 uS (2.7 MOhm)
XLG2 yg yg srcg srcg sg13_lv_pmos w=1u l=1u m=8         $ load
XCG1 eg  xg  srcg srcg sg13_lv_pmos w=1u l=1u        $ 1/8 copy of XLG1
XCG2 eg  yg  srcg srcg sg13_lv_pmos w=1u l=1u        $ 1/8 copy of XLG2
XRG  drg VGN srcg srcg sg13_lv_pmos w=1u l=1u m=2       $ replica, gate at VGN
XEG  eg   eg  VSS  VSS sg13_lv_nmos w=0.3u l=40u      $ mirror eg -> drg (3 nA), diode; 400 nA/sq: V_GS >= 4.5 UT at ff (saturated)
XDG  drg  eg  VSS  VSS sg13_lv_nmos w=0.3u l=40u      $ mirror output; its V_DS = drg = V_GS of the shunt below
* SRCG (VGN+V_SG, 0.4 to 0.7 V) fed by two PB units in series (50 nA > 31 nA demand);
* an NMOS shunt with its gate at drg takes the rest (~19 nA)
XPG1 pgm  PB VDD VDD sg13_lv_pmos w=1.5u l=8u        $ PB unit, stacked -> 50 nA
XPG2 srcg PB pgm VDD sg13_lv_pmos w=1.5u l=8u        $ PB unit, second of the stack
XSG  srcg drg VSS VSS sg13_lv_nmos w=0.3u l=40u m=5  $ shunt, 5 mirror units for ~17 nA: same density as XEG, so drg = eg and the mirror matches
XCCG drg VSS cap_cmim w=6u l=6u                      $ 54 fF: dominant pole of the G CM loop

* ---- output chopper, OP pair: PH1 OPP=yb OPN=xb; PH2 OPP=xb OPN=yb
XCB1N OPP PH1  yb VSS sg13_lv_nmos w=0.3u l=0.13u    $ TG in series with ~1 MOhm: R_on irrelevant
XCB1P OPP ph1b yb VDD sg13_lv_pmos w=0.3u l=0.13u    $ TG
XCB2N OPN PH1  xb VSS sg13_lv_nmos w=0.3u l=0.13u    $ TG
XCB2P OPN ph1b xb VDD sg13_lv_pmos w=0.3u l=0.13u    $ TG
XCB3N OPP PH2  xb VSS sg13_lv_nmos w=0.3u l=0.13u    $ TG
XCB3P OPP ph2b xb VDD sg13_lv_pmos w=0.3u l=0.13u    $ TG
XCB4N OPN PH2  yb VSS sg13_lv_nmos w=0.3u l=0.13u    $ TG
XCB4P OPN ph2b yb VDD sg13_lv_pmos w=0.3u l=0.13u    $ TG
* ---- output chopper, OUT pair: PH1 OUTP=yg OUTN=xg; PH2 OUTP=xg OUTN=yg
XCG1N OUTP PH1  yg VSS sg13_lv_nmos w=0.3u l=0.13u   $ TG
XCG1P OUTP ph1b yg VDD sg13_lv_pmos w=0.3u l=0.13u   $ TG
XCG2N OUTN PH1  xg VSS sg13_lv_nmos w=0.3u l=0.13u   $ TG
XCG2P OUTN ph1b xg VDD sg13_lv_pmos w=0.3u l=0.13u   $ TG
XCG3N OUTP PH2  xg VSS sg13_lv_nmos w=0.3u l=0.13u   $ TG
XCG3P OUTP ph2b xg VDD sg13_lv_pmos w=0.3u l=0.13u   $ TG
XCG4N OUTN PH2  yg VSS sg13_lv_nmos w=0.3u l=0.13u   $ TG
XCG4P OUTN ph2b yg VDD sg13_lv_pmos w=0.3u l=0.13u   $ TG

* ---- output capacitors (after the choppers: the DC output does not toggle)
XCOB1 OPP OPN cap_cmim w=45u l=25u                   $ 1.69 pF, two antiparallel halves = 3.4 pF differential
XCOB2 OPN OPP cap_cmim w=45u l=25u                   $ 60 fF share: 0.82 % tt, 0.92 % at cap_bcs (< 1 %)
XCOG1 OUTP OUTN cap_cmim w=45u l=25u                 $ same for the OUT pair
XCOG2 OUTN OUTP cap_cmim w=45u l=25u                 $
XCBP OPP  VSS cap_cmim w=10u l=10u                   $ 150 fF CM hold during chopper dead time
XCBN OPN  VSS cap_cmim w=10u l=10u                   $
XCGP OUTP VSS cap_cmim w=10u l=10u                   $
XCGN OUTN VSS cap_cmim w=10u l=10u                   $

.ends rrl_ota
