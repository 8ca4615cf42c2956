// =====================================================================================================================
// kedra_timing_chk: self-checking monitor of kedra_timing's five outputs
// =====================================================================================================================
// Watches one kedra_timing instance and counts failed checks. pd high counts as a reset (rst_n low) everywhere
// below: the monitor's reset is rst_n low or pd high. Two kinds of check:
//   golden  twice a cycle (a quarter period after each clock edge) every output is compared, X and Z failing, with
//           what the specification gives for the cycle in progress: n rising edges of clk since the release of
//           the reset make cycle c = n - 2 of the run (the two-stage synchroniser), period q = c / 512, cycle
//           m = c % 512:
//             ph1 = (2 <= m <= 253), ph2 = (258 <= m <= 509), pre = (c < 2048),
//             rrlp = (clk high) && (c >= 2048) && (m == 128 || m == 384),
//             fs = (q >= 4) && (q <= 43 || q <= R + 41), R the last period r (2 <= r <= q - 2) at whose start
//                  (the rising edge that begins its cycle 0; none at the run's own start) fsr was high;
//           before cycle 0 and while in reset: pre high, ph1, ph2, rrlp and fs low.
//   edges   at each output edge, by time: ph1/ph2 edges on clk's rising edge, never both high, 4-cycle dead time
//           (195.3 ns) at each edge, 252-cycle widths, 512-cycle periods; rrlp rises with clk's rising edge 128 or
//           384 cycles (6.25 us, 18.75 us) after the period's start and lasts clk's high phase, never while pre is
//           high or in reset, a pair every period after PRE; pre falls on the 2050th rising edge after the release
//           (2048 cycles from the synchronised release, so 2049 to 2050 cycles after the asynchronous release);
//           fs changes only on a period's start; outputs at their reset values 1 ps after rst_n falls or pd rises
//           (asynchronous reset).
// The monitor arms (starts judging) at the first fall of rst_n from 1, or, from power-up with rst_n low or
// unknown, once rst_n has been low over one rising and one falling edge of clk: a zero-delay simulator holds a
// deposited state until a clock edge where the level-sensitive reset in silicon would clear it at once.
// The bench must keep rst_n's, pd's and fsr's edges apart from clk's edges (an edge on a clock edge is a race in the
// simulator).
`timescale 1ns / 1ps

module kedra_timing_chk #(
    parameter string   NAME = "dut",
    parameter int      ID   = -1,     // instance number, printed when 0 or more
    parameter realtime TCLK = 48.828, // clk period in ns (20.48 MHz, at 1 ps precision)
    parameter realtime EPS  = 0.002,  // ns, edge tolerance (times built from the 1 ps clock; more for a netlist
                                      // whose flip-flops switch 0.1 ns after their clock, flow/power_tb.sv)
    parameter realtime TRST = 0.001   // ns from the reset's assertion to the outputs' check (likewise)
) (
    input logic clk,
    input logic rst_n_pin,
    input logic pd,
    input logic fsr,
    input logic ph1,
    input logic ph2,
    input logic rrlp,
    input logic pre,
    input logic fs
);

  // the monitor's reset: rst_n low or pd high
  wire rst_n = (pd === 1'b1) ? 1'b0 : rst_n_pin;

  // ---- specification (cycles of clk) -------------------------------------------------------------------------------
  localparam int PERIOD   = 512;
  localparam int PH1_ON   = 2;
  localparam int PH1_LAST = 253;
  localparam int PH2_ON   = 258;
  localparam int PH2_LAST = 509;
  localparam int WIDTH    = 252;   // ph1, ph2 high
  localparam int DEAD     = 4;     // dead time at each edge
  localparam int RRL_A    = 128;   // T/4
  localparam int RRL_B    = 384;   // 3T/4
  localparam int PRE_CYC  = 2048;  // four periods
  localparam int PRE_PER  = 4;
  localparam int FS_PER   = 40;    // FS periods
  localparam int SYNC     = 2;     // synchroniser: cycle 0 starts on the second rising edge after the release

  // ---- counters read by the bench ----------------------------------------------------------------------------------
  int errors    = 0;  // failed checks
  int checks    = 0;  // checks made
  int periods   = 0;  // whole periods run after a release (each judged)
  int releases  = 0;  // releases of rst_n judged
  int pre_ends  = 0;  // PRE ends seen (each judged)
  int rrl_pairs = 0;  // periods after PRE with their RRL pair
  int fs_ends   = 0;  // FS ends seen (each judged)
  int fs_starts = 0;  // FS starts seen (each judged)

  // ---- state of the run --------------------------------------------------------------------------------------------
  bit      armed    = 0;
  bit      seen_pos = 0, seen_neg = 0;
  int      n        = -1;  // rising edges of clk since the release; -1 while rst_n is low
  realtime t_rel    = 0;   // the release
  realtime t_pos    = -1;  // last rising edge of clk
  realtime t_start  = -1;  // start of the period in progress (cycle m = 0)
  realtime t_ph1_r  = -1, t_ph1_f = -1, t_ph2_r = -1, t_ph2_f = -1, t_rrl_r = -1;
  int      ph1_runs = 0;   // ph1 pulses since the release
  int      rrl_cnt  = 0;   // rrlp pulses in the period in progress
  int      q_now    = -1;  // period of the run in progress
  bit      smp1 = 0, smp2 = 0;  // fsr at the start of the last and the second last period
  int      req_eff  = -1000;    // the last period r <= q - 2 at whose start fsr was high

  function automatic void fail(input string msg);
    string tag;
    tag = NAME;
    if (ID >= 0) tag = $sformatf("%s[%0d]", NAME, ID);
    errors++;
    if (errors <= 20) $display("FAIL %s t=%0.3f ns: %s", tag, $realtime, msg);
    if (errors == 20) $display("FAIL %s: further failures are counted, not printed", tag);
  endfunction

  function automatic void chk(input bit ok, input string msg);
    checks++;
    if (!ok) fail(msg);
  endfunction

  function automatic bit near(input realtime a, input realtime b);
    return (a - b < EPS) && (b - a < EPS);
  endfunction

  // ---- arming and the run's cycle count ----------------------------------------------------------------------------
  always @(posedge clk) begin
    t_pos = $realtime;
    if (!armed && rst_n === 1'b0) begin
      seen_pos = 1;
      armed    = seen_neg;
    end
    if (armed && rst_n === 1'b1 && n >= 0) begin
      n++;
      if (n >= SYNC && (n - SYNC) % PERIOD == 0) begin
        if (n > SYNC) period_end((n - SYNC) / PERIOD - 1);
        t_start = $realtime;
        rrl_cnt = 0;
        q_now   = (n - SYNC) / PERIOD;
        if (smp2 && q_now >= 2) req_eff = q_now - 2;
        smp2 = smp1;
        smp1 = (q_now >= 1) && (fsr === 1'b1);
      end
    end
  end

  always @(negedge clk)
    if (!armed && rst_n === 1'b0) begin
      seen_neg = 1;
      armed    = seen_pos;
    end

  // rst_n: a release starts a run; a fall from 1 arms the monitor and must reset the outputs at once
  // rst_q is rst_n's last value; time 0 is left to settle (the order of time-0 events is free)
  logic rst_q = 1'bx;
  initial #0.001 rst_q = rst_n;

  always @(rst_n) begin
    if ($realtime == 0) begin
      // power-up value: taken at 1 ps
    end else if (rst_n === 1'b1) begin
      if (armed) begin
        releases++;
        n        = 0;
        t_rel    = $realtime;
        ph1_runs = 0;
        rrl_cnt  = 0;
        t_start  = -1;
        q_now    = -1;
        smp1     = 0;
        smp2     = 0;
        req_eff  = -1000;
      end else fail("rst_n released before the reset took effect (bench error)");
      rst_q = rst_n;
    end else if (rst_n === 1'b0 && rst_q === 1'b1) begin
      n     = -1;
      armed = 1;
      rst_q = rst_n;
      #(TRST);  // asynchronous: at the reset values 1 ps later, without a clock edge
      chk(ph1 === 1'b0 && ph2 === 1'b0 && rrlp === 1'b0 && pre === 1'b1 && fs === 1'b0,
          $sformatf("%0.3f ns after the reset (rst_n low or pd high): ph1 %b ph2 %b rrlp %b pre %b fs %b, %s", TRST,
                    ph1, ph2, rrlp, pre, fs, "expected 0 0 0 1 0"));
    end else begin
      n     = -1;
      rst_q = rst_n;
    end
  end

  // a period of the run has ended: its RRL pulses
  function automatic void period_end(input int p);
    int want;
    periods++;
    want = (p * PERIOD >= PRE_CYC) ? 2 : 0;
    chk(rrl_cnt == want, $sformatf("period %0d of the run had %0d rrlp pulses, expected %0d", p, rrl_cnt, want));
    if (want == 2 && rrl_cnt == 2) rrl_pairs++;
  endfunction

  // ---- golden comparison twice a cycle -----------------------------------------------------------------------------
  function automatic void golden(input bit high_phase);
    logic e_ph1, e_ph2, e_rrl, e_pre, e_fs;
    int c, m, q;
    if (rst_n !== 1'b1 || n < SYNC) begin
      e_ph1 = 0;
      e_ph2 = 0;
      e_rrl = 0;
      e_pre = 1;
      e_fs  = 0;
      c     = -1;
      m     = -1;
    end else begin
      c     = n - SYNC;
      m     = c % PERIOD;
      q     = c / PERIOD;
      e_ph1 = (m >= PH1_ON) && (m <= PH1_LAST);
      e_ph2 = (m >= PH2_ON) && (m <= PH2_LAST);
      e_pre = (c < PRE_CYC);
      e_rrl = high_phase && (c >= PRE_CYC) && (m == RRL_A || m == RRL_B);
      e_fs  = (q >= PRE_PER) && ((q < PRE_PER + FS_PER) || (q <= req_eff + FS_PER + 1));
    end
    chk(ph1 === e_ph1, $sformatf("cycle %0d: ph1 %b, expected %b", c, ph1, e_ph1));
    chk(ph2 === e_ph2, $sformatf("cycle %0d: ph2 %b, expected %b", c, ph2, e_ph2));
    chk(pre === e_pre, $sformatf("cycle %0d: pre %b, expected %b", c, pre, e_pre));
    chk(fs === e_fs, $sformatf("cycle %0d: fs %b, expected %b", c, fs, e_fs));
    chk(rrlp === e_rrl, $sformatf("cycle %0d (%s phase): rrlp %b, expected %b", c, high_phase ? "high" : "low",
                                  rrlp, e_rrl));
  endfunction

  always @(posedge clk) begin
    #(TCLK / 4);
    if (armed) golden(1);
  end

  always @(negedge clk) begin
    #(TCLK / 4);
    if (armed) golden(0);
  end

  // ---- X/Z screen at every output change once armed ----------------------------------------------------------------
  always @(ph1 or ph2 or rrlp or pre or fs)
    if (armed) begin
      #0;
      // XOR-reduction is X on any X or Z bit (Icarus 13 misreads $isunknown of a concatenation)
      chk((^{ph1, ph2, rrlp, pre, fs}) !== 1'bx,
          $sformatf("unknown output: ph1 %b ph2 %b rrlp %b pre %b fs %b", ph1, ph2, rrlp, pre, fs));
    end

  // ---- ph1 and ph2 edges -------------------------------------------------------------------------------------------
  always @(posedge ph1)
    if (armed) begin
      #0;
      chk(rst_n === 1'b1, "ph1 rises while rst_n is low");
      chk(near(t_pos, $realtime), "ph1 rises off clk's rising edge");
      chk(ph2 === 1'b0, "ph1 rises while ph2 is high (overlap)");
      if (ph1_runs == 0)
        chk(t_ph2_f < 0 || $realtime - t_ph2_f > DEAD * TCLK - EPS,
            $sformatf("first ph1 of the run %0.3f ns after ph2 fell, expected at least %0d cycles",
                      $realtime - t_ph2_f, DEAD));
      else begin
        chk(near($realtime - t_ph2_f, DEAD * TCLK),
            $sformatf("dead time ph2 -> ph1 %0.3f ns, expected %0d cycles", $realtime - t_ph2_f, DEAD));
        chk(near($realtime - t_ph1_r, PERIOD * TCLK),
            $sformatf("ph1 period %0.3f ns, expected %0d cycles", $realtime - t_ph1_r, PERIOD));
      end
      chk(t_start >= 0 && near($realtime - t_start, PH1_ON * TCLK), "ph1 rise not 2 cycles after the period's start");
      t_ph1_r = $realtime;
      ph1_runs++;
    end

  always @(negedge ph1)
    if (armed) begin
      #0;
      if (rst_n === 1'b1) begin
        chk(near(t_pos, $realtime), "ph1 falls off clk's rising edge");
        chk(near($realtime - t_ph1_r, WIDTH * TCLK),
            $sformatf("ph1 width %0.3f ns, expected %0d cycles", $realtime - t_ph1_r, WIDTH));
      end
      t_ph1_f = $realtime;
    end

  always @(posedge ph2)
    if (armed) begin
      #0;
      chk(rst_n === 1'b1, "ph2 rises while rst_n is low");
      chk(near(t_pos, $realtime), "ph2 rises off clk's rising edge");
      chk(ph1 === 1'b0, "ph2 rises while ph1 is high (overlap)");
      chk(t_ph1_f > t_rel && near($realtime - t_ph1_f, DEAD * TCLK),
          $sformatf("dead time ph1 -> ph2 %0.3f ns, expected %0d cycles", $realtime - t_ph1_f, DEAD));
      chk(t_start >= 0 && near($realtime - t_start, PH2_ON * TCLK),
          "ph2 rise not 258 cycles after the period's start");
      t_ph2_r = $realtime;
    end

  always @(negedge ph2)
    if (armed) begin
      #0;
      if (rst_n === 1'b1) begin
        chk(near(t_pos, $realtime), "ph2 falls off clk's rising edge");
        chk(near($realtime - t_ph2_r, WIDTH * TCLK),
            $sformatf("ph2 width %0.3f ns, expected %0d cycles", $realtime - t_ph2_r, WIDTH));
      end
      t_ph2_f = $realtime;
    end

  // ---- rrlp edges --------------------------------------------------------------------------------------------------
  always @(posedge rrlp)
    if (armed) begin
      #0;
      chk(rst_n === 1'b1, "rrlp rises while rst_n is low");
      chk(pre === 1'b0, "rrlp rises while pre is high");
      chk(clk === 1'b1 && near(t_pos, $realtime), "rrlp rises off clk's rising edge");
      chk(t_start >= 0 && (near($realtime - t_start, RRL_A * TCLK) || near($realtime - t_start, RRL_B * TCLK)),
          $sformatf("rrlp rises %0.3f ns after the period's start, expected %0.3f or %0.3f", $realtime - t_start,
                    RRL_A * TCLK, RRL_B * TCLK));
      t_rrl_r = $realtime;
      rrl_cnt++;
    end

  always @(negedge rrlp)
    if (armed) begin
      #0;
      if (rst_n === 1'b1)
        chk(clk === 1'b0 && near($realtime - t_rrl_r, TCLK / 2),
            $sformatf("rrlp width %0.3f ns, expected clk's high phase %0.3f ns", $realtime - t_rrl_r, TCLK / 2));
    end

  always @(posedge pre)
    if (armed) begin
      #0;
      chk(rst_n !== 1'b1, "pre rises while rst_n is high");
      chk(rrlp === 1'b0, "pre rises while rrlp is high");
    end

  // ---- end of PRE --------------------------------------------------------------------------------------------------
  always @(negedge pre)
    if (armed) begin
      #0;
      chk(rst_n === 1'b1, "pre falls while rst_n is low");
      chk(n == PRE_CYC + SYNC, $sformatf("pre falls on rising edge %0d after the release, expected %0d", n,
                                          PRE_CYC + SYNC));
      chk(near(t_pos, $realtime), "pre falls off clk's rising edge");
      chk(($realtime - t_rel > (PRE_CYC + SYNC - 1) * TCLK) && ($realtime - t_rel < (PRE_CYC + SYNC) * TCLK + EPS),
          $sformatf("pre lasts %0.3f ns after the release, expected %0d to %0d cycles", $realtime - t_rel,
                    PRE_CYC + SYNC - 1, PRE_CYC + SYNC));
      chk(t_start >= 0 && near($realtime, t_start), "pre falls off a period's start");
      pre_ends++;
    end

  // ---- fs edges: only on a period's start, after PRE ---------------------------------------------------------------
  always @(posedge fs)
    if (armed) begin
      #0;
      chk(rst_n === 1'b1, "fs rises while in reset");
      chk(pre === 1'b0, "fs rises while pre is high");
      chk(near(t_pos, $realtime) && t_start >= 0 && near($realtime, t_start), "fs rises off a period's start");
      fs_starts++;
    end

  always @(negedge fs)
    if (armed) begin
      #0;
      if (rst_n === 1'b1) begin
        chk(near(t_pos, $realtime) && t_start >= 0 && near($realtime, t_start), "fs falls off a period's start");
        chk(q_now >= PRE_PER + FS_PER, $sformatf("fs falls at the start of period %0d, before %0d", q_now,
                                                  PRE_PER + FS_PER));
        fs_ends++;
      end
    end

endmodule
