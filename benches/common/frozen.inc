* ======================================================================================================================
* frozen.inc: frozen set-up of the op-based benches
* ======================================================================================================================
* Frozen set-up of kedra's op-based benches (noise, pm): choppers and CMFB switches held in phase 1 (PH1 high,
* PH2, RRLP and PRE low), the real sc_cmfb cells, and in place of what only the clocks provide at DC:
* - R_eff from each gate to its RRL output (GN to RRP/RRN, GP to RPP/RPN): the clocked switched resistor's mean
*   conductance and its average noise, R_eff = M/(2 f_CH C_sw) with C_sw the charge per RRLP pulse and volt of the
*   switched rhigh as the model bench measures it at each corner (its block run csw: GN's 481, 600 and 386 Mohm,
*   GP's 485, 539 and 392 Mohm at tt, ss and ff), picked here by vdd (reffn, reffp: 480/600/390 and 480/540/390
*   Mohm); the first derivation, 446 Mohm at every corner, read low at ss and high
*   at ff, where R_eff's noise counts most (doc/failures/reff-per-corner.md).
*   R_eff meets the RRL output at a hold node (hrrp...): equal to the output at DC through 1e15 H, grounded for AC
*   by 1 F. In operation the RRL samples at T/4 and 3T/4, so the chopped signal cancels in each pulse pair and only
*   the offset correction (DC) reaches the gates; frozen straight, the OTA would feed the baseband signal back to
*   GN and cut the loop gain below a few hundred hertz, which the chopped circuit never does;
*   the op reaches its DC through a parallel noiseless 1 Mohm behind 1e12 H (open above 1 Hz: 6e15 ohm at 1 kHz)
*   to the RRL outputs' centres, VGN for GN and VBP for GP: Newton converges neither with R_eff alone as the
*   gates' DC path nor with the RRL loop closed at DC (ss_1v08_0c). These benches have no mismatch, so the RRL's
*   correction is nil and its outputs sit at those centres anyway; the op leaves out the gate tunnelling
*   current's drop across R_eff, which the settle bench prints from the chopped run (gn_cm_err_mv);
* - a CM keeper on each CMC net: E = NB + 0.2 tanh(50 * CM error), through 1e15 H, so the op holds the CM (gain 10
*   near zero, bounded to NB +- 0.2 V so that Newton cannot run it to tens of volts) against the gate tunnelling
*   current of the CMC-driven devices, and the keeper is open above 1 Hz (its resonance with the CMC net sits
*   near 1 Hz, below the 100 Hz floor of the pm search);
* - the frozen main loop's DC path (C_F alone leaves amp2's output at a rail in the op): GN's DC path above
*   ends on VGN + 0.01 x (OUTN - OUTP) (bounded to 50 mV) rather than on VGN, so at DC the main loop
*   holds the output's differential near zero, as the chopped loop does with zero input; above 1 Hz it is open.
* The includer defines the input, names the CMC nets cmc1s/cmc2s (CMFB side) and cmc1/cmc2 (driven side), and ties
* the boost's drive bop/bon to the output (as kedra does) or breaks the boost loop there (benches/boost.sp).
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
+ rrp rrn rpp rpn cmc1 cmc2 vcm nb vbp vgn vdd bop bon vcm vcm 0 kedra_open  $ BST high; the boost's drive bop/bon from the includer
* the boost's series gates from BOP/BON to its chopper (BQ) conduct in phase 1 with both ends at the output's DC, and
* the first Newton step of the op came out NaN on every node with them (ss and ff, extracted core: they alone, swapped
* for 1 kohm resistors in a copy of the deck, converged by Newton); 1 Gohm from each BQ to its drive beside them, the
* same DC and 1e-6 of the gates' conductance, noiseless, leaves the AC and noise as they were and the op converges by
* Newton (doc/failures/frozen-op-x-nodes.md). Top-level elements on the flattened nodes of the core.
RQP xopen.xcore.bqp bop 1e9 noisy=0
RQN xopen.xcore.bqn bon 1e9 noisy=0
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
* VCM at vdd/2: since step 5 its divider is 16 Mohm a half behind PD's series switch, and the model bench's frozen op
* at ff_1v32_70c failed in every method from 0 V (the clean-clone CI run at 821b371); with this start it converged by
* Newton in the first step (a copy of that run's deck, 5.7 s)
.nodeset v(vcm)={vdd/2}
* and inside the RRL OTA, whose two CM loops Newton does not find from zero at ff_1v32_70c (its op alone converges
* by gmin stepping; in the whole frozen amplifier it fell back to a transient op until these were given)
.nodeset v(xopen.xrrl.srcp)={vbpx+0.15} v(xopen.xrrl.srcg)={vgnx+0.12} v(xopen.xrrl.drt)=0.3 v(xopen.xrrl.drg)=0.2
.nodeset v(xopen.xrrl.ebt)=0.25 v(xopen.xrrl.eg)=0.15 v(xopen.xrrl.xb)={vbpx} v(xopen.xrrl.yb)={vbpx}
.nodeset v(xopen.xrrl.xg)={vgnx} v(xopen.xrrl.yg)={vgnx}
* and on the core's nodes between the choppers and the capacitors (X, Y, and the boost's Z and BQ), at the inputs'
* and the output's common mode: left to start from 0 V, the extracted step-4 core's op at ss_1v08_0c and ff_1v32_70c
* failed in every method (NaN from the first Newton steps) in one analysis of two; with these, eight ops in a row at
* ff converged (doc/failures/frozen-op-x-nodes.md)
.nodeset v(xopen.xcore.xp)={vdd/2} v(xopen.xcore.xn)={vdd/2} v(xopen.xcore.yp)={vdd/2} v(xopen.xcore.yn)={vdd/2}
.nodeset v(xopen.xcore.zp)={vdd/2} v(xopen.xcore.zn)={vdd/2} v(xopen.xcore.bqp)={vdd/2} v(xopen.xcore.bqn)={vdd/2}
