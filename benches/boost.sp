* ======================================================================================================================
* boost.sp: open-input loop gain of the boost (DR29), choppers frozen
* ======================================================================================================================
* kedra boost bench: the boost's positive loop with an electrode off, by AC with the choppers frozen in phase 1
* (benches/common/frozen.inc), the loop broken between the output and kedra_open's BOP/BON, its C_B drive. BST is
* high (vdd).
* - FB tied to OUT (the main loop closed, as in the noise bench), CMC nets closed through 0 V sources.
* - The inputs open: INP and INN are held only by 10 Gohm each to vdd/2 so that the op is defined. At 10 Hz the X
*   node's 14 to 15 pF is 1.1 Gohm, so 10 Gohm is a tenth of its admittance and in quadrature with it (|T| moves by
*   0.5 %); 1e12 ohm against .options rshunt's 1e12 to ground would have set X's DC at a third of vdd/2.
* - The break: a differential voltage source in series from the driver (outp/outn) to the load (bop/bon: the BST
*   gates, the chopper and C_B, a few hundred fF against the output's closed-loop ohms, so voltage injection alone is
*   exact to well under 1 %). T = -v_return/v_injected = -(OUTP-OUTN)/(BOP-BON): the boost's positive feedback makes
*   T about -G C_B/(C_S + C_p + C_B); its magnitude is the figure.
* Runs: a sweep 10 Hz to 20 kHz (40 points a decade) and the 2 kHz tone. benches/measure/boost.py prints
* boost_loop_open (the maximum of |T| over the sweep), boost_loop_2k (|T| at 2 kHz) and its phase; the run fails on
* a transient-op fallback.
.include ip/kedra.spice
.include benches/common/frozen.inc
* ---- the bench ----
.param vh={vdd/2}
VHALF vh 0 {vh}
RHP inp vh 1e10
RHN inn vh 1e10
* Newton's start for the open inputs, as frozen.inc's for X behind them (doc/failures/frozen-op-x-nodes.md)
.nodeset v(inp)={vh} v(inn)={vh}
VFBP fbp outp 0
VFBN fbn outn 0
VC1 cmc1 cmc1s 0
VC2 cmc2 cmc2s 0
* C_D's plates driven by the servo, as in kedra
VDSP dp dsp 0
VDSN dn dsn 0
VBJP bop outp DC 0 AC 0.5
VBJN bon outn DC 0 AC -0.5
.control
set num_threads=1
op
echo "op_inp = $&v(inp)"
echo "op_inn = $&v(inn)"
echo "op_outp = $&v(outp)"
echo "op_outn = $&v(outn)"
echo "op_gnp = $&v(gnp)"
set wr_singlescale
set wr_vecnames
ac dec 40 10 20k
let t = -(v(outp)-v(outn))/(v(bop)-v(bon))
let tmag = mag(t)
let tph = 180/pi*cph(t)
wrdata sweep.txt tmag tph
ac lin 1 2k 2k
let t = -(v(outp)-v(outn))/(v(bop)-v(bon))
let tmag = mag(t)
let tph = 180/pi*cph(t)
wrdata tone.txt tmag tph
.endc
.end
