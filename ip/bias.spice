* ======================================================================================================================
* bias.spice: mirror tree and references from the 200 nA IBIAS
* ======================================================================================================================
.subckt bias VDD VSS IBIAS PRE NB PB PBT VBP VGN VCM PD
* ---- NB: NMOS reference diode ----------------------------------------------------------------------------------------
* Two units in parallel take the 200 nA; gm/ID about 15 at 200 nA/um, L=8u for mirror accuracy (gm/gds 63) and a low
* sigma(VT) (4 um^2 a unit).
XMNR1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u  $ NMOS unit, 100 nA
XMNR2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u  $ NMOS unit, 100 nA
* NB is the reference diode's gate node.
XRNB IBIAS NB  VSS rhigh    w=0.5u l=5u   $ 15 kohm: separates the NB net from the diode node (no DC current)
XCNB NB    VSS     cap_cmim w=10u  l=10u  $ 150 fF: NB decoupling against switch kicks in the blocks
* ---- PB: PMOS reference ----------------------------------------------------------------------------------------------
* One NMOS unit pulls 100 nA from a PMOS diode unit; PMOS unit w=1.5u l=8u is gm/ID about 14 at 67 nA/um (tables,
* L=8u), VSG about 0.5 V.
XMNP PB  NB VSS VSS sg13_lv_nmos w=0.5u l=8u   $ NMOS unit, 100 nA
XMPR PB  PB VDD VDD sg13_lv_pmos w=1.5u l=8u   $ PMOS unit diode, 100 nA
XCPB VDD PB         cap_cmim     w=10u  l=10u  $ 150 fF: PB decoupled to VDD, so PB follows supply tones
* ---- PBT: stage-1 PMOS tail gate -------------------------------------------------------------------------------------
* The stage-1 current (the tail's 72 units of w=1.33u l=2u, 75 nA/um, gm/ID about 20, V_DSsat about 0.1 V) is a copy of
* this branch, so its spread is the branch's: with one NMOS unit into one PMOS unit it was 5.3 % (sigma of 80 seeds at
* tt, a DC Monte Carlo of the chain, doc/design-note.md), the NMOS copy of NB (one unit, 4 um^2: sigma(VT) 2 mV at
* gm/ID about 14) the larger part. Two NMOS units in parallel (each its own instance: its own draw) pull 200 nA from
* a diode of tail units: four strings of two in series (W/L of two units, each unit at the tail's density and V_SG),
* 2.6 % (the same seeds). Units in series keep the branch at 200 nA; a 2 x 2 NMOS composite in place of the two
* units read the tail 5.5 % low at every corner (units in series lose the single unit's gain from its V_DS).
* A fifth string of twelve units in series adds 1/12 of a unit's W/L: the tail carries 72/(2 + 1/12) of the 200 nA,
* about 4 % less than with the eight units alone (6.72 against 7.00 uA at tt in an op of the frozen set-up, 6.59
* against 6.87 at ff), so that the nominal power comes under 10.3 uW (DR24); the noise row at ff moves by about a
* quarter of that share (the pairs near weak inversion).
XMNT1 PBT  NB  VSS  VSS sg13_lv_nmos w=0.5u  l=8u  $ NMOS unit, 100 nA
XMNT2 PBT  NB  VSS  VSS sg13_lv_nmos w=0.5u  l=8u  $ NMOS unit, 100 nA (own draw)
XMPT1 PBT  PBT PT1  VDD sg13_lv_pmos w=1.33u l=2u  $ tail unit, string 1 (drain end)
XMPT2 PT1  PBT VDD  VDD sg13_lv_pmos w=1.33u l=2u  $ tail unit, string 1 (source end)
XMPT3 PBT  PBT PT2  VDD sg13_lv_pmos w=1.33u l=2u  $ string 2
XMPT4 PT2  PBT VDD  VDD sg13_lv_pmos w=1.33u l=2u
XMPT5 PBT  PBT PT3  VDD sg13_lv_pmos w=1.33u l=2u  $ string 3
XMPT6 PT3  PBT VDD  VDD sg13_lv_pmos w=1.33u l=2u
XMPT7 PBT  PBT PT4  VDD sg13_lv_pmos w=1.33u l=2u  $ string 4
XMPT8 PT4  PBT VDD  VDD sg13_lv_pmos w=1.33u l=2u
XMPX1  PBT  PBT PX1  VDD sg13_lv_pmos w=1.33u l=2u  $ trim string: twelve tail units in series (1/12 of a unit's W/L)
XMPX2  PX1  PBT PX2  VDD sg13_lv_pmos w=1.33u l=2u
XMPX3  PX2  PBT PX3  VDD sg13_lv_pmos w=1.33u l=2u
XMPX4  PX3  PBT PX4  VDD sg13_lv_pmos w=1.33u l=2u
XMPX5  PX4  PBT PX5  VDD sg13_lv_pmos w=1.33u l=2u
XMPX6  PX5  PBT PX6  VDD sg13_lv_pmos w=1.33u l=2u
XMPX7  PX6  PBT PX7  VDD sg13_lv_pmos w=1.33u l=2u
XMPX8  PX7  PBT PX8  VDD sg13_lv_pmos w=1.33u l=2u
XMPX9  PX8  PBT PX9  VDD sg13_lv_pmos w=1.33u l=2u
XMPX10 PX9  PBT PX10 VDD sg13_lv_pmos w=1.33u l=2u
XMPX11 PX10 PBT PX11 VDD sg13_lv_pmos w=1.33u l=2u
XMPX12 PX11 PBT VDD  VDD sg13_lv_pmos w=1.33u l=2u
* (The same diode as two rows of m=4 and a single w=1.33u l=24u trim, 14 fewer devices for the chopped runs' time, gave
* the same currents within 0.4 %, but the frozen benches' op at ff_1v32_70c then failed with the extracted core:
* doc/failures/pd-amp2-cmc-switch.md, "fragile op".)
XCPBT VDD  PBT           cap_cmim     w=10u   l=10u  $ 150 fF: PBT follows VDD, so the tail current ignores supply tones
* ---- VBP: stage-1 PMOS gate bias -------------------------------------------------------------------------------------
* Replica of one stage-1 PMOS side (w=128u l=2u at 3.6 uA, 28 nA/um, gm/ID 24) at 1/72 of its width and current:
* w=1.78u l=2u at 50 nA, diode-connected, bulk on its source as the pair's; its source sits about 0.3 V under VDD (6.0
* Mohm rhigh at 50 nA), the PMOS tail's V_SD: with GP at VBP the pair's source, and so the tail's drain, sits there
* too. The tail, not VBP, sets the current; VBP sets the tail's V_SD. 50 nA, not step 4's 100 (power, DR24): VBP only
* sets a level (the precharge target of GP and the RRL OTA's replica gates) and keeps its 10 pF; the start-up boost
* below copies step 4's 100 nA branch (the same density and drop). The drop at tt/ss/ff: 0.308/0.385/0.216 V against
* step 4's 0.307/0.376/0.221 (op of the frozen set-up). 1.8 Mohm at 100 nA left the tail 131 mV at ff_1v32_70c.
XRV    VDD VBPS VSS      rhigh        w=0.5u  l=1850u  $ 6.0 Mohm at tt: 0.31 V (two NMOS units in series pull about 5 % under 50 nA)
XMPV   VBP VBP  VBPS VBPS sg13_lv_pmos w=1.78u l=2u     $ 1/72 replica of the stage-1 PMOS, gm/ID 24
XMNV1  VBP NB   NV1  VSS  sg13_lv_nmos w=0.5u  l=8u     $ two NMOS units in series: 50 nA out of the replica
XMNV2  NV1 NB   VSS  VSS  sg13_lv_nmos w=0.5u  l=8u
XCVBP1 VDD VBP          cap_cmim     w=57.7u l=57.7u  $ 2 x 5 pF: VBP follows VDD as the stage-1 PMOS source does, and
XCVBP2 VDD VBP          cap_cmim     w=57.7u l=57.7u  $ holds against the RRL OTA's replica gates (about 1.2 pF), which fed its CM loop back
* ---- VGN: stage-1 NMOS gate bias -------------------------------------------------------------------------------------
* Replica of one stage-1 NMOS side (w=30u l=4u at 3.6 uA, 120 nA/um, gm/ID 23) at 100 nA: three w=2.5u l=4u in series,
* diode-connected, its source lifted by 2.25 Mohm rhigh (0.2 V, the tail's VDS: VDSsat 0.13 V + margin). 100 nA, not
* step 4's 300 (power, DR24): VGN sets a level only (GN's precharge target, the RRL OTA's replica gates) and keeps its
* 10 pF; its impedance, about 2.4 Mohm, is 0.2 Mohm of 10 pF at 70 kHz, where the OTA's CM loop rang on 600 fF. VGN at
* tt/ss/ff: 0.491/0.609/0.353 V against step 4's 0.483/0.606/0.343 (op of the frozen set-up).
XMPG   VGN PB  VDD VDD sg13_lv_pmos w=1.5u  l=8u     $ one PB unit, 100 nA into the replica
XMNG1  VGN VGN G1  VSS sg13_lv_nmos w=2.5u  l=4u     $ replica of the stage-1 NMOS at its density, gm/ID 23: three units of
XMNG2  G1  VGN G2  VSS sg13_lv_nmos w=2.5u  l=4u     $ step 4's w=2.5u l=4u in series (its W/L/3 at 100 nA); one w=0.83u device
XMNG3  G2  VGN XS  VSS sg13_lv_nmos w=2.5u  l=4u     $ read VGN 13 mV high (narrow width)
XRG    XS  VSS VSS     rhigh        w=0.5u  l=618u   $ 2.25 Mohm at tt (op): 0.225 V, step 4's drop (675 um read 0.246 V)
XCVGN1 VGN VSS         cap_cmim     w=57.7u l=57.7u  $ 2 x 5 pF: holds VGN through PRE and against the RRL OTA's replica
XCVGN2 VGN VSS         cap_cmim     w=57.7u l=57.7u  $ gates (about 1.2 pF): with 600 fF VGN followed them and the OTA's CM loop rang at 70 kHz
* ---- VCM = vdd/2 -----------------------------------------------------------------------------------------------------
* Two equal rhigh of 16 Mohm, 37.5 nA at 1.2 V (power, DR24: step 4's 8 Mohm took 75 nA), through PD's series switch.
* VCM only sets the CMFB loops' reference; 8 Mohm of source against its 1.2 pF is 9.6 us, inside T/2 = 12.5 us.
XSC   VCT PD  VDD VDD sg13_lv_pmos w=1u   l=0.5u   $ PD: opens the divider (on: about 20 kohm, 0.1 % of 16 Mohm,
*                                                     0.4 mV on VCM); l=0.5u keeps its leakage with VDD across it in PD small
XRC1  VCT VCM VSS rhigh    w=0.5u l=5412u  $ 16 Mohm upper half of the divider (2 x step 4's 2706 um at 8 Mohm)
XRC2  VCM VSS VSS rhigh    w=0.5u l=5412u  $ 16 Mohm lower half
XCVCM VCM VSS     cap_cmim w=28u  l=28u    $ 1.2 pF: absorbs the CMFB refresh charge (tau 9.6 us, T/2 = 12.5 us)
* ---- start-up boost (PRE high) ---------------------------------------------------------------------------------------
* PRE hangs GN (2 x 30 pF with C_S and C_INT) on VGN and GP (2 x 21 pF) on VBP; step 4's 300 nA and 100 nA replicas
* (about 0.8 and 2.3 Mohm out) left VBP 150 mV and VGN 70 mV off target when PRE ended at ss_1v08_0c, and GN's and
* GP's common modes then sit off by as much until R_eff returns them (21 ms; doc/failures/pre-bias-too-weak.md).
* During PRE, N copies of each replica branch, every device the branch's own unit (m=N), join the reference through a
* transmission gate: the same voltage (the same devices at the same current; scaled resistors were tens of mV off
* through their end resistance) from 1/N of the impedance. No current when PRE is low; its power is not the
* amplifier's steady power.
XIPN PREB PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ inverter: PREB for the boost's PMOS switches
XIPP PREB PRE VDD VDD sg13_lv_pmos w=0.6u l=0.5u   $ l=0.5u: PRE is high through PD, and this device, off with VDD across it,
*                                                   leaked 1.7 nA at ff_1v32_70c at l=0.13u (0.13 nA now; PREB only switches the boost)
* VGN boost, N = 6 (1.8 uA): six copies of step 4's 300 nA branch (three PB units, w=2.5u l=4u, 667 kohm), the same
* density and drop as XMPG, XMNG, XRG (today's branch at 100 nA); the current through a PMOS switch
XBGD  BGD PD   VDD VDD sg13_lv_pmos w=4u   l=0.13u      $ PD: no boost in power-down, when PRE is held high (V_SD of mV)
XBGS  BGS PREB BGD VDD sg13_lv_pmos w=4u   l=0.13u      $ switch: the boost's current only during PRE (V_SD of mV)
XBGP  VGB PB   BGS VDD sg13_lv_pmos w=4.5u l=8u    m=6  $ six copies of step 4's XMPG (3 PB units): 1.8 uA
XBGN  VGB VGB  XSB VSS sg13_lv_nmos w=2.5u l=4u    m=6  $ six copies of step 4's XMNG
XBGR  XSB VSS  VSS     rhigh        w=0.5u l=225u  m=6  $ six copies of step 4's XRG: the same 0.2 V
XBGTN VGB PRE  VGN VSS sg13_lv_nmos w=2u   l=0.13u      $ transmission gate onto VGN (0.34 to 0.60 V)
XBGTP VGB PREB VGN VDD sg13_lv_pmos w=2u   l=0.13u
* VBP boost, N = 8 (0.8 uA): eight copies of step 4's 100 nA branch (2.86 Mohm, w=3.56u l=2u, one NB unit), the same
* density and drop as XRV, XMPV, XMNV (today's branch at 50 nA); the sink through an NMOS switch
XBPR  VDD SVB  VSS     rhigh        w=0.5u  l=882u  m=8  $ eight copies of step 4's XRV: the same 0.29 V
XBPP  VPB VPB  SVB SVB sg13_lv_pmos w=3.56u l=2u    m=8  $ eight copies of step 4's XMPV
XBPN  VPB NB   BPS VSS sg13_lv_nmos w=0.5u  l=8u    m=8  $ eight copies of step 4's XMNV: 0.8 uA
XBPS  BPS PRE  BPD VSS sg13_lv_nmos w=2u    l=0.13u      $ switch: the boost's current only during PRE
XBPD  BPD PDB  VSS VSS sg13_lv_nmos w=2u    l=0.13u      $ PD: no boost in power-down (its eight NB units, drains at VBP = VDD
*                                                            through the gate, leaked 9.7 nA at ff_1v32_70c)
XBPTN VPB PRE  VBP VSS sg13_lv_nmos w=2u    l=0.13u      $ transmission gate onto VBP (0.40 to 0.90 V)
XBPTP VPB PREB VBP VDD sg13_lv_pmos w=2u    l=0.13u
* ---- power-down (PD high) --------------------------------------------------------------------------------------------
* PD turns every current of the tree off and parks its outputs: NB and VGN to VSS, PB, PBT and VBP to VDD, the VCM
* divider open (XSC; VCM then falls to VSS through XRC2). With NB low every NMOS copy in the blocks is off, with PB
* and PBT high every PMOS copy; PRE, which the logic holds high during PD, hangs GN on VGN and GP on VBP through the
* core's PRE switches, so GN parks at VSS and GP at VDD, and both pairs are off (amp2 parks the outputs at VSS). The boost's branches stay off (XBGD,
* XBPD) although PRE is high. The chip's reference goes down with PD (the pd bench turns IBIAS's source down); were it
* left on, its 200 nA would flow through XRNB and XPNB. In operation each switch is off with its node's bias across
* it, and its leakage is taken from that node's branch: at ff_1v32_70c (VGS 0) an NMOS of w=0.3u l=0.13u leaks
* 0.12 nA at 0.2 V where one of l=0.5u leaked 2.1 nA (the longer NMOS has the lower threshold), which took 1 % of
* IBIAS from NB and 1 % off the stage-1 current; a PMOS of w=0.3u l=1u leaks about 0.05 nA (0.47 at l=0.13u). The
* pull-ups charge 10 pF (VBP) and GP's 42 pF through about 0.3 Mohm: about 15 us.
XIDN PDB PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ inverter: PDB for the PMOS pull-ups (static: leakage only)
XIDP PDB PD  VDD VDD sg13_lv_pmos w=0.6u l=0.5u   $ l=0.5u: off with VDD across it in PD (0.13 nA at ff_1v32_70c, 1.7 at l=0.13u)
XPNB NB  PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NB to VSS: every NMOS copy off
XPGN VGN PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ VGN to VSS: the replica off; GN parks there through PRE
XPPB PB  PDB VDD VDD sg13_lv_pmos w=0.3u l=1u     $ PB to VDD: every PMOS copy of PB off
XPPT PBT PDB VDD VDD sg13_lv_pmos w=0.3u l=1u     $ PBT to VDD: the stage-1 tail off
XPBP VBP PDB VDD VDD sg13_lv_pmos w=0.3u l=1u     $ VBP to VDD: GP parks there through PRE (both pairs off)
.ends bias
