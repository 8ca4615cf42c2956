* ======================================================================================================================
* gain.sp: closed-loop gain and power, clocked by the timing logic
* ======================================================================================================================
* The whole amplifier (kedra) at the corner's supply, 200 nA into IBIAS, 2 pF from each output to VSS, input through
* 1 kohm a side (benches/common/supply.inc). PH1, PH2, RRLP, PRE and FS come from rtl/kedra_timing.sv running in Icarus
* through d_cosim (benches/common/logic_clocks.inc), through standard-cell inverters (clock_drivers.inc).
* Input: 1 mV peak differential at 2 kHz (f_CH/20) on a vdd/2 common mode. 2.5 ms (the logic's first period starts
* at 1.589 us, so 99.9 periods); the figures use 1.5 to 2.5 ms (40 periods, two tone periods, coherent).
*   gain_db  = 20 log10(out/in) at the tone, single-bin DFT of OUTP-OUTN (benches/measure/gain.py)
*   power_uw = mean over 1.5-2.5 ms of vdd*I(VDD) (which includes the 200 nA IBIAS and the clock inverters, fed from
*              vdd here) plus the mean power that the PH1, PH2, RRLP, PRE and FS sources deliver to the inverters
.include benches/common/supply.inc
.include benches/common/logic_clocks.inc
.include benches/common/clock_drivers.inc
.include ip/kedra.spice
.param vincm={vdd/2}
VINP srcp 0 DC {vincm} SIN({vincm} 0.5m 2k)
VINN srcn 0 DC {vincm} SIN({vincm} -0.5m 2k)
XDUT vdd 0 inp inn outp outn ibias ph1 ph2 rrlp pre fs vdd 0 kedra  $ BST high: the boost on (the product's mode)
CLP outp 0 2p
CLN outn 0 2p
* trap at reltol 1e-3: against gear at 1e-3 at tt 374 s against 414 s, gain_db 39.8564 against 39.8625 and power_uw
* 10.7125 against 10.7112; 39.734 and 39.901 dB at ss and ff. chgtol 1e-13, the chop deck's: on step 4's core at tt
* gain_db 39.8920 against 39.8924, power_uw 10.721 against 10.7215, spike_peak_frac 0.5272 against 0.5274, in 250 s
* against 395 s (not side by side; doc/design-note.md, "Simulation time")
.options method=trap reltol=1e-3 chgtol=1e-13
.control
set num_threads=1
* the timing logic for d_cosim, compiled into the run's folder (a failed compile leaves no kedra_timing.vvp and
* d_cosim then stops the run)
shell iverilog -g2012 -o kedra_timing.vvp $ROOT/benches/common/kedra_timing_cosim.sv $ROOT/rtl/kedra_timing.sv
save v(outp) v(outn) v(ph1) v(vdd) i(vdd) v(ph1d) v(ph2d) v(rrlpd) v(pred) v(fsd) i(vmph1) i(vmph2) i(vmrrlp) i(vmpre)
+ i(vmfs) v(fs)
* maximum step 1 us (0.5 us before): at tt gain_db 39.893 and power_uw 10.238 both ways, spike_peak_frac 0.5279
* against 0.5274, 273 s against 282 s of CPU (step 5, side by side; build/ms1_gain, build/ms05_gain)
tran 100n 2.5m 0 1u uic
let psup = -v(vdd)*i(vdd)
let pclk = v(ph1d)*i(vmph1) + v(ph2d)*i(vmph2) + v(rrlpd)*i(vmrrlp) + v(pred)*i(vmpre) + v(fsd)*i(vmfs)
meas tran psup_avg avg psup from=1.5m to=2.5m
meas tran pclk_avg avg pclk from=1.5m to=2.5m
* FS from the logic: high from PRE's end (101.6 us) for 40 periods (to 1101.6 us)
meas tran fs_rise when v(fs)=0.6 rise=1
meas tran fs_fall when v(fs)=0.6 fall=1
let fs_start_us = fs_rise*1e6
let fs_end_us = fs_fall*1e6
echo "fs_start_us = $&fs_start_us"
echo "fs_end_us = $&fs_end_us"
let power_uw = (psup_avg + pclk_avg)*1e6
let pclk_uw = pclk_avg*1e6
echo "power_uw = $&power_uw"
echo "clock_power_uw = $&pclk_uw"
linearize v(outp) v(outn) v(ph1)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn) v(ph1)
.endc
.end
