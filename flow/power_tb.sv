// =====================================================================================================================
// power_tb: the routed kedra_timing netlist in operation, for the flow's power figures
// =====================================================================================================================
// Simulates results/6_final.v (the routed netlist, the kit's cell functions from flow/sim_cells.py) on a 20.48 MHz
// clock and writes the value change dump that flow/report.tcl reads for report_power, so that every net, the gated
// clocks among them, carries the activity it has in operation and no assumed one. +window= picks the dump:
//   run  8 whole periods (4096 cycles, 200 us) from the start of period 45 of the run: after PRE (periods 0 to 3)
//        and FS (4 to 43), fsr and pd low: chopping with the RRL pairs, the product's steady state
//   pd   pd high (clk still running at the input), 8 periods' time from 4 cycles after pd rose: the standby state
// kedra_timing_chk judges the netlist's outputs all along (PRE, phases, RRL pulses, FS; edges within 0.5 ns, its
// flip-flops switching 0.1 ns after their clocks); its failures are printed and flow/report.py refuses a power
// figure from a netlist that fails. Printed: "RESULT name = value".
`timescale 1ns / 1ps

module kedra_power_tb;

  localparam realtime THALF   = 24.414;  // ns, half of 1 / 20.48 MHz at 1 ps
  localparam realtime TCLK    = 2 * THALF;
  localparam int      START_P = 45;      // first period of the run window
  localparam int      WIN_P   = 8;       // periods in a window

  logic clk = 1'b0;
  always #(THALF) clk = ~clk;

  logic rst_n = 1'b0, pd = 1'b0, fsr = 1'b0;
  wire  ph1, ph2, rrlp, pre, fs;

  kedra_timing dut (.clk, .rst_n, .pd, .fsr, .ph1, .ph2, .rrlp, .pre, .fs);
  kedra_timing_chk #(.NAME("gates"), .TCLK(TCLK), .EPS(0.5), .TRST(0.5)) c (
      .clk, .rst_n_pin(rst_n), .pd, .fsr, .ph1, .ph2, .rrlp, .pre, .fs);

  string window;
  initial begin
    if (!$value$plusargs("window=%s", window)) window = "run";
    if (window != "run" && window != "pd") $fatal(1, "power_tb: +window=run or +window=pd");
    #(5 * TCLK + 7.0);                             // 7 ns after a falling edge: off clk's edges
    rst_n = 1'b1;
    repeat (2 + START_P * 512) @(posedge clk);     // the synchroniser, then START_P whole periods
    if (window == "pd") begin
      #(7.0);
      pd = 1'b1;
      repeat (4) @(posedge clk);
    end
    $dumpfile({window, ".vcd"});
    $dumpvars(0, dut);
    repeat (WIN_P * 512) @(posedge clk);
    $display("RESULT gate_failures = %0d", c.errors);
    $display("RESULT gate_checks = %0d", c.checks);
    $display("RESULT gate_pre_ends = %0d", c.pre_ends);
    $display("RESULT gate_fs_ends = %0d", c.fs_ends);
    $display("RESULT gate_rrl_pairs = %0d", c.rrl_pairs);
    $display("RESULT window_ns = %0.3f", WIN_P * 512 * TCLK);
    $finish;
  end

endmodule
