* ======================================================================================================================
* zin_cmrr.sp: input impedance and CMRR, chopped transient
* ======================================================================================================================
* kedra at the corner's supply, 200 nA IBIAS, 2 pF loads, timed clocks through standard-cell inverters, each input
* through 1 kohm (benches/common/supply_clocks.inc). Two tones at once, both coherent over 1.5 to 2.5 ms:
*   differential  1 mV peak at 2 kHz (the gain bench's tone)
*   common mode  10 mV peak at 1 kHz, on the vdd/2 common mode
* benches/measure/zin_cmrr.py takes single-bin DFTs over periods 61 to 100:
*   zin_mohm  differential input impedance at 2 kHz: (INP-INN) over the current into INP (the 1 kohm's drop, read
*             as VINP's own current)
*   cmrr_db   20 log10(A_dm/A_cm): A_dm at 2 kHz, A_cm = differential output at 1 kHz over the 10 mV tone
.include benches/common/supply_clocks.inc
.include ip/kedra.spice
.param vincm={vdd/2}
VCMT cmt  0   DC {vincm} SIN({vincm} 10m 1k)
VINP srcp cmt DC 0 SIN(0 0.5m 2k)
VINN srcn cmt DC 0 SIN(0 -0.5m 2k)
XDUT vdd 0 inp inn outp outn ibias ph1 ph2 rrlp pre vdd kedra  $ BST high: the boost on (the product's mode)
CLP  outp 0 2p
CLN  outn 0 2p
.options method=gear reltol=1e-3
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) i(vinp) i(vinn)
tran 100n 2.5m 0 0.5u uic
linearize v(outp) v(outn) v(inp) v(inn) i(vinp) i(vinn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn) v(inp) v(inn) i(vinp) i(vinn)
.endc
.end
