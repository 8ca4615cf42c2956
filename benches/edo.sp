* ======================================================================================================================
* edo.sp: the gain with +50 mV of differential electrode offset at the input (the servo on)
* ======================================================================================================================
* kedra at the corner's supply, BST high (the product's mode), 200 nA IBIAS, 2 pF loads, timed clocks through
* standard-cell inverters with FS high for 40 periods after PRE (benches/common/supply_clocks.inc), each input through
* its 1 kohm. Input: the gain bench's 1 mV peak differential tone at 2 kHz on +50 mV of differential DC (INP 25 mV
* above vdd/2, INN 25 mV under it), from power-up: the electrode offset is there when the amplifier starts, and the
* servo (ip/dsl.spice) takes it out during FS. 100 periods; figures over periods 61 to 100 (benches/measure/edo.py):
*   gain_db    20 log10(out/in) at 2 kHz, single-bin DFT of OUTP-OUTN (as the gain bench)
*   out_dc_mv  the mean of OUTP-OUTN over the window, mV: what the servo leaves of 100 x 50 mV
*   out_pk_mv  the largest |OUTP-OUTN| in the window, mV (the output's range is about 400 mV)
.param vedo=50m
.include benches/common/supply_clocks.inc
.include ip/kedra.spice
.param vincm={vdd/2}
VINP srcp 0 DC {vincm+vedo/2} SIN({vincm+vedo/2} 0.5m 2k)
VINN srcn 0 DC {vincm-vedo/2} SIN({vincm-vedo/2} -0.5m 2k)
XDUT vdd 0 inp inn outp outn ibias ph1 ph2 rrlp pre fs vdd 0 kedra  $ BST high: the boost on (the product's mode)
CLP outp 0 2p
CLN outn 0 2p
* the chop deck's solver settings (trap at reltol 1e-3, chgtol 1e-13; supply.inc's start-up breakpoints)
.options method=trap reltol=1e-3 chgtol=1e-13
.control
set num_threads=1
save v(outp) v(outn) v(xdut.xdsl.hp) v(xdut.xdsl.hn) v(xdut.xdsl.np) v(xdut.xdsl.nn) v(xdut.xdsl.xotp.x) v(xdut.xdsl.xotn.x)
tran 100n 2.5m 0 0.5u uic
let vd = v(xdut.xdsl.hp)-v(xdut.xdsl.hn)
linearize v(outp) v(outn) vd v(xdut.xdsl.hp) v(xdut.xdsl.hn) v(xdut.xdsl.np) v(xdut.xdsl.nn) v(xdut.xdsl.xotp.x) v(xdut.xdsl.xotn.x)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn) vd
wrdata diag.txt v(xdut.xdsl.hp) v(xdut.xdsl.hn) v(xdut.xdsl.np) v(xdut.xdsl.nn) v(xdut.xdsl.xotp.x) v(xdut.xdsl.xotn.x)
.endc
.end
