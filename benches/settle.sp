* kedra settle bench: RRL settling from power-up with a 2 mV-class stage-1 offset.
* kedra built from kedra_open and its two sc_cmfb cells (as ip/kedra.spice does) so that O1 is reachable; 0.2 uA DC
* from O1P to O1N (about 1.6 mV input-referred at Gm = 125 uS), zero input, 200 nA IBIAS, 2 pF loads, PRE for
* two periods, 100 periods. Figures (benches/measure/settle.py): rrl_settle_periods, the final correction, GN's
* common mode against VGN, GP's drift, k*S.
.include benches/common/supply_clocks.inc
.include ip/kedra.spice
VINP inp 0 {vdd/2}
VINN inn 0 {vdd/2}
XOPEN vdd 0 inp inn outp outn outp outn ibias ph1 ph2 rrlp pre o1p o1n gnp gnn gpp gpn
+ rrp rrn rpp rpn cmc1 cmc2 vcm nb vbp vgn kedra_open
XCMFB1 vdd 0 o1p o1n cmc1 vcm nb ph1 ph2 sc_cmfb
XCMFB2 vdd 0 outp outn cmc2 vcm nb ph1 ph2 sc_cmfb
IOS o1p o1n 200n
CLP outp 0 2p
CLN outn 0 2p
.options method=gear reltol=1e-3
.control
set num_threads=1
save v(rrp) v(rrn) v(gnp) v(gnn) v(gpp) v(gpn) v(vgn) v(outp) v(outn) v(o1p) v(o1n) v(cmc1) v(cmc2) v(vbp)
tran 100n 5m 0 0.5u uic
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(rrp) v(rrn) v(gnp) v(gnn) v(gpp) v(gpn) v(vgn) v(outp) v(outn) v(o1p) v(o1n) v(cmc1) v(cmc2) v(vbp)
.endc
.end
