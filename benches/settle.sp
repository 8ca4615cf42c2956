* ======================================================================================================================
* settle.sp: RRL settling from a held reset
* ======================================================================================================================
* kedra settle bench: RRL settling with a 2 mV-class stage-1 offset, from the start that the timing logic's rst_n
* gives (the datasheet: rst_n released with vdd in range). The supply ramps from 0 in 1 us with the reset held: PRE
* high, PH1, PH2, RRLP and FS low, so the choppers and CMFB switches are open and every floating node (the RRL OTA's
* outputs among them) stays where the ramp left it; four periods later (trel = 100 us, after the bias tree has
* settled) the logic is released and runs its normal sequence from timed_clocks.inc: PH1 and PH2 at once, PRE for
* four periods, then an RRLP pair every period, 100 periods after the release. (A start from the reset state's DC
* operating point is no better defined: those nodes then have no DC path but leakage, and ngspice's gmin and source
* stepping fail on it at ss and ff; doc/failures/rrl-g-loop-reset-latch.md.)
* kedra built from kedra_open and its two sc_cmfb cells (as ip/kedra.spice does) so that O1 is reachable; 0.2 uA DC
* from O1P to O1N (about 1.2 mV input-referred at Gm = 165 uS), zero input through 1 kohm, 200 nA IBIAS, 2 pF loads,
* clocks through standard-cell inverters. Figures (benches/measure/settle.py, periods counted from the release):
* rrl_settle_periods, the final correction, the periods until both RRL output pairs hold their common modes within
* 50 mV of VGN and VBP, GN's common mode against VGN, GP's drift, k*S, and the headroom of the stage-1 devices over
* periods 61 to 100.
.param trel=100u  $ the release of the held reset (benches/measure/common.py's RELEASE_S)
.include benches/common/supply_clocks.inc
.include ip/kedra.spice
VINP srcp 0 {vdd/2}
VINN srcn 0 {vdd/2}
XOPEN vdd 0 inp inn outp outn outp outn ibias ph1 ph2 rrlp pre o1p o1n gnp gnn gpp gpn
+ rrp rrn rpp rpn cmc1 cmc2 vcm nb vbp vgn vdd outp outn vcm vcm 0 kedra_open  $ BST high, the boost from the output
XCMFB1 vdd 0 o1p o1n cmc1 vcm nb ph1 ph2 sc_cmfb
XCMFB2 vdd 0 outp outn cmc2 vcm nb ph1 ph2 sc_cmfb
IOS o1p o1n 200n
CLP outp 0 2p
CLN outn 0 2p
* trap at reltol 1e-3 with chgtol 1e-13, the chop deck's settings: against gear at 1e-4 at tt the figures held
* (step 3's core: rrl_settle_periods 17 and 17, rrl_s 108.07 and 107.31 with gear at 1e-3 in 233 s against 410 s;
* step 4's core: 18 and 18 periods, rrl_s 110.73 and 110.65, rrl_gp_share 1.605 and 1.597 against gear at 1e-3,
* 151 s against 416 s; doc/design-note.md, "Simulation time")
.options method=trap reltol=1e-3 chgtol=1e-13
.control
set num_threads=1
save v(rrp) v(rrn) v(rpp) v(rpn) v(gnp) v(gnn) v(gpp) v(gpn) v(vgn) v(outp) v(outn) v(o1p) v(o1n) v(cmc1) v(cmc2) v(vbp)
+ v(xopen.xcore.ps) v(xopen.xcore.tail) v(vdd)
* maximum step 1 us (0.5 us before): at tt 18 periods both ways, rrl_s 106.79 against 106.30, rrl_gp_share 1.673
* against 1.678, 165 s against 178 s of CPU (step 5, side by side; build/ms1_settle, build/ms05_settle)
* the record from the release on (the held reset's four periods are not written)
tran 100n 2.6m 100u 1u uic
let ps = v(xopen.xcore.ps)
let tail = v(xopen.xcore.tail)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(rrp) v(rrn) v(rpp) v(rpn) v(gnp) v(gnn) v(gpp) v(gpn) v(vgn) v(outp) v(outn) v(o1p) v(o1n) v(cmc1) v(cmc2) v(vbp)
+ ps tail v(vdd)
.endc
.end
