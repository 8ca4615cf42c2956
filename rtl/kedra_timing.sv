// =====================================================================================================================
// kedra_timing: chopping clocks, RRL pulses and precharge from 20.48 MHz
// =====================================================================================================================
// One chopping period is 512 cycles of clk (f_CH = 20.48 MHz / 512 = 40 kHz). Cycle c of a period is the clock
// cycle that starts at the c-th rising edge of the period (c = 0 .. 511).
//   ph1   high in cycles   2 .. 253  (the first half, less 2 cycles at each end)
//   ph2   high in cycles 258 .. 509  (the second half, likewise): 4 cycles (195 ns) between the phases
//   rrlp  clk's high phase in cycles 128 and 384 (T/4 and 3T/4), every period once pre is low
//   pre   high while rst_n is low and for four whole periods (2048 cycles) counted from the release
// rst_n is asserted asynchronously and released through a two-stage synchroniser, so every flip-flop, whatever
// its power-up state, restarts from the same state and gives a full PRE. While rst_n is low: pre high, rrlp, ph1
// and ph2 low.
`timescale 1ns / 1ps

module kedra_timing (
    input  logic clk,    // 20.48 MHz
    input  logic rst_n,  // active low; release only with the supply in range and clk running
    output logic ph1,
    output logic ph2,
    output logic rrlp,
    output logic pre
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

  // ---- reset synchroniser: asynchronous assertion, release on the second rising edge ------------------------------
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  wire run_n = rst_sync[1];

  // ---- cycle and period counters -----------------------------------------------------------------------------------
  // cyc holds the number of the cycle in progress; it is 0 in reset, so the first period starts at the release.
  logic [8:0] cyc;
  logic [2:0] periods;  // whole periods since the release, saturating at PRE_PERIODS
  wire        last = (cyc == 9'(PERIOD - 1));
  wire  [8:0] cyc_next = cyc + 9'd1;  // wraps at 512

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      cyc     <= '0;
      periods <= '0;
    end else begin
      cyc <= cyc_next;
      if (last && periods != 3'(PRE_PERIODS)) periods <= periods + 3'd1;
    end

  // ---- registered outputs: decoded from the next cycle's number, so they change with the rising edge -------------
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      ph1 <= 1'b0;
      ph2 <= 1'b0;
      pre <= 1'b1;
    end else begin
      ph1 <= (cyc_next >= 9'(PH1_ON)) && (cyc_next < 9'(PH1_OFF));
      ph2 <= (cyc_next >= 9'(PH2_ON)) && (cyc_next < 9'(PH2_OFF));
      if (last && periods == 3'(PRE_PERIODS - 1)) pre <= 1'b0;
    end

  // ---- RRL pulse: clk gated by an enable that changes only while clk is low ---------------------------------------
  // The enable is taken at the falling edge in the cycle before T/4 or 3T/4 and dropped at the falling edge inside
  // that cycle, so clk & rrl_en is exactly clk's high phase of cycle 128 or 384, with no glitch.
  logic rrl_en;
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) rrl_en <= 1'b0;
    else        rrl_en <= !pre && ((cyc == 9'(RRL_A - 1)) || (cyc == 9'(RRL_B - 1)));

  assign rrlp = clk & rrl_en;

endmodule
