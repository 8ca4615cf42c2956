* ======================================================================================================================
* bias.spice: mirror tree and references from the 200 nA IBIAS
* ======================================================================================================================
.subckt bias VDD VSS IBIAS PRE NB PB PBT VBP VGN VCM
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
* One NMOS unit pulls 100 nA from a diode unit of the stage-1 PMOS tail (w=1.33u l=2u, 75 nA/um, gm/ID about 20,
* V_DSsat about 0.1 V): the tail (72 units) then carries 7.2 uA whatever GP's common mode.
XMNT  PBT NB  VSS VSS sg13_lv_nmos w=0.5u  l=8u   $ NMOS unit, 100 nA
XMPT  PBT PBT VDD VDD sg13_lv_pmos w=1.33u l=2u   $ PMOS tail unit diode, 100 nA
XCPBT VDD PBT         cap_cmim     w=10u   l=10u  $ 150 fF: PBT follows VDD, so the tail current ignores supply tones
* ---- VBP: stage-1 PMOS gate bias -------------------------------------------------------------------------------------
* Replica of one stage-1 PMOS side (w=128u l=2u at 3.6 uA, 28 nA/um, gm/ID 24) at 1/36 of its width and current:
* w=3.56u l=2u at 100 nA, diode-connected, bulk on its source as the pair's; its source sits 0.29 V under VDD (2.86 Mohm
* rhigh at 100 nA, about 0.36 V at wcs, 0.21 V at bcs), the PMOS tail's V_SD: with GP at VBP the pair's source, and so the
* tail's drain, sits there too. The tail, not VBP, sets the current; VBP sets the tail's V_SD. 1.8 Mohm left the tail
* 131 mV at ff_1v32_70c (bcs), against V_DSsat about 120 mV hot (settle bench, vds_ptail_mv).
XRV    VDD SV  VSS     rhigh        w=0.5u  l=882u   $ 2.86 Mohm at tt, 27 C (3.57 wcs, 2.14 bcs; op, 0.1 V across): the tail's 0.29 V
XMPV   VBP VBP SV  SV  sg13_lv_pmos w=3.56u l=2u     $ 1/36 replica of the stage-1 PMOS, gm/ID 24
XMNV   VBP NB  VSS VSS sg13_lv_nmos w=0.5u  l=8u     $ NMOS unit, 100 nA out of the replica
XCVBP1 VDD VBP         cap_cmim     w=57.7u l=57.7u  $ 2 x 5 pF: VBP follows VDD as the stage-1 PMOS source does, and
XCVBP2 VDD VBP         cap_cmim     w=57.7u l=57.7u  $ holds against the RRL OTA's replica gates (about 1.2 pF), which fed its CM loop back
* ---- VGN: stage-1 NMOS gate bias -------------------------------------------------------------------------------------
* Replica of one stage-1 NMOS side (w=30u l=4u at 3.6 uA, 120 nA/um, gm/ID 23) at 300 nA: w=2.5u l=4u,
* diode-connected, its source lifted by 667 kohm rhigh (0.2 V, the tail's VDS: VDSsat 0.13 V + margin).
XMPG   VGN PB  VDD VDD sg13_lv_pmos w=4.5u  l=8u     $ three PMOS units, 300 nA into the replica
XMNG   VGN VGN XS  VSS sg13_lv_nmos w=2.5u  l=4u     $ replica of the stage-1 NMOS at its density, gm/ID 23
XRG    XS  VSS VSS     rhigh        w=0.5u  l=225u   $ 667 kohm (1360 ohm/sq, 490 sq): 0.2 V for the tail's VDS
XCVGN1 VGN VSS         cap_cmim     w=57.7u l=57.7u  $ 2 x 5 pF: holds VGN through PRE and against the RRL OTA's replica
XCVGN2 VGN VSS         cap_cmim     w=57.7u l=57.7u  $ gates (about 1.2 pF): with 600 fF VGN followed them and the OTA's CM loop rang at 70 kHz
* ---- VCM = vdd/2 -----------------------------------------------------------------------------------------------------
* Two equal rhigh of 8 Mohm, 75 nA at 1.2 V (power: the 11 uW limit).
XRC1  VDD VCM VSS rhigh    w=0.5u l=2706u  $ 8 Mohm upper half of the divider
XRC2  VCM VSS VSS rhigh    w=0.5u l=2706u  $ 8 Mohm lower half
XCVCM VCM VSS     cap_cmim w=28u  l=28u    $ 1.2 pF: absorbs the CMFB refresh charge (tau 4.8 us, T/2 = 12.5 us)
* ---- start-up boost (PRE high) ---------------------------------------------------------------------------------------
* PRE hangs GN (2 x 30 pF with C_S and C_INT) on VGN and GP (2 x 21 pF) on VBP; their 300 nA and 100 nA replicas
* (about 0.8 and 2.3 Mohm out) left VBP 150 mV and VGN 70 mV off target when PRE ended at ss_1v08_0c, and GN's and
* GP's common modes then sit off by as much until R_eff returns them (21 ms; doc/failures/pre-bias-too-weak.md).
* During PRE, N copies of each replica branch, every device the branch's own unit (m=N), join the reference through a
* transmission gate: the same voltage (the same devices at the same current; scaled resistors were tens of mV off
* through their end resistance) from 1/N of the impedance. No current when PRE is low; its power is not the
* amplifier's steady power.
XIPN PREB PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ inverter: PREB for the boost's PMOS switches
XIPP PREB PRE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* VGN boost, N = 6 (1.8 uA): XMPG, XMNG, XRG copied six times; the current through a PMOS switch
XBGS  BGS PREB VDD VDD sg13_lv_pmos w=4u   l=0.13u      $ switch: the boost's current only during PRE (V_SD of mV)
XBGP  VGB PB   BGS VDD sg13_lv_pmos w=4.5u l=8u    m=6  $ six copies of XMPG: 1.8 uA
XBGN  VGB VGB  XSB VSS sg13_lv_nmos w=2.5u l=4u    m=6  $ six copies of XMNG
XBGR  XSB VSS  VSS     rhigh        w=0.5u l=225u  m=6  $ six copies of XRG: the same 0.2 V
XBGTN VGB PRE  VGN VSS sg13_lv_nmos w=2u   l=0.13u      $ transmission gate onto VGN (0.34 to 0.60 V)
XBGTP VGB PREB VGN VDD sg13_lv_pmos w=2u   l=0.13u
* VBP boost, N = 8 (0.8 uA): XRV, XMPV, XMNV copied eight times; the sink through an NMOS switch
XBPR  VDD SVB  VSS     rhigh        w=0.5u  l=882u  m=8  $ eight copies of XRV: the same 0.24 V
XBPP  VPB VPB  SVB SVB sg13_lv_pmos w=3.56u l=2u    m=8  $ eight copies of XMPV
XBPN  VPB NB   BPS VSS sg13_lv_nmos w=0.5u  l=8u    m=8  $ eight copies of XMNV: 0.8 uA
XBPS  BPS PRE  VSS VSS sg13_lv_nmos w=2u    l=0.13u      $ switch: the boost's current only during PRE
XBPTN VPB PRE  VBP VSS sg13_lv_nmos w=2u    l=0.13u      $ transmission gate onto VBP (0.40 to 0.90 V)
XBPTP VPB PREB VBP VDD sg13_lv_pmos w=2u    l=0.13u
.ends bias
