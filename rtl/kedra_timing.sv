// =====================================================================================================================
// kedra_timing: chopping clocks, RRL pulses, precharge and fast settle from 20.48 MHz, at low power
// =====================================================================================================================
// One chopping period is 512 cycles of clk (f_CH = 20.48 MHz / 512 = 40 kHz). Cycle c of a period is the clock
// cycle that starts at the c-th rising edge of the period (c = 0 .. 511).
//   ph1   high in cycles   2 .. 253  (the first half, less 2 cycles at each end)
//   ph2   high in cycles 258 .. 509  (the second half, likewise): 4 cycles (195 ns) between the phases
//   rrlp  clk's high phase in cycles 128 and 384 (T/4 and 3T/4), every period once pre is low
//   pre   high while rst_n is low or pd high, and for four whole periods (2048 cycles) counted from the release
//   fs    high for FS_PERIODS = 40 whole periods from PRE's end (cycle 2048 .. 22527 of the run), and for 40 whole
//         periods after a fast-settle request (below); low while pre is high
// rst_n and pd are asserted asynchronously (pd high acts as a reset and also stops the clock at a latch-based clock
// gate, sg13g2_lgcp_1) and released through a two-stage synchroniser, so every flip-flop, whatever its power-up
// state, restarts from the same state and gives a full PRE, then FS. While rst_n is low or pd high: pre high,
// rrlp, ph1, ph2 and fs low; with pd high no flip-flop receives a clock edge.
// fsr (fast-settle request) is a level, asynchronous: it is sampled at every period's start (the rising edge that
// begins cycle 0) by a two-stage synchroniser clocked once a period. fsr seen high at the start of period r reloads
// the FS count at the start of period r + 2 (when pre is low then), so FS is high in periods r + 2 .. r + 41; held
// high, it keeps FS high. A request must last longer than one period (25 us) to be seen for sure.
//
// Low power: once released, no flip-flop is clocked in a cycle in which it does not change. The cycle count is a
// 4-bit Johnson counter (j, 8 states, one bit changes a cycle) and a 6-bit count of its turns (u); each flip-flop
// gets its own clock through a gate (gck = clock | !enable, one sg13g2_or2 cell) whose enable comes from flip-flops
// of the same clock's rising edge, so it changes only while that clock is high and the gate cannot glitch. While
// run_n is low (in reset, pd low) every gate is open, so the first clock edge clears any state as the original
// counter did (the asynchronous reset does it at once in silicon; a zero-delay simulation of a deposited state needs
// the edge); run_n falls asynchronously, which opens a gate with a falling edge at most, and rises with a rising edge
// of gclk. The RRL enable is taken at clk's falling edge through an AND-type gate on the inverted clock
// (sg13g2_nor2b), as before, and RRLP is clk & rrl_en (one sg13g2_and2). The clock gates are library cells
// instantiated under SYNTHESIS (behavioural equivalents otherwise), so synthesis keeps them as single gates. Power
// (flow bench, doc/design-note.md "The timing logic at low power"): 5.76 uW in operation, 0.36 uW standby.
`timescale 1ns / 1ps

module kedra_timing (
    input  logic clk,    // 20.48 MHz
    input  logic rst_n,  // active low; release only with the supply in range and clk running
    input  logic pd,     // power-down, active high, asynchronous
    input  logic fsr,    // fast-settle request, a level, asynchronous (sampled once a period)
    output logic ph1,
    output logic ph2,
    output logic rrlp,
    output logic pre,
    output logic fs
);

  // ---- timing constants (cycles of clk) ----------------------------------------------------------------------------
  localparam int unsigned PERIOD     = 512;  // cycles a chopping period
  localparam int unsigned PH1_ON     = 2;    // dead time after the period's start
  localparam int unsigned PH1_OFF    = 254;  // first cycle with ph1 low again
  localparam int unsigned PH2_ON     = 258;
  localparam int unsigned PH2_OFF    = 510;
  localparam int unsigned RRL_A      = 128;  // T/4
  localparam int unsigned RRL_B      = 384;  // 3T/4
  localparam int unsigned PRE_PERIODS = 4;   // DR20
  localparam int unsigned FS_PERIODS = 40;   // fast settle (step 5)

  // ---- clock gate for PD, and the asynchronous reset ---------------------------------------------------------------
  // gclk is clk while pd is low; pd reaches the gate's latch directly (asynchronous): a pulse cut at pd's edge
  // only meets flip-flops held in reset by pd itself (arst_n), and the release goes through the synchroniser.
  logic gclk;
  kedra_cg_latch u_cg_pd (.clk(clk), .en(~pd), .gck(gclk));
  wire arst_n = rst_n & ~pd;

  // ---- reset synchroniser: asynchronous assertion, release on the second rising edge ------------------------------
  // Clocked only until it has released (gck = gclk | rst_sync[1]).
  logic [1:0] rst_sync;
  logic       ck_sync;
  logic       wclk;  // gclk in the windows of 8 cycles that hold an edge of ph1, ph2 or rrlp, and in reset (below)
  kedra_cg_or u_cg_sync (.clk(wclk), .en(~rst_sync[1]), .gck(ck_sync));
  always_ff @(posedge ck_sync or negedge arst_n)
    if (!arst_n) rst_sync <= 2'b00;
    else         rst_sync <= {rst_sync[0], 1'b1};
  wire run_n = rst_sync[1];

  // ---- cycle count: Johnson counter j (8 states, one bit a cycle) and its turns u ---------------------------------
  // c = 8 u + s, s the Johnson state (0000, 0001, 0011, 0111, 1111, 1110, 1100, 1000 for s = 0 .. 7); both are 0
  // in reset, so the first period starts at the release. Each j bit is clocked only in the cycle it changes.
  logic [3:0] j;
  wire  [3:0] j_next = {j[2:0], ~j[3]};
  logic [3:0] ck_j;
  for (genvar k = 0; k < 4; k++) begin : g_j
    kedra_cg_or u_cg (.clk(gclk), .en(~run_n | (j[k] ^ j_next[k])), .gck(ck_j[k]));
    always_ff @(posedge ck_j[k] or negedge run_n)
      if (!run_n) j[k] <= 1'b0;
      else        j[k] <= j_next[k];
  end

  wire [7:0] s;  // s[i]: Johnson state i (two adjacent bits identify each state)
  assign s[0] = ~j[3] & ~j[0];
  assign s[1] =  j[0] & ~j[1];
  assign s[2] =  j[1] & ~j[2];
  assign s[3] =  j[2] & ~j[3];
  assign s[4] =  j[3] &  j[0];
  assign s[5] = ~j[0] &  j[1];
  assign s[6] = ~j[1] &  j[2];
  assign s[7] = ~j[2] &  j[3];

  // ck8: one rising edge every 8 cycles, at the end of state 7; u counts these, each bit clocked when it changes
  logic       ck8;
  logic [5:0] u;
  logic [5:0] ck_u;
  kedra_cg_or u_cg_8 (.clk(gclk), .en(~run_n | s[7]), .gck(ck8));
  assign ck_u[0] = ck8;
  for (genvar k = 1; k < 6; k++) begin : g_u
    kedra_cg_or u_cg (.clk(ck8), .en(~run_n | (&u[k-1:0])), .gck(ck_u[k]));
  end
  for (genvar k = 0; k < 6; k++) begin : g_uf
    always_ff @(posedge ck_u[k] or negedge run_n)
      if (!run_n) u[k] <= 1'b0;
      else        u[k] <= ~u[k];
  end

  // wclk: gclk while u is 0, 15, 16, 31, 32, 47, 48 or 63 (the groups of 8 cycles that hold cycles 1, 127, 128, 253,
  // 257, 383, 384 and 509, where ph1, ph2 and rrl_en are clocked) or run_n is low; the gates of ph1, ph2, rrl_en and
  // the synchroniser hang on it, so that gclk, which toggles every cycle, drives 6 gate inputs and not 9
  wire win = ~run_n | (u == 6'((PH1_ON - 1) / 8)) | (u == 6'((PH1_OFF - 1) / 8)) | (u == 6'((PH2_ON - 1) / 8)) |
             (u == 6'((PH2_OFF - 1) / 8)) | (u == 6'((RRL_A - 1) / 8)) | (u == 6'(RRL_A / 8)) |
             (u == 6'((RRL_B - 1) / 8)) | (u == 6'(RRL_B / 8));
  kedra_cg_or u_cg_w (.clk(gclk), .en(win), .gck(wclk));

  // cycle n of the period in progress: a plain expression, not a function (Icarus re-ran a function of u and s in
  // each continuous assignment at every cycle: the model bench's 54 Hz THD run, which runs this logic, took 7.5
  // minutes at each corner in the clean-clone CI run at 821b371; 10 ms of the logic alone in Icarus 11.1 s with the
  // function, 3.2 s with this, in next_in's loop too). next_in's loop, which a rewrite would make cheaper still, stays:
  // a rewrite (a comparison of 8 u + state) synthesised to 147 cells and 6.20 uW against 142 and 5.76
`define KEDRA_AT_C(n) ((u == 6'((n) / 8)) && s[(n) % 8])

  // ---- ph1, ph2: clocked at the four cycles that end with one of their edges ---------------------------------------
  // Each flip-flop takes its value for the next cycle, so it changes with the rising edge that starts that cycle.
  logic ck_ph;
  wire  e_ph = ~run_n | `KEDRA_AT_C(PH1_ON - 1) | `KEDRA_AT_C(PH1_OFF - 1) | `KEDRA_AT_C(PH2_ON - 1) |
               `KEDRA_AT_C(PH2_OFF - 1);
  kedra_cg_or u_cg_ph (.clk(wclk), .en(e_ph), .gck(ck_ph));

  function automatic logic next_in(input int unsigned lo, input int unsigned hi);  // the next cycle in lo .. hi-1
    logic r;
    r = 1'b0;
    for (int unsigned n = 0; n < PERIOD; n++)
      if (`KEDRA_AT_C(n) && ((n + 1) % PERIOD >= lo) && ((n + 1) % PERIOD < hi)) r = 1'b1;
    return r;
  endfunction

  always_ff @(posedge ck_ph or negedge run_n)
    if (!run_n) begin
      ph1 <= 1'b0;
      ph2 <= 1'b0;
    end else begin
      ph1 <= next_in(PH1_ON, PH1_OFF);
      ph2 <= next_in(PH2_ON, PH2_OFF);
    end

  // ---- once a period: PRE, the FS count and the request's synchroniser ---------------------------------------------
  // ck_p rises at every period's start (the end of cycle 511), the release's own start aside.
  logic       ck_p;
  logic [2:0] periods;  // whole periods since the release, saturating at PRE_PERIODS
  logic [5:0] fs_cnt;   // periods of FS left
  logic [1:0] fsr_sync;
  kedra_cg_or u_cg_p (.clk(ck8), .en(~run_n | (u == 6'h3f)), .gck(ck_p));

  wire       pre_end  = (periods == 3'(PRE_PERIODS - 1));  // pre falls at this edge
  wire       fs_load  = pre_end | (fsr_sync[1] & ~pre);
  wire [5:0] fs_next  = fs_load ? 6'(FS_PERIODS) : (fs_cnt != 6'd0) ? fs_cnt - 6'd1 : 6'd0;

  always_ff @(posedge ck_p or negedge run_n)
    if (!run_n) begin
      periods  <= '0;
      pre      <= 1'b1;
      fs_cnt   <= '0;
      fs       <= 1'b0;
      fsr_sync <= 2'b00;
    end else begin
      if (periods != 3'(PRE_PERIODS)) periods <= periods + 3'd1;
      if (pre_end) pre <= 1'b0;
      fs_cnt   <= fs_next;
      fs       <= (fs_next != 6'd0);
      fsr_sync <= {fsr_sync[0], fsr};
    end

  // ---- RRL pulse: clk gated by an enable that changes only while clk is low ---------------------------------------
  // The enable is taken at the falling edge in the cycle before T/4 or 3T/4 and dropped at the falling edge inside
  // that cycle, so gclk & rrl_en is exactly clk's high phase of cycle 128 or 384, with no glitch. Its flip-flop is
  // clocked (at clk's falling edge) only in those four cycles: ck_rrl = !gclk & e_rrl, e_rrl changing while gclk is
  // high.
  logic rrl_en, ck_rrl;
  wire  e_rrl = ~run_n | `KEDRA_AT_C(RRL_A - 1) | `KEDRA_AT_C(RRL_A) | `KEDRA_AT_C(RRL_B - 1) | `KEDRA_AT_C(RRL_B);
  kedra_cg_neg u_cg_rrl (.clk(wclk), .en(e_rrl), .gck(ck_rrl));
  always_ff @(posedge ck_rrl or negedge run_n)
    if (!run_n) rrl_en <= 1'b0;
    else        rrl_en <= !pre && (`KEDRA_AT_C(RRL_A - 1) || `KEDRA_AT_C(RRL_B - 1));

  kedra_and_clk u_rrl_gate (.clk(wclk), .en(rrl_en), .y(rrlp));

`undef KEDRA_AT_C
endmodule

// =====================================================================================================================
// Clock gates: library cells under SYNTHESIS, behavioural equivalents for simulation
// =====================================================================================================================
// kedra_cg_latch: integrated clock gate (latch open while clk is low), gck = clk & en latched
module kedra_cg_latch (
    input  logic clk,
    input  logic en,
    output logic gck
);
`ifdef SYNTHESIS
  sg13g2_lgcp_1 u_cell (.CLK(clk), .GATE(en), .GCLK(gck));
`else
  logic en_l;
  always_latch if (!clk) en_l = en;
  assign gck = clk & en_l;
`endif
endmodule

// kedra_cg_or: gck = clk | !en; en must change only while clk is high (then gck stays high)
module kedra_cg_or (
    input  logic clk,
    input  logic en,
    output logic gck
);
`ifdef SYNTHESIS
  // an OR gate, not nand2b (gck = A_N | !B in one cell): nand2b's inverter on A_N toggles with the clock whatever
  // the enable, 0.25 uW a gate at 20.48 MHz; an OR's output and inner node rest while the enable is low
  sg13g2_or2_1 u_cell (.A(clk), .B(~en), .X(gck));
`else
  assign gck = clk | ~en;
`endif
endmodule

// kedra_cg_neg: gck = !clk & en, rising at clk's falling edge; en must change only while clk is high
module kedra_cg_neg (
    input  logic clk,
    input  logic en,
    output logic gck
);
`ifdef SYNTHESIS
  sg13g2_nor2b_1 u_cell (.A(clk), .B_N(en), .Y(gck));  // !(A | !B_N) = !A & B_N
`else
  assign gck = ~clk & en;
`endif
endmodule

// kedra_and_clk: y = clk & en (the RRL gate); en must change only while clk is low
module kedra_and_clk (
    input  logic clk,
    input  logic en,
    output logic y
);
`ifdef SYNTHESIS
  sg13g2_and2_1 u_cell (.A(clk), .B(en), .X(y));
`else
  assign y = clk & en;
`endif
endmodule
