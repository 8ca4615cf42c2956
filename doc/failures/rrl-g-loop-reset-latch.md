# The RRL OTA's G common-mode loop latched after the release of a held reset

- **What failed.** Issue 18: started as the datasheet's rst_n asks (the reset held with the supply up, then
  released), the whole amplifier's RRL did not settle at ss_1v08_0c. The settle bench, changed to that start (the
  supply ramps with PRE high and PH1, PH2, RRLP and FS low; the logic released four periods later; commit 9e7f47d,
  `signoff sim signoff/kedra.toml settle --corner ss_1v08_0c`, the drawn core extracted), read:
  - rrl_reset_settle (both RRL output pairs' common modes within 50 mV of VGN and VBP) 92 periods against 60;
    20 at tt and 9 at ff;
  - the locked rrl_settle row 101 periods (17 with the clocks running from the supply's ramp, the start every chopped
    bench had used);
  - the OUT pair (RRP, RRN) about 600 mV under VGN from the release to period 88, and GN's common mode, pulled
    down through the RRL's switched resistors all that time, 168 mV under VGN at period 100 (gn_cm_p100_mv);
  - the stage-1 PMOS pair's least V_DS over periods 61 to 100 56 mV (vds_ppair_mv; 182 mV once mended).
  The block bench benches/blocks/rrl_ota_start.sp (rrl_ota with the real bias block; `benches/run_outside.sh
  rrl_ota_start CORNER`, schematic) at the same commit: from the latch forced (DRG at vdd, SRCG and the outputs at
  VSS), from the outputs at vdd, and from both loops' latches forced, the OUT pair was still out of the 50 mV band
  after its 40 periods at ss (g_settle 41); from the outputs at vdd it took 20 periods at tt.
- **Cause.** The G loop's second stable state, as issue 18 found it on rrl_ota alone. In reset both output choppers
  are open and the loop runs open; when the clocks start, the outputs, left far from VGN, overshoot high, the sense
  pair turns off, the replica charges DRG until the shunt XSG takes the whole feed, and SRCG collapses. Then the
  sense pair (gates on the outputs, now at VSS) and the replica (gate at VGN) are both off, nothing discharges DRG,
  and DRG, held on XCCG, keeps the shunt on and SRCG down. A scratch copy of the block bench with DRG and SRCG saved
  (build/blk, ss, the latch forced until 1 us): SRCG at 0.03 to 0.06 V, DRG falling by leakage alone from 0.81 V at
  1.5 us to 0.52 V at 200 us. Every chopped bench had started with the clocks running from the supply's ramp, and
  the rrl_ota block benches hold VGN ideal with the clocks running, so no bench met the state.
- **The start.** A start from the reset state's DC operating point was tried first: ngspice's gmin and source
  stepping fail on it at ss and ff (the whole amplifier and rrl_ota with the bias block alone) and fall back to a
  transient operating point, which leaves the bias references unsettled (VGN 0.35 V against 0.59). The nodes that
  a held reset leaves floating (the OTA's outputs) have no DC path but leakage: on rrl_ota with the bias block at
  ss, with 1e12 ohm from every node to ground the op converged with the OUT pair at 0.59 V, with 1e10 ohm at 0.10 V. So the bench holds the reset for
  four periods after the ramp, which leaves those nodes where the ramp put them.
- **Fix.** XRLG in ip/rrl_ota.spice: a PMOS of W/L 1 from DRG (source, and bulk in its own well) to VSS with its
  gate on SRCG. It conducts only when DRG stands a threshold above SRCG, which only the latch gives; in operation
  DRG sits 0.23 (ff) to 0.53 V (ss) under SRCG and the block's op is the same to the last printed digit (the
  feeds, shunts, replicas and G load that rrl_ota_start.sp prints at the three corners; SRCG, DRG, SRCP and DRT in
  the scratch copies). Tried on the block bench
  before it (scratch copies, build/blk):
  - a current cap on the shunt, two NB units in series (about 50 nA) under XSG: the latch was gone at ss, but the
    shunt carries 47 to 53 nA in operation (the netlist's old comments said 20 to 30), so at tt and ff the loop lost
    its range and the OUT pair sat 138 and 191 mV above VGN;
  - a cap of one NB device of w 0.375 um: it carried 78 to 96 nA at full V_DS, 86 to 94 % of the feed, too little
    margin against mismatch, and the loop's range downward shrinks with it;
  - an NMOS diode from DRG to SRCG: in operation its gate sits on the lower terminal, and its current at V_GS = 0
    (ff, 70 C) fed DRG like a second replica: 42 mV of CM error with W/L 1, 5 mV with two w 0.15 l 8 in series;
  - XRLG of W/L 8 in place of 1: the forced latch at ss cleared in 6 periods in place of 8; W/L 1 kept;
  - XRLG's bulk on VDD in place of its source: its body effect slowed the release at ss to 19 or 20 periods (14
    with W/L 8), so its well stays on DRG.
  The pd bench at ss_1v08_0c then stopped 1.2 us after PD rose, "timestep too small" at ibias, in the first CI run
  with XRLG (the clone at be2245c): trap at reltol 1e-3 on a circuit whose every current PD turns off. Copies of that
  run: without XRLG, or with its well on VDD, trap ran; with gear it ran at every corner (idd_pd_na 4.69 / 5.58 /
  25.91 nA at tt / ss / ff, against trap's 4.77 and 25.92 at tt and ff in the same CI run), so the pd deck runs gear.
- **After.** The clean-clone CI run at 04970bb (the drawn core extracted): rrl_reset_settle 10 / 11 / 9 periods at
  tt / ss / ff, rrl_settle 18 / 17 / 15, gn_cm_p100_mv -25.0 / -32.8 / -8.2, and the chop bench, which starts from
  the held reset too since this fix, offset 11.1 / 12.2 / 10.5 uV, ripple 20.5 / 21.9 / 9.9 uV and PSRR 99.5 / 96.3
  / 102.2 dB at worst over its ten samples. The block bench: from each of its nine starts both pairs are within
  50 mV in at most 8 periods at every corner. The start after PD's release at ss_1v08_0c (`benches/run_outside.sh
  pd_release ss_1v08_0c`): the RRL pairs within 50 mV 8 periods after the release, the gain over periods 61 to 100
  after it 39.87 dB.
- **What moved that should not have.** The electrode bench's cmrr at ss_1v08_0c reads 92.75 dB in that run against
  98.65 at 9c03408 (tt and ff within 0.1 dB). Copies of the bench at ss: without XRLG 98.52, XRLG at w 0.5 l 0.5
  93.28, XRLG with its gate on VDD, so that it never conducts, 94.40. A device on DRG that carries no current moves
  the figure by 4 to 6 dB: at ss the common-mode residue (about 23 uV at the output for the 10 mV tone) is far under
  the solver's reltol of 1e-3 on the outputs' 0.5 V, and the row keeps 12.75 dB of margin.
