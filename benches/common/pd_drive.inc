* ======================================================================================================================
* pd_drive.inc: PD from the logic's level pdi, IBIAS's source turned down with it, the amplifier's supply meter
* ======================================================================================================================
* The pd and pd_release decks. The includer gives pdi (0/1 V, the logic's PD level) and includes supply.inc (vdd,
* its ramp, BIB's 200 nA into ibias) and clock_drivers.inc before this.
* PD through a standard-cell inverter from vdd, as clock_drivers.inc drives the clocks
BPD   pds   0     V = (1-v(pdi))*v(vdd)
VMPD  pds   pdd   0
XDPD  pd    pdd   vdd 0 sg13g2_inv_1
* IBIAS's source turned down with PD (the chip's reference goes down with it): supply.inc's BIB pushes 200 nA from
* vdd into ibias; this returns 200 nA x PD
BIBPD ibias vdd   I = 200n*min(1, max(0, v(vdd)/{vdd}))*v(pdi)
* the amplifier on vdda: VMA's current is its supply current (every block's devices and its clock inverters)
VMA   vdd   vdda  0
