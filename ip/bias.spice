* bias: kedra's mirror tree, from the 200 nA IBIAS current sunk into the IBIAS pin.
* Sizes from the gm/ID tables of scripts/tables.py (build/tables/summary.txt).
*
* Ports
*   VDD VSS  supply
*   IBIAS    200 nA into the pin (constant over corners), sunk by the NB diode
*   NB       NMOS mirror gate: the unit sg13_lv_nmos w=0.5u l=8u at NB carries 100 nA
*   PB       PMOS mirror gate: the unit sg13_lv_pmos w=1.5u l=8u at PB carries 100 nA
*   PBT      stage-1 PMOS tail gate: the unit sg13_lv_pmos w=1.33u l=2u at PBT carries 100 nA (the tail is 72 units)
*   VBP      stage-1 PMOS gate bias: a 1/36 replica of one stage-1 PMOS (3.6 uA a side) at 100 nA, its source
*            lowered by 100 nA x 1.8 Mohm = 0.18 V, the PMOS tail's planned V_SD
*   VGN      stage-1 NMOS gate bias: a 1/10 replica of one stage-1 NMOS (3 uA a side) at 300 nA, lifted by
*            300 nA x 667 kohm = 0.2 V, the tail's planned VDS (also the RRL OTA's output common mode)
*   VCM      vdd/2, common-mode reference of both CMFB loops
* Current from VDD at tt: PB branch 0.1 + PBT branch 0.1 + VBP replica 0.1 + VGN replica 0.3 + VCM divider 0.075
* = 0.675 uA (IBIAS itself is the bench's 0.2 uA). Budget 0.85 uA with the reference.
.subckt bias VDD VSS IBIAS NB PB PBT VBP VGN VCM
* NMOS reference diode: two units in parallel take the 200 nA; gm/ID about 15 at 200 nA/um, L=8u for
* mirror accuracy (gm/gds 63) and a low sigma(VT) (4 um^2 a unit)
XMNR1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u   $ NMOS unit, 100 nA
XMNR2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u   $ NMOS unit, 100 nA
* NB is the reference diode's gate node
XRNB IBIAS NB VSS rhigh w=0.5u l=5u                   $ 15 kohm: separates the NB net from the diode node (no DC current)
XCNB NB VSS cap_cmim w=10u l=10u                      $ 150 fF: NB decoupling against switch kicks in the blocks
* PMOS reference: one NMOS unit pulls 100 nA from a PMOS diode unit; PMOS unit w=1.5u l=8u is gm/ID about 14
* at 67 nA/um (tables, L=8u), VSG about 0.5 V
XMNP PB NB VSS VSS sg13_lv_nmos w=0.5u l=8u          $ NMOS unit, 100 nA
XMPR PB PB VDD VDD sg13_lv_pmos w=1.5u l=8u          $ PMOS unit diode, 100 nA
XCPB VDD PB cap_cmim w=10u l=10u                      $ 150 fF: PB decoupled to VDD, so PB follows supply tones
* PBT: one NMOS unit pulls 100 nA from a diode unit of the stage-1 PMOS tail (w=1.33u l=2u, 75 nA/um, gm/ID
* about 20, V_DSsat about 0.1 V): the tail (72 units) then carries 7.2 uA whatever GP's common mode
XMNT PBT NB VSS VSS sg13_lv_nmos w=0.5u l=8u         $ NMOS unit, 100 nA
XMPT PBT PBT VDD VDD sg13_lv_pmos w=1.33u l=2u       $ PMOS tail unit diode, 100 nA
XCPBT VDD PBT cap_cmim w=10u l=10u                    $ 150 fF: PBT follows VDD, so the tail current ignores supply tones
* VBP: replica of one stage-1 PMOS side (w=128u l=2u at 3.6 uA, 28 nA/um, gm/ID 24) at 1/36 of its width and
* current: w=3.56u l=2u at 100 nA, diode-connected, bulk on its source as the pair's; its source sits 0.18 V under
* VDD (1.8 Mohm rhigh at 100 nA, 0.23 V at wcs, 0.14 V at bcs), the PMOS tail's V_SD: with GP at VBP the pair's
* source, and so the tail's drain, sits there too. The tail, not VBP, sets the current; VBP sets the tail's V_SD.
XRV VDD SV VSS rhigh w=0.5u l=662u                    $ 1.8 Mohm (1360 ohm/sq, 1324 sq): the tail's 0.18 V
XMPV VBP VBP SV SV sg13_lv_pmos w=3.56u l=2u          $ 1/36 replica of the stage-1 PMOS, gm/ID 24
XMNV VBP NB VSS VSS sg13_lv_nmos w=0.5u l=8u         $ NMOS unit, 100 nA out of the replica
XCVBP1 VDD VBP cap_cmim w=57.7u l=57.7u                $ 2 x 5 pF: VBP follows VDD as the stage-1 PMOS source does, and
XCVBP2 VDD VBP cap_cmim w=57.7u l=57.7u                $ holds against the RRL OTA's replica gates (about 1.2 pF), which fed its CM loop back
* VGN: replica of one stage-1 NMOS side (w=27u l=4u at 3 uA, 110 nA/um, gm/ID 23) at 1/10: w=2.7u l=4u at
* 300 nA, diode-connected, its source lifted by 667 kohm rhigh (0.2 V, the tail's VDS: VDSsat 0.13 V + margin).
* 300 nA (not 100) keeps VGN's output resistance near 700 kohm, so PRE settles the 2 x 15 pF of GN onto it with
* tau = 21 us, five time constants within the two PRE periods (doc/failures/vgn-too-weak-for-pre.md).
XMPG VGN PB VDD VDD sg13_lv_pmos w=4.5u l=8u         $ three PMOS units, 300 nA into the replica
XMNG VGN VGN XS VSS sg13_lv_nmos w=2.7u l=4u         $ 1/10 replica of the stage-1 NMOS, gm/ID 23
XRG XS VSS VSS rhigh w=0.5u l=225u                    $ 667 kohm (1360 ohm/sq, 490 sq): 0.2 V for the tail's VDS
XCVGN1 VGN VSS cap_cmim w=57.7u l=57.7u                $ 2 x 5 pF: holds VGN through PRE and against the RRL OTA's replica
XCVGN2 VGN VSS cap_cmim w=57.7u l=57.7u                $ gates (about 1.2 pF): with 600 fF VGN followed them and the OTA's CM loop rang at 70 kHz
* VCM = vdd/2: two equal rhigh of 8 Mohm, 75 nA at 1.2 V (power: the 11 uW limit)
XRC1 VDD VCM VSS rhigh w=0.5u l=2706u                 $ 8 Mohm upper half of the divider
XRC2 VCM VSS VSS rhigh w=0.5u l=2706u                 $ 8 Mohm lower half
XCVCM VCM VSS cap_cmim w=28u l=28u                    $ 1.2 pF: absorbs the CMFB refresh charge (tau 4.8 us, T/2 = 12.5 us)
.ends bias
