* kedra chop bench: residual offset and chopping ripple, zero differential input, chopped transient from power-up
* kedra at the corner's supply, 200 nA IBIAS, 2 pF loads, both inputs at vdd/2. 100 periods; figures over periods
* 61 to 100 of OUTP-OUTN (benches/measure/chop.py): offset_uv = |mean|/100, ripple_uv = (max-min)/2/100.
* Run with mismatch samples by signoff (the offset and ripple rows).
.include benches/common/supply_clocks.inc
.include ip/kedra.spice
VINP inp 0 {vdd/2}
VINN inn 0 {vdd/2}
XDUT vdd 0 inp inn outp outn ibias ph1 ph2 rrlp pre kedra
CLP outp 0 2p
CLN outn 0 2p
.options method=gear reltol=1e-3
.control
set num_threads=1
save v(outp) v(outn)
tran 100n 5m 0 0.5u uic
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn)
.endc
.end
