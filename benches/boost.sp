* ======================================================================================================================
* boost.sp: open-input loop gain of the boost (DR29), choppers frozen
* ======================================================================================================================
* kedra boost bench: the boost's positive loop with an electrode off, by AC with the choppers frozen in phase 1. The
* set-up is benches/common/frozen.inc's, copied below line for line but for the one change that the bench needs:
* kedra_open's BOP/BON on the nodes bop/bon rather than on outp/outn, so that the boost loop can be broken between the
* output and its C_B drive (frozen.inc ties them together, as kedra does). BST is high (vdd).
* - FB tied to OUT (the main loop closed, as in the noise bench), CMC nets closed through 0 V sources.
* - The inputs open: INP and INN are held only by 10 Gohm each to vdd/2 so that the op is defined. At 10 Hz the X
*   node's 14 to 15 pF is 1.1 Gohm, so 10 Gohm is a tenth of its admittance and in quadrature with it (|T| moves by
*   0.5 %); 1e12 ohm against .options rshunt's 1e12 to ground would have set X's DC at a third of vdd/2.
* - The break: a differential voltage source in series from the driver (outp/outn) to the load (bop/bon: the BST
*   gates, the chopper and C_B, a few hundred fF against the output's closed-loop ohms, so voltage injection alone is
*   exact to well under 1 %). T = -v_return/v_injected = -(OUTP-OUTN)/(BOP-BON): the boost's positive feedback makes
*   T about -G C_B/(C_S + C_p + C_B); its magnitude is the figure.
* Runs: a sweep 10 Hz to 20 kHz (40 points a decade) and the 2 kHz tone. benches/measure/boost.py prints
* boost_loop_open (the maximum of |T| over the sweep), boost_loop_2k (|T| at 2 kHz) and its phase; the run fails on
* a transient-op fallback.
.include ip/kedra.spice
* ---- frozen.inc's set-up (choppers and CMFB switches in phase 1, R_eff, CM keepers, DC paths; reasons there) ----
VDD vdd 0 {vdd}
IIB vdd ibias 200n
VPH1 ph1 0 {vdd}
VPH2 ph2 0 0
VRRLP rrlp 0 0
VPRE pre 0 0
* R_eff of GN's and GP's switched resistors by corner (vdd 1.08 ss, 1.20 tt, 1.32 ff): the model bench's csw values
* to two figures (its first method's 478/601/385 and 482/537/390 Mohm, within 1 % of the final ones). A curve through
* vdd with 385/390 Mohm at ff left the pm bench's op failing there (NaN in gmin and source stepping) where 390/390 and
* 446/446 converged, so the values are exact constants
.param reffn={vdd < 1.14 ? 6.0e8 : (vdd < 1.26 ? 4.8e8 : 3.9e8)}
.param reffp={vdd < 1.14 ? 5.4e8 : (vdd < 1.26 ? 4.8e8 : 3.9e8)}
XOPEN vdd 0 inp inn fbp fbn outp outn ibias ph1 ph2 rrlp pre o1p o1n gnp gnn gpp gpn
+ rrp rrn rpp rpn cmc1 cmc2 vcm nb vbp vgn vdd bop bon kedra_open  $ BST high; the boost driven from bop/bon (the break)
XCMFB1 vdd 0 o1p o1n cmc1s vcm nb ph1 ph2 sc_cmfb
XCMFB2 vdd 0 outp outn cmc2s vcm nb ph1 ph2 sc_cmfb
LDGNP gnp ldgnp 1e12
RDGNP ldgnp kgnp 1e6 noisy=0
BKGNP kgnp 0 V = v(vgn) + 0.05*tanh(0.2*(v(outn)-v(outp)))
LDGNN gnn ldgnn 1e12
RDGNN ldgnn kgnn 1e6 noisy=0
BKGNN kgnn 0 V = v(vgn) + 0.05*tanh(0.2*(v(outp)-v(outn)))
LDGPP gpp ldgpp 1e12
RDGPP ldgpp vbp 1e6 noisy=0
LDGPN gpn ldgpn 1e12
RDGPN ldgpn vbp 1e6 noisy=0
REGNP gnp hrrp {reffn}
LHRRP rrp hrrp 1e15
CHRRP hrrp 0 1
REGNN gnn hrrn {reffn}
LHRRN rrn hrrn 1e15
CHRRN hrrn 0 1
REGPP gpp hrpp {reffp}
LHRPP rpp hrpp 1e15
CHRPP hrpp 0 1
REGPN gpn hrpn {reffp}
LHRPN rpn hrpn 1e15
CHRPN hrpn 0 1
BK1 k1 0 V = v(nb) + 0.2*tanh(50*((v(o1p)+v(o1n))/2 - v(vcm)))
LK1 k1 cmc1s 1e15
BK2 k2 0 V = v(nb) + 0.2*tanh(50*((v(outp)+v(outn))/2 - v(vcm)))
LK2 k2 cmc2s 1e15
CLP outp 0 2p
CLN outn 0 2p
* a 1e12 ohm shunt from every node to ground (ngspice's rshunt: a conductance on the matrix diagonal, no device and no
* noise): with RRLP low each switched rhigh floats between two open switches, and the extracted core's islands made
* the matrix singular in source stepping at ss_1v08_0c (doc/failures/frozen-op-rrl-cm-loops.md); 1e12 ohm is
* three decades above every bias path it sits beside and 1e4 above GN's impedance at f_CH
.options rshunt=1e12
* gmin 1e-11 S (ngspice's default is 1e-12) beside every junction: with it the op converges by Newton at the three
* corners with the core schematic as well as extracted; without it the schematic noise run at ff_1v32_70c fell back
* to a transient op in its later analyses (each .noise and .ac solves the op again). 1e-11 S is 100 Gohm, 0.5 % of
* R_eff's conductance on GN and noiseless
.options gmin=1e-11
* starting guesses for the op (Newton does not find it from zero through the high-gain CM and RRL loops)
.nodeset v(o1p)={vdd/2} v(o1n)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
* VGN and VBP move with the corner's process and temperature as much as with its supply; the three corners' op
* values (0.606/0.483/0.343 V and 0.311/0.563/0.849 V at ss/tt/ff) lie near the lines vgnx and vbpx of vdd
.param vgnx={0.606-1.095*(vdd-1.08)} vbpx={0.311+2.243*(vdd-1.08)}
.nodeset v(gnp)={vgnx} v(gnn)={vgnx} v(rrp)={vgnx} v(rrn)={vgnx} v(vgn)={vgnx}
.nodeset v(gpp)={vbpx} v(gpn)={vbpx} v(rpp)={vbpx} v(rpn)={vbpx} v(vbp)={vbpx}
.nodeset v(cmc1s)=0.28 v(cmc2s)=0.28
* and inside the RRL OTA, whose two CM loops Newton does not find from zero at ff_1v32_70c (its op alone converges
* by gmin stepping; in the whole frozen amplifier it fell back to a transient op until these were given)
.nodeset v(xopen.xrrl.srcp)={vbpx+0.15} v(xopen.xrrl.srcg)={vgnx+0.12} v(xopen.xrrl.drt)=0.3 v(xopen.xrrl.drg)=0.2
.nodeset v(xopen.xrrl.ebt)=0.25 v(xopen.xrrl.eg)=0.15 v(xopen.xrrl.xb)={vbpx} v(xopen.xrrl.yb)={vbpx}
.nodeset v(xopen.xrrl.xg)={vgnx} v(xopen.xrrl.yg)={vgnx}
* ---- the bench ----
.param vh={vdd/2}
VHALF vh 0 {vh}
RHP inp vh 1e10
RHN inn vh 1e10
VFBP fbp outp 0
VFBN fbn outn 0
VC1 cmc1 cmc1s 0
VC2 cmc2 cmc2s 0
VBJP bop outp DC 0 AC 0.5
VBJN bon outn DC 0 AC -0.5
.control
set num_threads=1
op
echo "op_inp = $&v(inp)"
echo "op_inn = $&v(inn)"
echo "op_outp = $&v(outp)"
echo "op_outn = $&v(outn)"
echo "op_gnp = $&v(gnp)"
set wr_singlescale
set wr_vecnames
ac dec 40 10 20k
let t = -(v(outp)-v(outn))/(v(bop)-v(bon))
let tmag = mag(t)
let tph = 180/pi*cph(t)
wrdata sweep.txt tmag tph
ac lin 1 2k 2k
let t = -(v(outp)-v(outn))/(v(bop)-v(bon))
let tmag = mag(t)
let tph = 180/pi*cph(t)
wrdata tone.txt tmag tph
.endc
.end
