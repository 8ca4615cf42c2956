* ======================================================================================================================
* rrl_ota.spice: chopped ripple-reduction-loop amplifier with two output pairs
* ======================================================================================================================
.subckt rrl_ota VDD VSS INP INN OUTP OUTN VGN OPP OPN VBP PH1 PH2 NB PB

* ---- clock inverters -------------------------------------------------------------------------------------------------
XI1P ph1b PH1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ min-size inverter, drives the PMOS halves of 6 TGs
XI1N ph1b PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ min-size inverter
XI2P ph2b PH2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ min-size inverter
XI2N ph2b PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ min-size inverter

* ---- input chopper: PH1 ip=INP im=INN; PH2 crossed (gates only) ------------------------------------------------------
XCI1N ip PH1  INP VSS sg13_lv_nmos w=0.3u l=0.13u  $ TG, min size: drives only gate capacitance
XCI1P ip ph1b INP VDD sg13_lv_pmos w=0.3u l=0.13u  $ TG PMOS half (CM 0.5-0.7 V needs both halves)
XCI2N im PH1  INN VSS sg13_lv_nmos w=0.3u l=0.13u  $ TG
XCI2P im ph1b INN VDD sg13_lv_pmos w=0.3u l=0.13u  $ TG
XCI3N ip PH2  INN VSS sg13_lv_nmos w=0.3u l=0.13u  $ TG
XCI3P ip ph2b INN VDD sg13_lv_pmos w=0.3u l=0.13u  $ TG
XCI4N im PH2  INP VSS sg13_lv_nmos w=0.3u l=0.13u  $ TG
XCI4P im ph2b INP VDD sg13_lv_pmos w=0.3u l=0.13u  $ TG

* ---- tail and input pair ---------------------------------------------------------------------------------------------
XMT tail NB VSS  VSS sg13_lv_nmos w=0.5u l=8u  $ one NB unit: 100 nA tail (50 nA a side); V_DS >= 0.25 V (ss)
XMP xb   ip tail VSS sg13_lv_nmos w=1u   l=4u  $ W/L 1/4, 200 nA/sq: gm/ID 26.5 tt (V_GS 0.29 V at ss lifts V_DS to 0.2 V at VBP 0.45)
XMN yb   im tail VSS sg13_lv_nmos w=1u   l=4u  $ same, side N (its offset is chopped)

* ---- fixed sources ---------------------------------------------------------------------------------------------------
* Each takes 20 nA of its side's 50 nA, so the B load carries f ~0.6 of the pair current.
XSX1 sx1 PB VDD VDD sg13_lv_pmos w=1.5u l=8u  $ PB unit; five in series = 20 nA (1/5 of a unit)
XSX2 sx2 PB sx1 VDD sg13_lv_pmos w=1.5u l=8u  $ PB unit of the stack
XSX3 sx3 PB sx2 VDD sg13_lv_pmos w=1.5u l=8u  $ PB unit of the stack
XSX4 sx4 PB sx3 VDD sg13_lv_pmos w=1.5u l=8u  $ PB unit of the stack
XSX5 xb  PB sx4 VDD sg13_lv_pmos w=1.5u l=8u  $ last unit of the stack; V_SD = VDD-VBP >= 0.45 V
XSY1 sy1 PB VDD VDD sg13_lv_pmos w=1.5u l=8u  $ same stack, side N
XSY2 sy2 PB sy1 VDD sg13_lv_pmos w=1.5u l=8u  $ PB unit of the stack
XSY3 sy3 PB sy2 VDD sg13_lv_pmos w=1.5u l=8u  $ PB unit of the stack
XSY4 sy4 PB sy3 VDD sg13_lv_pmos w=1.5u l=8u  $ PB unit of the stack
XSY5 yb  PB sy4 VDD sg13_lv_pmos w=1.5u l=8u  $ PB unit of the stack

* ---- B loads (OP pair, centred on VBP) and the G path (OUT pair, centred on VGN) -------------------------------------
XLB1 xb xb srcp srcp sg13_lv_pmos w=2u    l=1u   m=4  $ B load, 31 nA at W/L 8 (4 nA/sq, gm/ID 31 tt): 1/gm ~1 Mohm; 8 um^2 keeps xb small
XLB2 yb yb srcp srcp sg13_lv_pmos w=2u    l=1u   m=4  $ B load, side N
XGC1 qx xb srcp srcp sg13_lv_pmos w=2u    l=1u        $ 1/4 copy of XLB1 (one of its four units): 8 nA
XGC2 qy yb srcp srcp sg13_lv_pmos w=2u    l=1u        $ 1/4 copy of XLB2
XQX  qx qx VSS  VSS  sg13_lv_nmos w=0.15u l=8u        $ diode, 8 nA at 430 nA/sq: V_GS >= 0.1 V at ff, 1.2 um^2 so qx settles in ~0.1 us
XQY  qy qy VSS  VSS  sg13_lv_nmos w=0.15u l=8u        $ diode, side N
XKX  xg qx VSS  VSS  sg13_lv_nmos w=0.15u l=8u   m=3  $ x3 sink from xg (~25 nA); V_DS = VGN >= 0.2 V
XKY  yg qy VSS  VSS  sg13_lv_nmos w=0.15u l=8u   m=3  $ x3 sink from yg
XTX  xg PB VDD  VDD  sg13_lv_pmos w=0.15u l=40u       $ ~2 nA fixed source: the G loads carry ~0.9 of the sink, +10 % G gain (ff: QX near 3 UT)
XTY  yg PB VDD  VDD  sg13_lv_pmos w=0.15u l=40u       $ same, side N
XLG1 xg xg srcg srcg sg13_lv_pmos w=2u    l=0.5u m=4  $ G load, ~22 nA at W/L 16 (deep WI): low V_SG keeps SRCG <= VDD-0.17 V at ss, VGN 0.6
XLG2 yg yg srcg srcg sg13_lv_pmos w=2u    l=0.5u m=4  $ G load, side N

* ---- B CM loop -------------------------------------------------------------------------------------------------------
* Mean V_SG of the sense pair (gates OPP/OPN) = replica's (gate VBP), so CM(OP) = VBP. The currents and voltages of the
* CM loops' comments are the op of benches/blocks/rrl_ota_start.sp (the bias block's VGN and VBP, inputs at vdd/2).
XFP  srcp PB  VDD  VDD  sg13_lv_pmos w=1.65u l=8u   $ feed, 1.1 PB units: 116 (ss) to 126 nA (ff) in the op, of which XSP takes 40 to 42
XCB1 ebt  OPP srcp srcp sg13_lv_pmos w=10u   l=20u  $ CM sense at the output (after the chopper): 200 um^2, sigma(VT) 0.16 mV
XCB2 ebt  OPN srcp srcp sg13_lv_pmos w=10u   l=20u  $ CM sense, OPN
XRB1 drt  VBP srcp srcp sg13_lv_pmos w=10u   l=20u  $ replica, gate at VBP; equal to a sense device
XRB2 drt  VBP srcp srcp sg13_lv_pmos w=10u   l=20u  $ replica, second half
XEBT ebt  ebt eb   VSS  sg13_lv_nmos w=1.1u  l=8u   $ 4T cascode top (diode): holds drb = eb, so DIBL leaves the ratio
XDBT drt  ebt drb  VSS  sg13_lv_nmos w=1.1u  l=8u   $ 4T cascode top, output side
XEB1 eb   eb  eb1  VSS  sg13_lv_nmos w=1.1u  l=36u  $ mirror diode: 6 units in series, W/L 0.005, 238 um^2 (sigma 0.25 mV), 1 uA/sq
XEB2 eb1  eb  eb2  VSS  sg13_lv_nmos w=1.1u  l=36u  $ unit of the 6-unit stack
XEB3 eb2  eb  eb3  VSS  sg13_lv_nmos w=1.1u  l=36u  $ unit of the 6-unit stack
XEB4 eb3  eb  eb4  VSS  sg13_lv_nmos w=1.1u  l=36u  $ unit of the 6-unit stack
XEB5 eb4  eb  eb5  VSS  sg13_lv_nmos w=1.1u  l=36u  $ unit of the 6-unit stack
XEB6 eb5  eb  VSS  VSS  sg13_lv_nmos w=1.1u  l=36u  $ unit of the 6-unit stack
XDB1 drb  eb  db1  VSS  sg13_lv_nmos w=1.1u  l=36u  $ mirror output: same 6-unit stack
XDB2 db1  eb  db2  VSS  sg13_lv_nmos w=1.1u  l=36u  $ unit of the 6-unit stack
XDB3 db2  eb  db3  VSS  sg13_lv_nmos w=1.1u  l=36u  $ unit of the 6-unit stack
XDB4 db3  eb  db4  VSS  sg13_lv_nmos w=1.1u  l=36u  $ unit of the 6-unit stack
XDB5 db4  eb  db5  VSS  sg13_lv_nmos w=1.1u  l=36u  $ unit of the 6-unit stack
XDB6 db5  eb  VSS  VSS  sg13_lv_nmos w=1.1u  l=36u  $ unit of the 6-unit stack
XSP1 srcp drt sp1  VSS  sg13_lv_nmos w=0.15u l=40u  $ NMOS shunt of the CM loop, W/L 0.002: DRT 0.46 (ff) to 0.58 V (ss); 12 um^2 only (gate leakage at 70 C)
XSP2 sp1  drt VSS  VSS  sg13_lv_nmos w=0.15u l=40u  $ shunt, second unit
XCCB drt  VSS           cap_cmim     w=6u    l=6u   $ 54 fF: dominant pole of the B CM loop

* ---- G CM loop: the same against VGN ---------------------------------------------------------------------------------
XFG  srcg PB   VDD  VDD  sg13_lv_pmos w=1.275u l=8u   $ feed, 0.85 PB unit: 90 (ss) to 102 nA (ff) in the op, of which XSG takes 47 to 53
XCG1 eg   OUTP srcg srcg sg13_lv_pmos w=10u    l=20u  $ CM sense at the output, as XCB1
XCG2 eg   OUTN srcg srcg sg13_lv_pmos w=10u    l=20u  $ CM sense, OUTN
XRG1 drg  VGN  srcg srcg sg13_lv_pmos w=10u    l=20u  $ replica, gate at VGN
XRG2 drg  VGN  srcg srcg sg13_lv_pmos w=10u    l=20u  $ replica, second half
XEG1 eg   eg   eg1  VSS  sg13_lv_nmos w=1.1u   l=36u  $ mirror diode, as XEB1; no cascode: SRCG is only ~0.33 V at ff, VGN 0.2
XEG2 eg1  eg   eg2  VSS  sg13_lv_nmos w=1.1u   l=36u  $ unit of the 6-unit stack
XEG3 eg2  eg   eg3  VSS  sg13_lv_nmos w=1.1u   l=36u  $ unit of the 6-unit stack
XEG4 eg3  eg   eg4  VSS  sg13_lv_nmos w=1.1u   l=36u  $ unit of the 6-unit stack
XEG5 eg4  eg   eg5  VSS  sg13_lv_nmos w=1.1u   l=36u  $ unit of the 6-unit stack
XEG6 eg5  eg   VSS  VSS  sg13_lv_nmos w=1.1u   l=36u  $ unit of the 6-unit stack
XDG1 drg  eg   dg1  VSS  sg13_lv_nmos w=1.1u   l=36u  $ mirror output: DRG sits 0.12 V above EG at each corner (op); six l=36u units in series
XDG2 dg1  eg   dg2  VSS  sg13_lv_nmos w=1.1u   l=36u  $ unit of the 6-unit stack
XDG3 dg2  eg   dg3  VSS  sg13_lv_nmos w=1.1u   l=36u  $ unit of the 6-unit stack
XDG4 dg3  eg   dg4  VSS  sg13_lv_nmos w=1.1u   l=36u  $ unit of the 6-unit stack
XDG5 dg4  eg   dg5  VSS  sg13_lv_nmos w=1.1u   l=36u  $ unit of the 6-unit stack
XDG6 dg5  eg   VSS  VSS  sg13_lv_nmos w=1.1u   l=36u  $ unit of the 6-unit stack
XSG1 srcg drg  sg1  VSS  sg13_lv_nmos w=0.3u   l=8u   $ shunt, W/L 0.019 (two units): 47 to 53 nA at DRG 0.24 (ff) to 0.37 V (ss)
XSG2 sg1  drg  VSS  VSS  sg13_lv_nmos w=0.3u   l=8u   $ shunt, second unit
XCCG drg  VSS            cap_cmim     w=6u     l=6u   $ 54 fF: dominant pole of the G CM loop
* The G loop's latch release. Without XRLG the loop has a second stable state: SRCG collapsed near VSS, so that the
* sense pair (gates on the outputs, then at VSS) and the replica (gate at VGN) are both off, nothing discharges DRG,
* and DRG, left high on XCCG, holds the shunt on and SRCG down. Outputs far above VGN lead into it (the sense pair
* off, the replica charging DRG until the shunt takes the whole feed), as at the release of a held reset.
* XRLG pulls DRG down whenever DRG stands a PMOS threshold above SRCG, which only that state gives; in operation DRG
* sits 0.23 (ff) to 0.53 V (ss) under SRCG, so its V_SG is negative and the op is unchanged. From the latch forced
* on the block, the OUT pair's CM is back within 50 mV of VGN in 8 periods at ss, 4 at tt and 3 at ff; without XRLG
* it was still 600 mV under VGN after the bench's 40 periods at ss (doc/failures/rrl-g-loop-reset-latch.md). The B
* loop needs none: from the same state forced on it, or from its outputs at either rail, the OP pair is back within
* 50 mV of VBP in at most 6 periods at every corner.
XRLG VSS  srcg drg  drg  sg13_lv_pmos w=1u     l=1u   $ W/L 1 (W/L 8 saved 2 of the 8 periods at ss); bulk on its source, own well

* ---- output choppers: PH1 OPP=yb OPN=xb OUTP=yg OUTN=xg; PH2 crossed -------------------------------------------------
XCB1N OPP  PH1  yb VSS sg13_lv_nmos w=0.3u l=0.13u  $ TG in series with ~1 Mohm: R_on irrelevant; min size keeps xb small
XCB1P OPP  ph1b yb VDD sg13_lv_pmos w=0.3u l=0.13u  $ TG
XCB2N OPN  PH1  xb VSS sg13_lv_nmos w=0.3u l=0.13u  $ TG
XCB2P OPN  ph1b xb VDD sg13_lv_pmos w=0.3u l=0.13u  $ TG
XCB3N OPP  PH2  xb VSS sg13_lv_nmos w=0.3u l=0.13u  $ TG
XCB3P OPP  ph2b xb VDD sg13_lv_pmos w=0.3u l=0.13u  $ TG
XCB4N OPN  PH2  yb VSS sg13_lv_nmos w=0.3u l=0.13u  $ TG
XCB4P OPN  ph2b yb VDD sg13_lv_pmos w=0.3u l=0.13u  $ TG
XCG1N OUTP PH1  yg VSS sg13_lv_nmos w=0.3u l=0.13u  $ TG
XCG1P OUTP ph1b yg VDD sg13_lv_pmos w=0.3u l=0.13u  $ TG
XCG2N OUTN PH1  xg VSS sg13_lv_nmos w=0.3u l=0.13u  $ TG
XCG2P OUTN ph1b xg VDD sg13_lv_pmos w=0.3u l=0.13u  $ TG
XCG3N OUTP PH2  xg VSS sg13_lv_nmos w=0.3u l=0.13u  $ TG
XCG3P OUTP ph2b xg VDD sg13_lv_pmos w=0.3u l=0.13u  $ TG
XCG4N OUTN PH2  yg VSS sg13_lv_nmos w=0.3u l=0.13u  $ TG
XCG4P OUTN ph2b yg VDD sg13_lv_pmos w=0.3u l=0.13u  $ TG

* ---- output capacitors (after the choppers: a DC input leaves them still) --------------------------------------------
XCOB1 OPP  OPN  cap_cmim w=25.8u l=25.8u  $ 1.0 pF; two antiparallel halves = 2.0 pF differential
XCOB2 OPN  OPP  cap_cmim w=25.8u l=25.8u  $ 35 fF pulse share 0.74 % tt, 0.80 % at cap_bcs (< 1 %)
XCOG1 OUTP OUTN cap_cmim w=25.8u l=25.8u  $ same for the OUT pair
XCOG2 OUTN OUTP cap_cmim w=25.8u l=25.8u  $ 35 fF pulse share 0.73 % tt
XCBP  OPP  VSS  cap_cmim w=10u   l=10u    $ 150 fF CM hold during the dead time
XCBN  OPN  VSS  cap_cmim w=10u   l=10u    $ 150 fF CM hold
XCGP  OUTP VSS  cap_cmim w=10u   l=10u    $ 150 fF CM hold
XCGN  OUTN VSS  cap_cmim w=10u   l=10u    $ 150 fF CM hold

.ends rrl_ota
