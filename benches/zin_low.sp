* ======================================================================================================================
* zin_low.sp: input impedance and CMRR with the boost off (BST low), 1 kohm sources
* ======================================================================================================================
* kedra with BST low (the boost's gates open: the chopped C_S alone), each input through 1 kohm, the two tones of
* benches/common/two_tones.inc, 100 periods; the same figures as benches/electrode.sp (benches/measure/zin_cmrr.py):
* zin_mohm here is the unboosted input impedance, about 1/(2 f_CH (C_S + C_p)), which the electrode bench's figure
* (BST high) is compared with. Typical corner only (the boost mode is the product's; this shows what BST low changes).
.param rextra=1m bst=0 trel=0  $ trel: the clocks run from the supply's ramp (timed_clocks.inc)
.include benches/common/two_tones.inc
.include ip/kedra.spice
* trap: converged on the chopped input's charge (zin_low at tt 0.801 Mohm at reltol 1e-3 and 0.802 at 1e-4), where
* gear at 1e-3 read 0.927 (doc/failures/zin-gear-charge.md)
.options method=trap reltol=1e-3
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) i(vinp) i(vinn)
tran 100n 2.5m 0 0.5u uic
* integrals on ngspice's own time points, before the resampling of linearize
let qin = integ(i(vinp) - i(vinn))
let fin = integ(v(inp) - v(inn))
linearize v(outp) v(outn) qin fin
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn) qin fin
.endc
.end
