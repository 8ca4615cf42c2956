* kedra psrr bench: a 20 mV peak supply tone at f_CH/20 (1 kHz), zero differential input, chopped transient from
* power-up. kedra, 200 nA IBIAS, 2 pF loads, inputs at the nominal vdd/2 (from the source, not from the supply).
* Figures over periods 61 to 100 (benches/measure/psrr.py): psrr_db = 20 log10(100*0.02/out at 1 kHz) and the
* DFT floor at an empty bin. Run with mismatch samples by signoff (the psrr row).
.include benches/common/supply_clocks.inc
.include ip/kedra.spice
* the supply's tone rides on the ramped supply: VDD from the include plus a series 20 mV sine
VINP inp 0 {vdd/2}
VINN inn 0 {vdd/2}
VTONE vdda vdd DC 0 SIN(0 20m 1k)
XDUT vdda 0 inp inn outp outn ibias ph1 ph2 rrlp pre kedra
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
