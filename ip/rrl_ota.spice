* rrl_ota: kedra ripple-reduction-loop amplifier (chopped, single stage, two output pairs), step-2 revision
*
* .subckt rrl_ota VDD VSS INP INN OUTP OUTN VGN OPP OPN VBP PH1 PH2 NB PB
*   INP/INN   input, the stage-1 output O1 (CM 0.5 to 0.7 V); gates only, no DC current.
*   OUTP/OUTN output pair centred on VGN: OUTP-OUTN = +A_RRL*(INP-INN).
*   VGN       reference for OUTP/OUTN (0.2 to 0.6 V); drives gates only, no DC current.
*   OPP/OPN   output pair centred on VBP (0.45 V at ss to 0.95 V at ff): OPP-OPN = +A_RRL*(INP-INN).
*   VBP       reference for OPP/OPN; drives gates only, no DC current.
*   PH1/PH2   non-overlapping chopper clocks (40 kHz), 0/vdd; PH1 straight, PH2 crossed (input and both outputs).
*   NB        NMOS mirror gate (unit w=0.5u l=8u = 100 nA): one unit is the 100 nA tail.
*   PB        PMOS mirror gate (unit w=1.5u l=8u = 100 nA): fixed sources and the two CM-loop feeds.
*   Measured, benches/blocks/rrl_ota_offset.sp (40 kHz, choppers running, pulse-pair average at T/4 and 3T/4),
*   tt_1v20_27c / ss_1v08_0c / ff_1v32_70c (VGN 0.40/0.51/0.27, VBP 0.75/0.53/0.87):
*     A_RRL 1.45/1.44/1.29 (OUT) and 1.36/1.38/1.33 (OP); supply current 0.240/0.237/0.249 uA (inverters in);
*     output CM error at zero input 0.22/0.08/0.12 mV (OUT), 0.12/0.12/0.41 mV (OP), <= 1.02 mV with 10 mV in;
*     pulse-pair residue of a 5 mV internal offset 0.5/0.6/2.1 uV (OUT), 1.5/4.1/1.2 uV (OP), input-referred;
*     35 fF pulse share 0.73/0.68/0.80 %; a DC input is back within 1 % of its value 3.9/3.5/4.1 us (OUT) and
*     0.75/0/1.1 us (OP) after a chopper swap; an offset step (2*A*5 mV) is not within 1 % by 3T/4 (tau ~4 us).
*   Headroom (V_DS - V_DSsat, PSP vdss, run 2 at T/4): >= 52 mV at tt, >= 104 mV at ss, >= 53 mV at ss with
*   VBP 0.45/VGN 0.60. Not met at ff: the B-loop mirror's output cascode XDBT sits at -6 mV (-11 mV with VBP
*   0.95), the 4T bottom XDB1 at -24 mV (its V_DS is held equal to the diode side's), and with VGN 0.20 the G
*   replicas at -6 mV; the output CM there is still within 0.5 mV of VBP/VGN.
*   Mismatch, benches/blocks/rrl_ota_cm_mc.sp (tt, seeds 1-10): output CM worst 1.32 mV (OUT), 0.35 mV (OP);
*   pulse-pair residue of the cell's own offset worst 10.8 uV (OUT), 3.7 uV (OP), input-referred.
*
* How it works. Between the input chopper and the two output choppers sits an NMOS pair (100 nA tail) with
* PMOS diode loads. Gain is a ratio of like devices in weak inversion:
*  - OP pair: each side's 50 nA splits into a fixed 20 nA (five PB units in series, 1/5 of a unit) and ~30 nA
*    in the diode load XLB, so A = (gm/ID)_in/(gm/ID)_load * 50/30 (DC 1.36 tt, 1.33 ff, 1.39 ss).
*  - OUT pair: a 1/4 copy of each B load (XGC) feeds an NMOS diode (XQX) mirrored x3 (XKX) into PMOS diode
*    loads XLG on SRCG. In weak inversion the copy and mirror ratios cancel (A_G = A_B), except for the ~2 nA
*    fixed source XTX in each G load, which lifts A_G by ~10 % (it makes up for XQX's low V_DS at ff).
*  - Common mode: sensed AFTER the output choppers by large PMOS devices whose gates are the outputs (so the
*    small internal nodes xb/yb/xg/yg keep the chopper swap fast, and the big sense devices set the CM
*    accuracy), compared with a replica whose gate is VBP (VGN) on the same source, through an NMOS mirror. A
*    PB-fed node (SRCP, SRCG) with an NMOS shunt closes each loop. The B mirror is a 4T cascode (VBP leaves
*    room); the G mirror is a plain stack whose output V_DS is matched by the shunt (SRCG is ~0.33 V at ff).
*    Shunt gates are kept small: their gate tunnelling at 70 C was a 1.5 mV CM error at 72 um^2.
*  - Choppers: transmission gates, so the cell's own offset alternates between the T/4 and 3T/4 samples and
*    cancels in their average.
*  - Outputs: 2.0 pF differential MIM + 0.15 pF to VSS a side + ~0.3 pF of sense gate; a 35 fF RRL pulse
*    takes < 1 % of the differential output.
* Sizes are from build/tables (make tables) and the ops of the corners; "density" is drain current per W/L square.
* m= copies share a mismatch draw: harmless inside the choppers; the CM-sense and mirror devices that set the
* output CM are separate instances or series stacks.

.subckt rrl_ota VDD VSS INP INN OUTP OUTN VGN OPP OPN VBP PH1 PH2 NB PB

* ---- clock inverters
XI1P ph1b PH1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u          $ min-size inverter, drives the PMOS halves of 6 TGs
XI1N ph1b PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u          $ min-size inverter
XI2P ph2b PH2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u          $ min-size inverter
XI2N ph2b PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u          $ min-size inverter

* ---- input chopper: PH1 ip=INP im=INN; PH2 crossed (gates only)
XCI1N ip  PH1  INP VSS sg13_lv_nmos w=0.3u l=0.13u         $ TG, min size: drives only gate capacitance
XCI1P ip  ph1b INP VDD sg13_lv_pmos w=0.3u l=0.13u         $ TG PMOS half (CM 0.5-0.7 V needs both halves)
XCI2N im PH1  INN VSS sg13_lv_nmos w=0.3u l=0.13u          $ TG
XCI2P im ph1b INN VDD sg13_lv_pmos w=0.3u l=0.13u          $ TG
XCI3N ip  PH2  INN VSS sg13_lv_nmos w=0.3u l=0.13u         $ TG
XCI3P ip  ph2b INN VDD sg13_lv_pmos w=0.3u l=0.13u         $ TG
XCI4N im PH2  INP VSS sg13_lv_nmos w=0.3u l=0.13u          $ TG
XCI4P im ph2b INP VDD sg13_lv_pmos w=0.3u l=0.13u          $ TG

* ---- tail and input pair
XMT tail NB VSS VSS sg13_lv_nmos w=0.5u l=8u               $ one NB unit: 100 nA tail (50 nA a side); V_DS >= 0.25 V (ss)
XMP xb ip tail VSS sg13_lv_nmos w=1u l=4u                  $ W/L 1/4, 200 nA/sq: gm/ID 26.5 tt (V_GS 0.29 V at ss lifts V_DS to 0.2 V at VBP 0.45)
XMN yb im tail VSS sg13_lv_nmos w=1u l=4u                  $ same, side N (its offset is chopped)

* ---- fixed sources: each takes 20 nA of its side's 50 nA, so the B load carries f ~0.6 of the pair current
XSX1 sx1 PB VDD VDD sg13_lv_pmos w=1.5u l=8u               $ PB unit; five in series = 20 nA (1/5 of a unit)
XSX2 sx2 PB sx1 VDD sg13_lv_pmos w=1.5u l=8u               $ PB unit of the stack
XSX3 sx3 PB sx2 VDD sg13_lv_pmos w=1.5u l=8u               $ PB unit of the stack
XSX4 sx4 PB sx3 VDD sg13_lv_pmos w=1.5u l=8u               $ PB unit of the stack
XSX5 xb  PB sx4 VDD sg13_lv_pmos w=1.5u l=8u               $ last unit of the stack; V_SD = VDD-VBP >= 0.45 V
XSY1 sy1 PB VDD VDD sg13_lv_pmos w=1.5u l=8u               $ same stack, side N
XSY2 sy2 PB sy1 VDD sg13_lv_pmos w=1.5u l=8u               $ PB unit of the stack
XSY3 sy3 PB sy2 VDD sg13_lv_pmos w=1.5u l=8u               $ PB unit of the stack
XSY4 sy4 PB sy3 VDD sg13_lv_pmos w=1.5u l=8u               $ PB unit of the stack
XSY5 yb  PB sy4 VDD sg13_lv_pmos w=1.5u l=8u               $ PB unit of the stack

* ---- B loads (OP pair, centred on VBP) and the G path (OUT pair, centred on VGN)
XLB1 xb xb srcp srcp sg13_lv_pmos w=2u l=1u m=4            $ B load, 31 nA at W/L 8 (4 nA/sq, gm/ID 31 tt): 1/gm ~1 Mohm; 8 um^2 keeps xb small
XLB2 yb yb srcp srcp sg13_lv_pmos w=2u l=1u m=4            $ B load, side N
XGC1 qx xb srcp srcp sg13_lv_pmos w=2u l=1u                $ 1/4 copy of XLB1 (one of its four units): 8 nA
XGC2 qy yb srcp srcp sg13_lv_pmos w=2u l=1u                $ 1/4 copy of XLB2
XQX qx qx VSS VSS sg13_lv_nmos w=0.15u l=8u                $ diode, 8 nA at 430 nA/sq: V_GS >= 0.1 V at ff, 1.2 um^2 so qx settles in ~0.1 us
XQY qy qy VSS VSS sg13_lv_nmos w=0.15u l=8u                $ diode, side N
XKX xg qx VSS VSS sg13_lv_nmos w=0.15u l=8u m=3            $ x3 sink from xg (~25 nA); V_DS = VGN >= 0.2 V
XKY yg qy VSS VSS sg13_lv_nmos w=0.15u l=8u m=3            $ x3 sink from yg
XTX xg PB VDD VDD sg13_lv_pmos w=0.15u l=40u               $ ~2 nA fixed source: the G loads carry ~0.9 of the sink, +10 % G gain (ff: QX near 3 UT)
XTY yg PB VDD VDD sg13_lv_pmos w=0.15u l=40u               $ same, side N
XLG1 xg xg srcg srcg sg13_lv_pmos w=2u l=0.5u m=4          $ G load, ~22 nA at W/L 16 (deep WI): low V_SG keeps SRCG <= VDD-0.17 V at ss, VGN 0.6
XLG2 yg yg srcg srcg sg13_lv_pmos w=2u l=0.5u m=4          $ G load, side N

* ---- B CM loop: mean V_SG of the sense pair (gates OPP/OPN) = replica's (gate VBP), so CM(OP) = VBP
XFP srcp PB VDD VDD sg13_lv_pmos w=1.65u l=8u              $ feed, 1.1 PB units = 110 nA: SRCP demand ~90 (tt) to ~95 nA (ff), the rest in XSP
XCB1 ebt OPP srcp srcp sg13_lv_pmos w=10u l=20u            $ CM sense at the output (after the chopper): 200 um^2, sigma(VT) 0.16 mV
XCB2 ebt OPN srcp srcp sg13_lv_pmos w=10u l=20u            $ CM sense, OPN
XRB1 drt VBP srcp srcp sg13_lv_pmos w=10u l=20u            $ replica, gate at VBP; equal to a sense device
XRB2 drt VBP srcp srcp sg13_lv_pmos w=10u l=20u            $ replica, second half
XEBT ebt ebt eb VSS sg13_lv_nmos w=1.1u l=8u               $ 4T cascode top (diode): holds drb = eb, so DIBL leaves the ratio
XDBT drt ebt drb VSS sg13_lv_nmos w=1.1u l=8u              $ 4T cascode top, output side
XEB1 eb eb eb1 VSS sg13_lv_nmos w=1.1u l=36u               $ mirror diode: 6 units in series, W/L 0.005, 238 um^2 (sigma 0.25 mV), 1 uA/sq
XEB2 eb1 eb eb2 VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XEB3 eb2 eb eb3 VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XEB4 eb3 eb eb4 VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XEB5 eb4 eb eb5 VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XEB6 eb5 eb VSS VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XDB1 drb eb db1 VSS sg13_lv_nmos w=1.1u l=36u              $ mirror output: same 6-unit stack
XDB2 db1 eb db2 VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XDB3 db2 eb db3 VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XDB4 db3 eb db4 VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XDB5 db4 eb db5 VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XDB6 db5 eb VSS VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XSP1 srcp drt sp1 VSS sg13_lv_nmos w=0.15u l=40u           $ NMOS shunt of the CM loop, 15-25 nA at W/L 0.002: V_GS 0.22 ff to 0.45 ss; 12 um^2 only (gate leakage at 70 C)
XSP2 sp1  drt VSS VSS sg13_lv_nmos w=0.15u l=40u           $ shunt, second unit
XCCB drt VSS cap_cmim w=6u l=6u                            $ 54 fF: dominant pole of the B CM loop

* ---- G CM loop: the same against VGN
XFG srcg PB VDD VDD sg13_lv_pmos w=1.275u l=8u             $ feed, 0.85 PB unit = 85 nA: SRCG demand ~55-65 nA, the rest in XSG
XCG1 eg OUTP srcg srcg sg13_lv_pmos w=10u l=20u            $ CM sense at the output, as XCB1
XCG2 eg OUTN srcg srcg sg13_lv_pmos w=10u l=20u            $ CM sense, OUTN
XRG1 drg VGN srcg srcg sg13_lv_pmos w=10u l=20u            $ replica, gate at VGN
XRG2 drg VGN srcg srcg sg13_lv_pmos w=10u l=20u            $ replica, second half
XEG1 eg eg eg1 VSS sg13_lv_nmos w=1.1u l=36u               $ mirror diode, as XEB1; no cascode: SRCG is only ~0.33 V at ff, VGN 0.2
XEG2 eg1 eg eg2 VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XEG3 eg2 eg eg3 VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XEG4 eg3 eg eg4 VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XEG5 eg4 eg eg5 VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XEG6 eg5 eg VSS VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XDG1 drg eg dg1 VSS sg13_lv_nmos w=1.1u l=36u              $ mirror output: V_DS matched to the diode's by XSG (same density)
XDG2 dg1 eg dg2 VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XDG3 dg2 eg dg3 VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XDG4 dg3 eg dg4 VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XDG5 dg4 eg dg5 VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XDG6 dg5 eg VSS VSS sg13_lv_nmos w=1.1u l=36u              $ unit of the 6-unit stack
XSG1 srcg drg sg1 VSS sg13_lv_nmos w=0.3u l=8u             $ shunt, ~20-30 nA at W/L 0.019: near the mirror's density, so drg ~ eg
XSG2 sg1  drg VSS VSS sg13_lv_nmos w=0.3u l=8u             $ shunt, second unit
XCCG drg VSS cap_cmim w=6u l=6u                            $ 54 fF: dominant pole of the G CM loop

* ---- output choppers: PH1 OPP=yb OPN=xb OUTP=yg OUTN=xg; PH2 crossed
XCB1N OPP PH1  yb VSS sg13_lv_nmos w=0.3u l=0.13u          $ TG in series with ~1 Mohm: R_on irrelevant; min size keeps xb small
XCB1P OPP ph1b yb VDD sg13_lv_pmos w=0.3u l=0.13u          $ TG
XCB2N OPN PH1  xb VSS sg13_lv_nmos w=0.3u l=0.13u          $ TG
XCB2P OPN ph1b xb VDD sg13_lv_pmos w=0.3u l=0.13u          $ TG
XCB3N OPP PH2  xb VSS sg13_lv_nmos w=0.3u l=0.13u          $ TG
XCB3P OPP ph2b xb VDD sg13_lv_pmos w=0.3u l=0.13u          $ TG
XCB4N OPN PH2  yb VSS sg13_lv_nmos w=0.3u l=0.13u          $ TG
XCB4P OPN ph2b yb VDD sg13_lv_pmos w=0.3u l=0.13u          $ TG
XCG1N OUTP PH1  yg VSS sg13_lv_nmos w=0.3u l=0.13u         $ TG
XCG1P OUTP ph1b yg VDD sg13_lv_pmos w=0.3u l=0.13u         $ TG
XCG2N OUTN PH1  xg VSS sg13_lv_nmos w=0.3u l=0.13u         $ TG
XCG2P OUTN ph1b xg VDD sg13_lv_pmos w=0.3u l=0.13u         $ TG
XCG3N OUTP PH2  xg VSS sg13_lv_nmos w=0.3u l=0.13u         $ TG
XCG3P OUTP ph2b xg VDD sg13_lv_pmos w=0.3u l=0.13u         $ TG
XCG4N OUTN PH2  yg VSS sg13_lv_nmos w=0.3u l=0.13u         $ TG
XCG4P OUTN ph2b yg VDD sg13_lv_pmos w=0.3u l=0.13u         $ TG

* ---- output capacitors (after the choppers: a DC input leaves them still)
XCOB1 OPP OPN cap_cmim w=25.8u l=25.8u                     $ 1.0 pF; two antiparallel halves = 2.0 pF differential
XCOB2 OPN OPP cap_cmim w=25.8u l=25.8u                     $ 35 fF pulse share 0.74 % tt, 0.80 % at cap_bcs (< 1 %)
XCOG1 OUTP OUTN cap_cmim w=25.8u l=25.8u                   $ same for the OUT pair
XCOG2 OUTN OUTP cap_cmim w=25.8u l=25.8u                   $ 35 fF pulse share 0.73 % tt
XCBP OPP  VSS cap_cmim w=10u l=10u                         $ 150 fF CM hold during the dead time
XCBN OPN  VSS cap_cmim w=10u l=10u                         $ 150 fF CM hold
XCGP OUTP VSS cap_cmim w=10u l=10u                         $ 150 fF CM hold
XCGN OUTN VSS cap_cmim w=10u l=10u                         $ 150 fF CM hold

.ends rrl_ota
