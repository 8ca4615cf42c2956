* ======================================================================================================================
* clock_drivers.inc: the clocks through kit standard-cell inverters
* ======================================================================================================================
* Each clock reaches the amplifier through a kit standard-cell inverter (sg13g2_inv_1) supplied from vdd (DR14). The
* logic levels ph1i, ph2i, rrlpi, prei and fsi (0/1 V, from timed_clocks.inc or logic_clocks.inc) become the
* complement, scaled by the supply as it ramps, so no gate runs above vdd; the inverters' current is part of vdd's.
* The drivers' own current is read through 0 V sources (VM...) for the power figure.
BPH1   ph1s  0     V = (1-v(ph1i))*v(vdd)
BPH2   ph2s  0     V = (1-v(ph2i))*v(vdd)
BRRLP  rrlps 0     V = (1-v(rrlpi))*v(vdd)
BPRE   pres  0     V = (1-v(prei))*v(vdd)
BFS    fss   0     V = (1-v(fsi))*v(vdd)
VMPH1  ph1s  ph1d  0
VMPH2  ph2s  ph2d  0
VMRRLP rrlps rrlpd 0
VMPRE  pres  pred  0
VMFS   fss   fsd   0
XDPH1  ph1   ph1d  vdd 0 sg13g2_inv_1
XDPH2  ph2   ph2d  vdd 0 sg13g2_inv_1
XDRRLP rrlp  rrlpd vdd 0 sg13g2_inv_1
XDPRE  pre   pred  vdd 0 sg13g2_inv_1
XDFS   fs    fsd   vdd 0 sg13g2_inv_1
