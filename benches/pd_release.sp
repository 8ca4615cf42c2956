* ======================================================================================================================
* pd_release.sp: the start after a power-down's release against the start from power-up (outside CI)
* ======================================================================================================================
* kedra pd_release deck (DR32), run outside CI (it is no [[bench]] of signoff/kedra.toml; run it with
* benches/run_outside.sh pd_release CORNER, which adds it to a copy of the configuration and calls signoff sim). The gain bench's
* stimulus (1 mV peak differential at 2 kHz on vdd/2, 1 kohm a side, 2 pF loads, BST high), with the timed sources
* of timed_clocks.inc gated as the timing logic gates them (step5_common.md):
*   0 to 0.5 ms     power-up: PRE for four periods, then FS for 40 periods, RRLP pairs from period 5
*   0.5 to 1.0 ms   PD high (20 periods, one tone period, so that the tone's phase at the release is the one at
*                   power-up): IBIAS's source down with PD, PRE held high, PH1, PH2, RRLP and FS low
*   1.0 ms          PD released: the logic starts as from reset: PRE for four periods (1.0 to 1.1 ms), then FS for
*                   40 periods (1.1 to 2.1 ms), RRLP pairs from the fifth period, PH1 and PH2 from the release on
*   to 3.5 ms       100 periods after the release, as the gain bench runs 100 after power-up
* benches/measure/pd_release.py prints the gain over periods 61 to 100 after the release, the difference between the
* first 20 periods after the release and the first 20 after power-up, the current in power-down, and the periods after
* the release until both RRL output pairs hold their common modes within 50 mV of VGN and VBP, and plots both starts.
.include benches/common/supply.inc
.include benches/common/clock_drivers.inc
.include ip/kedra.spice
* free-running phases and RRL pulses (timed_clocks.inc's waveforms), and the logic's gates on them
VPH1R ph1r  0 PWL(0 0 0.1u 0 0.105u 1 12.395u 1 12.4u 0 25u 0) r=0
VPH2R ph2r  0 PWL(0 0 12.6u 0 12.605u 1 24.895u 1 24.9u 0 25u 0) r=0
VRLPR rrlpr 0 PWL(0 0 6.25u 0 6.252u 1 6.2744u 1 6.2764u 0 18.75u 0 18.752u 1 18.7744u 1 18.7764u 0 25u 0) r=0
* PD high 0.5 to 1.0 ms; PRE high for four periods after power-up and after the release, and during PD
VPDI  pdi   0 PWL(0 0 500u 0 500.005u 1 1000u 1 1000.005u 0)
VPREI prei  0 PWL(0 1 100u 1 100.005u 0 500u 0 500.005u 1 1100u 1 1100.005u 0)
* FS high for 40 periods after PRE falls, cut by PD (the logic holds FS low in PD and reissues it after PRE)
VFSI  fsi   0 PWL(0 0 100u 0 100.005u 1 500u 1 500.005u 0 1100u 0 1100.005u 1 2100u 1 2100.005u 0)
BPH1I ph1i  0 V = v(ph1r)*(1-v(pdi))
BPH2I ph2i  0 V = v(ph2r)*(1-v(pdi))
BRLPI rrlpi 0 V = v(rrlpr)*(1-v(prei))
.include benches/common/pd_drive.inc
.param vincm={vdd/2}
VINP  srcp  0 DC {vincm} SIN({vincm} 0.5m 2k)
VINN  srcn  0 DC {vincm} SIN({vincm} -0.5m 2k)
XDUT  vdda 0 inp inn outp outn ibias ph1 ph2 rrlp pre fs vdd pd kedra
CLP   outp  0 2p
CLN   outn  0 2p
.options method=trap reltol=1e-3 chgtol=1e-13
.control
set num_threads=1
save v(outp) v(outn) i(vma) v(pd) v(pre) v(fs) v(xdut.gnp) v(xdut.gnn) v(xdut.gpp) v(xdut.gpn)
+ v(xdut.rrp) v(xdut.rrn) v(xdut.rpp) v(xdut.rpn) v(xdut.vgn) v(xdut.vbp)
tran 100n 3.5m 0 0.5u uic
set wr_singlescale
set wr_vecnames
wrdata release.txt v(outp) v(outn) i(vma) v(pd) v(xdut.gnp) v(xdut.gnn) v(xdut.gpp) v(xdut.gpn)
+ v(xdut.rrp) v(xdut.rrn) v(xdut.rpp) v(xdut.rpn) v(xdut.vgn) v(xdut.vbp)
.endc
.end
