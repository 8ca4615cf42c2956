* ======================================================================================================================
* electrode.sp: gain, input impedance and CMRR behind an electrode's source resistance, boost on
* ======================================================================================================================
* kedra behind the ECG standards' electrode imbalance network's resistance, 51 kohm in each input (1 kohm of
* supply.inc and 50 kohm here; the network's 47 nF would pass the 2 kHz tone, and in the ECG band the signal sees the
* 51 kohm: DR22), BST high (the product's mode), the two tones of benches/common/two_tones.inc, 100 periods.
* Figures (benches/measure/zin_cmrr.py) over periods 61 to 100:
*   gain_db   20 log10(out/in) at 2 kHz, with the 1 mV at the source: what the electrode's resistance leaves
*   zin_mohm  differential input impedance at 2 kHz at the pins, from the charge the sources deliver: the pins'
*             voltage and the current are integrated here before any resampling (the current is a train of spikes
*             of 51 kohm x C_S that a resampled record steps over: DR21), then fitted at 2 kHz
*   cmrr_db   20 log10(A_dm/A_cm), A_cm = differential output at 1 kHz over the 10 mV common-mode tone
.param rextra=50k bst={vdd} trel=0  $ trel: the clocks run from the supply's ramp (timed_clocks.inc)
.include benches/common/two_tones.inc
.include ip/kedra.spice
* trap: converged on the chopped input's charge (zin_low at tt 0.801 Mohm at reltol 1e-3 and 0.802 at 1e-4), where
* gear at 1e-3 read 0.927 (doc/failures/zin-gear-charge.md)
.options method=trap reltol=1e-3
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) i(vinp) i(vinn)
* maximum step 1 us (0.5 us before): at tt gain_db 39.841 against 39.842, zin_mohm 8.381 against 8.382, cmrr_db
* 86.77 against 86.75, 214 s against 223 s of CPU (step 5, side by side; build/ms1_electrode, build/ms05_electrode)
tran 100n 2.5m 0 1u uic
* integrals on ngspice's own time points, before the resampling of linearize
let qin = integ(i(vinp) - i(vinn))
let fin = integ(v(inp) - v(inn))
linearize v(outp) v(outn) qin fin
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn) qin fin
.endc
.end
