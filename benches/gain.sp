* kedra gain bench: closed-loop gain at f_CH/20 and the amplifier's power, chopped transient from power-up
* The whole amplifier (kedra) at the corner's supply, 200 nA into IBIAS, 2 pF from each output to VSS.
* Input: 1 mV peak differential at 1 kHz (f_CH/20) on a vdd/2 common mode. 100 chopping periods (5 ms); the
* figures use periods 61 to 100 (3 to 5 ms, two tone periods, coherent).
*   gain_db  = 20 log10(out/in) at the tone, single-bin DFT of OUTP-OUTN (benches/measure/gain.py)
*   power_uw = mean over 3-5 ms of vdd*I(VDD) (which includes the 200 nA IBIAS, fed from vdd here) plus the mean
*              power that the PH1, PH2, RRLP and PRE sources deliver
.include benches/common/supply_clocks.inc
.include ip/kedra.spice
.param vincm={vdd/2}
VINP inp 0 DC {vincm} SIN({vincm} 0.5m 1k)
VINN inn 0 DC {vincm} SIN({vincm} -0.5m 1k)
XDUT vdd 0 inp inn outp outn ibias ph1 ph2 rrlp pre kedra
CLP outp 0 2p
CLN outn 0 2p
.options method=gear reltol=1e-3
.control
set num_threads=1
save v(outp) v(outn) v(vdd) i(vdd) v(ph1) v(ph2) v(rrlp) v(pre) i(vmph1) i(vmph2) i(vmrrlp) i(vmpre)
tran 100n 5m 0 0.5u uic
let psup = -v(vdd)*i(vdd)
let pclk = v(ph1)*i(vmph1) + v(ph2)*i(vmph2) + v(rrlp)*i(vmrrlp) + v(pre)*i(vmpre)
meas tran psup_avg avg psup from=3m to=5m
meas tran pclk_avg avg pclk from=3m to=5m
let power_uw = (psup_avg + pclk_avg)*1e6
let pclk_uw = pclk_avg*1e6
echo "power_uw = $&power_uw"
echo "clock_power_uw = $&pclk_uw"
linearize v(outp) v(outn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn)
.endc
.end
