// =====================================================================================================================
// kedra_reset_tb: timing logic from unknown and random power-up states
// =====================================================================================================================
// NI kedra_timing instances on one 20.48 MHz clock, each judged by kedra_timing_chk (which fails on any X or Z
// output once the reset has taken effect):
//   0        all flip-flops X, rst_n low from time 0: known outputs after the first clock cycle in reset
//   1        all flip-flops X, rst_n unknown at time 0 and low from 1 ns: known reset values 1 ps later, before any
//            clock edge (asynchronous reset out of X)
//   2 .. 5   every flip-flop deposited with a random value at time 0 (fixed seed), rst_n low from time 0
//   6 .. 9   likewise, but rst_n high from time 0: the random state runs unjudged, then rst_n falls at a random time
//            (reset values 1 ps later) and stays low for a random time
// Each instance is then released once, at a random time 1 ns or more from clk's edges, and runs RUN_PERIODS periods:
// it must give a full PRE (2048 cycles from the synchronised release), the phases and the RRL pairs after it.
// The flip-flops deposited are all of kedra_timing's: rst_sync, j, u, periods, ph1, ph2, pre, rrl_en, fs_cnt, fs,
// fsr_sync (pd and fsr are held low here; the logic bench drives them). The clock gate's latch (pd's) starts X and
// takes pd at clk's first low phase.
// The bench ends by its own cycle count; figures are printed as "RESULT name = value".
`timescale 1ns / 1ps

module kedra_reset_tb;

  // ---- bench constants ---------------------------------------------------------------------------------------------
  localparam realtime THALF       = 24.414;    // ns, half of 1 / 20.48 MHz at 1 ps
  localparam realtime TCLK        = 2 * THALF;
  localparam int      NI          = 10;        // instances (power-up states)
  localparam int      SEED        = 2048;      // fixed seed of the states and times
  localparam int      RUN_PERIODS = 7;         // periods after each release: 4 of PRE, 3 with RRL pairs
  localparam int      END_CYC     = 2200 + RUN_PERIODS * 512 + 64;

  // ---- clock and cycle count ---------------------------------------------------------------------------------------
  logic clk = 1'b0;
  always #(THALF) clk = ~clk;

  int cyc = 0;
  always @(posedge clk) begin
    cyc++;
    if (cyc > END_CYC + 512) $fatal(1, "kedra_reset_tb: ran past its cycle count (bench error)");
  end

  // wait until 1 ns or more from either edge of clk (an edge of rst_n on a clock edge is a race)
  task automatic off_edge();
    longint ps;
    ps = longint'($realtime * 1000.0 + 0.5) % longint'(THALF * 1000.0 + 0.5);
    while (ps < 1000 || ps > 23414) begin
      #0.7;
      ps = longint'($realtime * 1000.0 + 0.5) % longint'(THALF * 1000.0 + 0.5);
    end
  endtask

  // ---- instances -------------------------------------------------------------------------------------------------
  bit done      [NI];
  int x_fails = 0;  // instance 1: outputs not at reset values 1 ps after rst_n fell out of X

  for (genvar i = 0; i < NI; i++) begin : g
    logic rst_n = (i == 1) ? 1'bx : (i >= 6) ? 1'b1 : 1'b0;
    logic ph1, ph2, rrlp, pre, fs;
    integer seed = SEED + 7919 * i;

    kedra_timing u (.clk, .rst_n, .pd(1'b0), .fsr(1'b0), .ph1, .ph2, .rrlp, .pre, .fs);
    kedra_timing_chk #(.NAME("g"), .ID(i), .TCLK(TCLK)) c (.clk, .rst_n_pin(rst_n), .pd(1'b0), .fsr(1'b0), .ph1,
                                                           .ph2, .rrlp, .pre, .fs);

    function automatic int rnd(input int lo, input int hi);  // uniform in lo .. hi
      return lo + int'({1'b0, $random(seed)} % (hi - lo + 1));
    endfunction

    initial begin : run
      done[i] = 0;
      if (i >= 2) begin  // power-up: every flip-flop random
        u.rst_sync = 2'($random(seed));
        u.j        = 4'($random(seed));
        u.u        = 6'($random(seed));
        u.periods  = 3'($random(seed));
        u.ph1      = 1'($random(seed));
        u.ph2      = 1'($random(seed));
        u.pre      = 1'($random(seed));
        u.rrl_en   = 1'($random(seed));
        u.fs_cnt   = 6'($random(seed));
        u.fs       = 1'($random(seed));
        u.fsr_sync = 2'($random(seed));
        $write("g[%0d] power-up: rst_sync %b j %b u %0d periods %0d ph1 %b ph2 %b pre %b rrl_en %b ", i, u.rst_sync,
               u.j, u.u, u.periods, u.ph1, u.ph2, u.pre, u.rrl_en);
        $display("fs_cnt %0d fs %b fsr_sync %b rst_n %b", u.fs_cnt, u.fs, u.fsr_sync, rst_n);
      end
      if (i == 1) begin  // out of X: reset values 1 ps after the fall, before the first clock edge
        #1.0;
        rst_n = 1'b0;
        #0.001;
        if (ph1 !== 1'b0 || ph2 !== 1'b0 || rrlp !== 1'b0 || pre !== 1'b1) begin
          $display("FAIL g[1]: 1 ps after rst_n fell out of X: ph1 %b ph2 %b rrlp %b pre %b, expected 0 0 0 1", ph1,
                   ph2, rrlp, pre);
          x_fails++;
        end
      end
      if (i >= 6) begin  // the random state runs, then rst_n falls at an arbitrary time
        #(rnd(0, 1500) * TCLK + rnd(0, 48000) * 0.001);
        off_edge();
        rst_n = 1'b0;
        #(rnd(0, 300) * TCLK + rnd(5000, 44000) * 0.001);
      end else #(rnd(2, 600) * TCLK + rnd(0, 48000) * 0.001);
      off_edge();
      rst_n = 1'b1;
      #(RUN_PERIODS * 512 * TCLK + 0.1 * TCLK);
      done[i] = 1;
    end
  end

  // ---- end: completeness and results -------------------------------------------------------------------------------
  initial begin : finish
    int failures, checks, periods, releases, pre_ends, pairs, incomplete;
    failures   = 0;
    checks     = 0;
    periods    = 0;
    releases   = 0;
    pre_ends   = 0;
    pairs      = 0;
    incomplete = 0;
    if (NI != 10) $fatal(1, "kedra_reset_tb: the sums below name instances 0 .. 9");
    for (int i = 0; i < NI; i++) while (!done[i]) @(posedge clk);
    repeat (4) @(posedge clk);
    // each instance: one release, one PRE end, RUN_PERIODS or more whole periods (all run until the last is done), a
    // pair in each after PRE
`define KEDRA_SUM(I)                                                                                 \
    failures += g[I].c.errors;                                                                       \
    checks   += g[I].c.checks;                                                                       \
    periods  += g[I].c.periods;                                                                      \
    releases += g[I].c.releases;                                                                     \
    pre_ends += g[I].c.pre_ends;                                                                     \
    pairs    += g[I].c.rrl_pairs;                                                                    \
    if (g[I].c.releases != 1 || g[I].c.pre_ends != 1 || g[I].c.periods < RUN_PERIODS ||              \
        g[I].c.rrl_pairs != g[I].c.periods - 4) begin                                                \
      $display("FAIL g[%0d]: %0d releases, %0d PRE ends, %0d periods, %0d RRL pairs (want 1, 1, %0d+, periods-4)", \
               I, g[I].c.releases, g[I].c.pre_ends, g[I].c.periods, g[I].c.rrl_pairs, RUN_PERIODS);    \
      incomplete++;                                                                                  \
    end
    `KEDRA_SUM(0)
    `KEDRA_SUM(1)
    `KEDRA_SUM(2)
    `KEDRA_SUM(3)
    `KEDRA_SUM(4)
    `KEDRA_SUM(5)
    `KEDRA_SUM(6)
    `KEDRA_SUM(7)
    `KEDRA_SUM(8)
    `KEDRA_SUM(9)
`undef KEDRA_SUM
    failures += x_fails + incomplete;
    $display("RESULT reset_failures = %0d", failures);
    $display("RESULT reset_checks = %0d", checks);
    $display("RESULT reset_starts = %0d", NI);
    $display("RESULT reset_random_starts = %0d", NI - 2);
    $display("RESULT reset_releases = %0d", releases);
    $display("RESULT reset_pre_ends = %0d", pre_ends);
    $display("RESULT reset_periods = %0d", periods);
    $display("RESULT reset_rrl_pairs = %0d", pairs);
    $finish;
  end

endmodule
