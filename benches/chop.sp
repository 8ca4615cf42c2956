* ======================================================================================================================
* chop.sp: offset, ripple and PSRR from one chopped run
* ======================================================================================================================
* kedra chop bench: residual offset, chopping ripple and PSRR from one run (DR19): zero differential input and a
* 20 mV peak supply tone at f_CH/20 (2 kHz), chopped transient from the start that the datasheet's rst_n gives: the
* supply ramps with the logic's reset held (PRE high, the phases low), and the logic is released four periods later
* (trel = 100 us, as the settle deck), from where the periods count (doc/failures/rrl-g-loop-reset-latch.md).
* kedra at the corner's supply with the tone, 200 nA IBIAS, 2 pF loads, clocks through standard-cell inverters on
* the clean supply (as the timing logic's own supply), both inputs at the nominal vdd/2 through 1 kohm (from the
* source, not from the supply). 100 periods after the release; figures over periods 61 to 100 of OUTP-OUTN
* (benches/measure/chop.py): the tone is removed coherently first, then offset_uv = |mean|/100 and
* ripple_uv = (max-min)/2/100; psrr_db = 20 log10(100*0.02/out at 2 kHz), with the DFT
* floor at an empty bin. Run with mismatch samples by signoff (the offset, ripple, psrr and power_mc rows).
*   power_uw = the supply power of this run over the same window (periods 61 to 100, 1.6 to 2.6 ms), counted as the
*              gain bench counts it (DR24): the power that VDD and VTONE deliver (the amplifier on vdda, IBIAS's
*              200 nA and the clock inverters on vdd: -v(vdd)*i(VDD) - v(vdda,vdd)*i(VTONE), VTONE's share being
*              the tone's product with the supply current) plus the mean power that the PH1, PH2, RRLP, PRE and FS
*              sources deliver to the inverters (FS is constant in the window; the gain bench, whose FS source is
*              constant, leaves it out)
.param trel=100u  $ the release of the held reset (benches/measure/common.py's RELEASE_S)
.include benches/common/supply_clocks.inc
.include ip/kedra.spice
VINP srcp 0 {vdd/2}
VINN srcn 0 {vdd/2}
* the tone rides on the ramped supply: node vdd from the include (clock inverters, IBIAS), the amplifier on vdda
VTONE vdda vdd DC 0 SIN(0 20m 2k)
XDUT vdda 0 inp inn outp outn ibias ph1 ph2 rrlp pre fs vdd 0 kedra  $ BST high: the boost on (the product's mode)
CLP outp 0 2p
CLN outn 0 2p
* trap at reltol 1e-3 with chgtol 1e-13 (the charge floor of the truncation-error test, 1e-14 by default): against gear
* at 1e-3, 21 % faster with trap, and 27 % faster again with chgtol (tt, side by side), two samples at each corner;
* offset, ripple and PSRR moved by small parts of their margins (doc/design-note.md, "Simulation time");
* supply.inc's start-up breakpoints let trap start
.options method=trap reltol=1e-3 chgtol=1e-13
.control
set num_threads=1
save v(outp) v(outn) v(vdd) v(vdda) i(vdd) i(vtone) v(ph1d) v(ph2d) v(rrlpd) v(pred) v(fsd) i(vmph1) i(vmph2) i(vmrrlp) i(vmpre) i(vmfs)
* maximum step 1 us (0.5 us before): two samples at tt side by side, offset 9.024/9.570 against 9.028/9.563 uV,
* ripple 8.754/17.376 against 8.658/17.285 uV, psrr 102.75/98.734 against 102.46/98.702 dB, 228 s against 250 s of
* CPU (step 5, before the bias change; build/chop_ms1, build/chop_ms05)
* the record from the release on (the held reset's four periods are not written)
tran 100n 2.6m 100u 1u uic
let psup = -v(vdd)*i(vdd) - (v(vdda)-v(vdd))*i(vtone)
let pclk = v(ph1d)*i(vmph1) + v(ph2d)*i(vmph2) + v(rrlpd)*i(vmrrlp) + v(pred)*i(vmpre) + v(fsd)*i(vmfs)
meas tran psup_avg avg psup from=1.6m to=2.6m
meas tran pclk_avg avg pclk from=1.6m to=2.6m
let power_uw = (psup_avg + pclk_avg)*1e6
echo "power_uw = $&power_uw"
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn)
.endc
.end
