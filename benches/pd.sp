* ======================================================================================================================
* pd.sp: idle current with PD high, from a transient
* ======================================================================================================================
* kedra pd bench (DR25, DR32): the amplifier's supply current with PD (power-down) high, taken from a transient, not
* from an op (a failed op silently becomes a transient one and leaves nodes where they happen to fall).
* kedra at the corner's supply, the amplifier on vdda (through the 0 V source VMA, whose current is the amplifier's
* supply current: every block's devices and its clock inverters), IBIAS's source, the clock drivers and PD's driver
* on vdd (supply.inc's ramp and 200 nA, clock_drivers.inc's standard-cell inverters). Inputs at vdd/2 through 1 kohm,
* 2 pF loads, BST high.
* What the timing logic does is stood in for by timed sources, as the chop deck's timed_clocks.inc does:
*   0 to 25 us    power-up with PRE high (as after reset) and one chopping period of PH1 and PH2 (RRLP and FS low,
*                 as during PRE): the bias tree and stage 1 come up (idd_run_ua, 20 to 25 us, shows the amplifier on)
*   25 us         PD rises (5 ns edge, through a standard-cell inverter as every logic output); the logic then holds
*                 PRE high and PH1, PH2, RRLP and FS low, and the chip's reference goes down with PD: IBIAS's source
*                 is supply.inc's 200 nA less 200 nA x PD (BIBPD returns it to vdd), so no current enters IBIAS
*   60 to 100 us  idle: idd_pd_na = mean of the amplifier's supply current (benches/measure/pd.py)
* The parked levels at 100 us are printed by pd.py (GN, GP, the outputs, VCM) and checked: GN and the outputs at VSS,
* GP at VDD, each within 50 mV, or the run fails. The start after a release is shown outside CI: benches/pd_release.sp.
.include benches/common/supply.inc
.include benches/common/clock_drivers.inc
.include ip/kedra.spice
* the logic's levels (0/1 V), as timed_clocks.inc writes them: one period of PH1 and PH2, then low; PRE high
VPH1I ph1i  0 PWL(0 0 0.1u 0 0.105u 1 12.395u 1 12.4u 0)
VPH2I ph2i  0 PWL(0 0 12.6u 0 12.605u 1 24.895u 1 24.9u 0)
VRLPI rrlpi 0 0
VPREI prei  0 1
VFSI  fsi   0 0
VPDI  pdi   0 PWL(0 0 25u 0 25.005u 1)
.include benches/common/pd_drive.inc
VINP  srcp  0     {vdd/2}
VINN  srcn  0     {vdd/2}
XDUT  vdda 0 inp inn outp outn ibias ph1 ph2 rrlp pre fs vdd pd kedra  $ BST high, PD from the driver
CLP   outp  0     2p
CLN   outn  0     2p
* gear at reltol 1e-3 with chgtol 1e-13: with the chop deck's trap the run stopped at ss_1v08_0c 1.2 us after PD
* rose ("timestep too small" at ibias) once rrl_ota's latch release XRLG was in, whose well sits on its source DRG, a
* node that PD leaves with every current off (with XRLG's well on VDD, or without XRLG, trap ran); gear runs it at
* every corner, idd_pd_na within 0.08 nA of trap's at tt and ff (doc/failures/rrl-g-loop-reset-latch.md)
.options method=gear reltol=1e-3 chgtol=1e-13
.control
set num_threads=1
save i(vma) v(vdd) v(pd) v(outp) v(outn) v(xdut.gnp) v(xdut.gnn) v(xdut.gpp) v(xdut.gpn) v(xdut.vcm) v(ibias)
tran 50n 100u 0 0.5u uic
set wr_singlescale
set wr_vecnames
wrdata pd.txt i(vma) v(vdd) v(pd) v(outp) v(outn) v(xdut.gnp) v(xdut.gnn) v(xdut.gpp) v(xdut.gpn) v(xdut.vcm) v(ibias)
.endc
.end
