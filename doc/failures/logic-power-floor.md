# The timing logic does not reach 2 uW

- **What failed.** Row logic_power_uw (at most 2 uW, flow bench, typical Liberty at 1.2 V, activities from the
  gate-level run of the routed netlist): 5.76 uW after three attempts (`bash flow/run.sh` on the logic branch, step 5;
  step 4's logic was 33 uW by the old estimate, 0.1 toggles a cycle on every register).
- **Cause.** A flip-flop of the kit (sg13g2_dfrbpq_1) on a 20.48 MHz clock costs 1.1 uW at the typical corner with its
  data still, about 2 uW toggling every cycle (OpenSTA on a one-flip-flop netlist, with and without a dumped
  activity); a latch costs about as much, the clock gate sg13g2_lgcp_1 0.33 uW with its gate closed. A count of every
  cycle must change at least one flip-flop a cycle, so one flip-flop event a cycle (88 fJ: clock edge and output,
  measured on the Johnson counter) is 1.8 uW before anything else, and PD's clock gate with the 20.48 MHz net it
  drives adds 1.3 uW. Attempts, each a full flow run with the power from the gate-level run:
  1. Johnson counter and a gate per flip-flop, the gates sg13g2_nand2b (gck = A_N | !B in one cell), the flow's
     default CTS: 9.15 uW. nand2b's inverter on A_N toggles with the clock whatever the enable (0.25 uW a gate, nine
     gates on the 20.48 MHz net), and CTS built a small tree of buf_4 (then buf_1) on every gated clock, three of them
     on the 20.48 MHz net (2.1 uW).
  2. sg13g2_or2 gates (output and inner node rest while the enable is low), CTS limited to the once-a-period clock
     (CTS_ARGS -clk_nets ck_p, no insertion delay, no dummy loads): 6.03 uW.
  3. The gates of the rare events (ph1, ph2, the RRL enable, the synchroniser) on a second gated clock that runs only
     in the eight groups of 8 cycles holding their edges, so the 20.48 MHz net drives 6 gate inputs, not 9: 5.76 uW.
  4. The window decodes (ph1, ph2, the RRL enable) fed from the Johnson state held at zero outside the windows by
     kept AND gates, so that their logic rests there: 6.05 uW, 191 cells against 142 (the decoding was no longer
     shared with the Johnson counter's enables); not kept.
- **Fix.** None within the row: 2 uW needs a slower clock into the logic (the edges keep their cycles only with the
  20.48 MHz clock), or a count cheaper than the kit's flip-flops. The row is pending (signoff/pending) with 5.76 uW;
  the levers left are small: the decoding and enable logic (about 1.3 uW), the clock gate's net (0.71 uW: placement
  of the six gates next to it).
