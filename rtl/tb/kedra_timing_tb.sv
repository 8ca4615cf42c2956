// =====================================================================================================================
// kedra_timing_tb: timing logic over many releases, and model gain
// =====================================================================================================================
// Three kedra_timing instances on one 20.48 MHz clock (48.828 ns at the simulator's 1 ps; quarter-period sampling):
//   u_a  rst_n released and asserted NREL times at arbitrary times (fixed seed), kept 1 ns or more apart from clk's
//        edges: sub-cycle glitches, runs cut inside PRE, runs cut within a few cycles of PRE's end, runs of several
//        whole periods (one cut inside an rrlp pulse); the last run lasts until the bench ends. Judged by
//        kedra_timing_chk.
//   u_p  released once, then PD and fast-settle requests at fixed times (below, sched_p), judged by
//        kedra_timing_chk (pd counts as a reset there: PRE high, the others low, a release restarting PRE then FS);
//        the bench also checks that with pd high the clock is gated (no edge on u_p.gclk after pd's first clock
//        cycle) and the count held (j and u at zero). pd and fsr are low on u_a and u_m.
//   u_m  released once, drives kedra_model (model/kedra.sv) with a 2 kHz, 1 mV peak differential tone on 0.6 V;
//        also judged by kedra_timing_chk. After SETTLE_TONES tone periods from time 0, the output's 2 kHz amplitude
//        is a single-bin DFT of voutp - voutn, sampled once a clock cycle over MEAS_TONES whole tone periods
//        (10240 cycles each). Gain must lie within 39.5 .. 40.5 dB (100, +-0.5 dB, as the gain_tt row), each tone
//        period's amplitude within 1 % of the mean (settled), and every sample finite.
// Compiled with +define+KEDRA_NO_MODEL when model/kedra.sv is missing: the model check then counts one failure and
// prints no model figures (the runner exits non-zero). The bench ends by its own cycle count; figures are printed as
// "RESULT name = value".
`timescale 1ns / 1ps

module kedra_timing_tb;

  // ---- bench constants ---------------------------------------------------------------------------------------------
  localparam realtime THALF        = 24.414;     // ns, half of 1 / 20.48 MHz at 1 ps
  localparam realtime TCLK         = 2 * THALF;
  localparam int      NREL         = 12;         // releases of u_a (the last one runs to the end)
  localparam int      SEED         = 20480512;   // fixed seed of the release schedule
  localparam int      TONE_CYC     = 10240;      // 2 kHz = 20.48 MHz / 10240
  localparam int      SETTLE_TONES = 8;          // tone periods from time 0 before the measurement (4 ms)
  localparam int      MEAS_TONES   = 4;          // tone periods measured (2 ms)
  localparam int      END_CYC      = (SETTLE_TONES + MEAS_TONES) * TONE_CYC + 16;
  localparam real     VCM          = 0.6;        // vdd / 2
  localparam real     VPK          = 1.0e-3;     // differential peak
  localparam real     GAIN_MIN_DB  = 39.5;
  localparam real     GAIN_MAX_DB  = 40.5;
  localparam real     SETTLED_TOL  = 0.01;       // tone-period amplitudes within 1 % of their mean
  localparam real     PI           = 3.14159265358979323846;

  // ---- clock and cycle count ---------------------------------------------------------------------------------------
  logic clk = 1'b0;
  always #(THALF) clk = ~clk;

  int cyc = 0;  // rising edges of clk since time 0
  always @(posedge clk) begin
    cyc++;
    if (cyc > END_CYC + 4 * 512) $fatal(1, "kedra_timing_tb: ran past its cycle count (bench error)");
  end

  // ---- devices under test and their monitors -----------------------------------------------------------------------
  logic rst_a = 1'b0, rst_m = 1'b0, rst_p = 1'b0;
  logic pd_p = 1'b0, fsr_p = 1'b0;
  logic a_ph1, a_ph2, a_rrlp, a_pre, a_fs;
  logic m_ph1, m_ph2, m_rrlp, m_pre, m_fs;
  logic p_ph1, p_ph2, p_rrlp, p_pre, p_fs;

  kedra_timing u_a (.clk, .rst_n(rst_a), .pd(1'b0), .fsr(1'b0), .ph1(a_ph1), .ph2(a_ph2), .rrlp(a_rrlp),
                    .pre(a_pre), .fs(a_fs));
  kedra_timing u_m (.clk, .rst_n(rst_m), .pd(1'b0), .fsr(1'b0), .ph1(m_ph1), .ph2(m_ph2), .rrlp(m_rrlp),
                    .pre(m_pre), .fs(m_fs));
  kedra_timing u_p (.clk, .rst_n(rst_p), .pd(pd_p), .fsr(fsr_p), .ph1(p_ph1), .ph2(p_ph2), .rrlp(p_rrlp),
                    .pre(p_pre), .fs(p_fs));

  kedra_timing_chk #(.NAME("u_a"), .TCLK(TCLK)) c_a (
      .clk, .rst_n_pin(rst_a), .pd(1'b0), .fsr(1'b0), .ph1(a_ph1), .ph2(a_ph2), .rrlp(a_rrlp), .pre(a_pre),
      .fs(a_fs));
  kedra_timing_chk #(.NAME("u_m"), .TCLK(TCLK)) c_m (
      .clk, .rst_n_pin(rst_m), .pd(1'b0), .fsr(1'b0), .ph1(m_ph1), .ph2(m_ph2), .rrlp(m_rrlp), .pre(m_pre),
      .fs(m_fs));
  kedra_timing_chk #(.NAME("u_p"), .TCLK(TCLK)) c_p (
      .clk, .rst_n_pin(rst_p), .pd(pd_p), .fsr(fsr_p), .ph1(p_ph1), .ph2(p_ph2), .rrlp(p_rrlp), .pre(p_pre),
      .fs(p_fs));

  // ---- random schedule helpers -------------------------------------------------------------------------------------
  integer seed = SEED;

  function automatic int rnd(input int lo, input int hi);  // uniform in lo .. hi
    return lo + int'({1'b0, $random(seed)} % (hi - lo + 1));
  endfunction

  // wait until 1 ns or more from either edge of clk (an edge of rst_n on a clock edge is a race)
  task automatic off_edge();
    longint ps;
    ps = longint'($realtime * 1000.0 + 0.5) % longint'(THALF * 1000.0 + 0.5);
    while (ps < 1000 || ps > 23414) begin
      #0.7;
      ps = longint'($realtime * 1000.0 + 0.5) % longint'(THALF * 1000.0 + 0.5);
    end
  endtask

  // ---- u_a: NREL releases at arbitrary times -----------------------------------------------------------------------
  bit a_done = 0;
  int kinds[4] = '{0, 0, 0, 0};  // runs cut in PRE, cut near PRE's end, of whole periods, the last one

  initial begin : sched_a
    int lo_ps, run_ps, kind;
    #(rnd(3, 20) * TCLK + rnd(0, 48000) * 0.001);  // power-up reset: a few cycles
    for (int i = 0; i < NREL; i++) begin
      off_edge();
      rst_a = 1'b1;
      kind  = (i == NREL - 1) ? 3 : i % 3;
      kinds[kind]++;
      case (kind)
        0: run_ps = rnd(3, 2040) * 48828 + rnd(0, 48000);            // cut inside PRE
        1: run_ps = rnd(2046, 2054) * 48828 + rnd(0, 48000);         // cut within a few cycles of PRE's end
        2: run_ps = (2048 + 512 * rnd(1, 6) + rnd(0, 511)) * 48828 + rnd(0, 48000);  // whole periods and more
        default: run_ps = -1;
      endcase
      if (run_ps < 0) break;
      #(run_ps * 0.001);
      if (i == 5) begin  // once: rst_n falls inside an rrlp pulse (half-way through clk's high phase)
        @(posedge a_rrlp);
        #(THALF / 2);
      end
      off_edge();
      rst_a = 1'b0;
      case (rnd(0, 2))
        0:       lo_ps = rnd(5000, 44000);                       // glitch shorter than a cycle
        1:       lo_ps = rnd(1, 10) * 48828 + rnd(0, 48000);      // a few cycles
        default: lo_ps = rnd(100, 1500) * 48828 + rnd(0, 48000);  // long
      endcase
      #(lo_ps * 0.001);
    end
    a_done = 1;
  end

  // ---- u_p: PD and fast-settle requests ---------------------------------------------------------------------------
  // Times in periods of the run from the first release (512 cycles each); each edge is moved off clk's edges. The
  // chopping runs 240 periods in all (END_CYC).
  //   fsr pulses of 1.3 periods at 50 (FS for 40 periods, from period 52) and at 70 (FS extended), held high 120
  //   to 125; pd: a pulse shorter than a cycle at 135 (a full restart: PRE then FS), a 0.4-period pulse at 158
  //   (inside FS), a 3-period pulse at 182.2 (the clock gated), an fsr pulse of 1.5 periods inside the PRE after
  //   that release (FS starts at PRE's end all the same).
  bit p_done = 0;
  int pd_clk_edges = 0;  // rising edges of u_p.gclk while pd has been high over a whole clock cycle
  int pd_held_bad  = 0;  // samples with pd high and u_p's count not held at zero
  int pd_pulses    = 0;
  bit pd_gated     = 0;  // pd has been high over a rising edge of clk

  task automatic wait_periods(input real p);
    #(p * 512.0 * TCLK);
    off_edge();
  endtask

  initial begin : sched_p
    realtime t0;
    #(11 * TCLK + 13.0);
    off_edge();
    rst_p = 1'b1;
    t0 = $realtime;
    #(50.5 * 512 * TCLK);   off_edge(); fsr_p = 1'b1;
    wait_periods(1.3);                  fsr_p = 1'b0;
    #(t0 + 70.2 * 512 * TCLK - $realtime); off_edge(); fsr_p = 1'b1;
    wait_periods(1.3);                  fsr_p = 1'b0;
    #(t0 + 120.1 * 512 * TCLK - $realtime); off_edge(); fsr_p = 1'b1;
    wait_periods(5.0);                  fsr_p = 1'b0;
    #(t0 + 135.3 * 512 * TCLK - $realtime); off_edge(); pd_p = 1'b1; pd_pulses++;
    #(17.0);                            off_edge(); pd_p = 1'b0;
    #(t0 + 158.6 * 512 * TCLK - $realtime); off_edge(); pd_p = 1'b1; pd_pulses++;
    wait_periods(0.4);                  pd_p = 1'b0;
    #(t0 + 182.2 * 512 * TCLK - $realtime); off_edge(); pd_p = 1'b1; pd_pulses++;
    wait_periods(3.0);                  pd_p = 1'b0;
    wait_periods(1.6);                  fsr_p = 1'b1;
    wait_periods(1.5);                  fsr_p = 1'b0;
    p_done = 1;
  end

  always @(posedge clk) pd_gated <= (pd_p === 1'b1);  // pd high at this edge: gated from the next one
  always @(posedge u_p.gclk) if (pd_gated && pd_p === 1'b1) pd_clk_edges++;
  always @(negedge clk) if (pd_gated && pd_p === 1'b1 && (u_p.j !== 4'd0 || u_p.u !== 6'd0)) pd_held_bad++;

  // ---- u_m and the model: one release, a 2 kHz tone, the gain at 2 kHz ---------------------------------------------
  real vinp = VCM, vinn = VCM;
  real voutp, voutn;
  int  model_failures = 0;
  bit  m_done = 0;
  real gain = 0.0, gain_db = -999.0, settle_dev = 0.0;

`ifdef KEDRA_NO_MODEL
  initial begin
    $display("ERROR: model/kedra.sv is missing: the model's gain check cannot run; counted as a failure");
    model_failures++;
    voutp = 0.0;
    voutn = 0.0;
  end
`else
  kedra_model u_model (
      .ph1(m_ph1), .ph2(m_ph2), .rrlp(m_rrlp), .pre(m_pre), .vinp, .vinn, .voutp, .voutn);
`endif

  initial begin : sched_m
    #(5 * TCLK + 7.0);
    off_edge();
    rst_m = 1'b1;
  end

  // the tone, renewed at every rising edge of clk
  always @(posedge clk) begin : tone
    real vd;
    vd   = VPK * $sin(2.0 * PI * real'(cyc % TONE_CYC) / real'(TONE_CYC));
    vinp = VCM + vd / 2.0;
    vinn = VCM - vd / 2.0;
  end

  // single-bin DFT, one sample a cycle, three quarters into the cycle (nothing switches there)
  real re_w[MEAS_TONES], im_w[MEAS_TONES];
  int  n_samples = 0, n_bad = 0;

  initial
    for (int w = 0; w < MEAS_TONES; w++) begin
      re_w[w] = 0.0;
      im_w[w] = 0.0;
    end

  always @(negedge clk) begin : dft
    int  k, w;
    real v, th;
    #(TCLK / 4);
    k = cyc - SETTLE_TONES * TONE_CYC;
    if (k >= 0 && k < MEAS_TONES * TONE_CYC) begin
      w  = k / TONE_CYC;
      v  = voutp - voutn;
      th = 2.0 * PI * real'(cyc % TONE_CYC) / real'(TONE_CYC);
      if (v != v || v > 1.0e6 || v < -1.0e6) n_bad++;
      else begin
        re_w[w] += v * $cos(th);
        im_w[w] -= v * $sin(th);
      end
      n_samples++;
      if (k == MEAS_TONES * TONE_CYC - 1) m_done = 1;
    end
  end

  task automatic model_result();
    real re = 0.0, im = 0.0, amp, a_w, dev;
    for (int w = 0; w < MEAS_TONES; w++) begin
      re += re_w[w];
      im += im_w[w];
    end
    amp     = 2.0 * $sqrt(re * re + im * im) / real'(MEAS_TONES * TONE_CYC);
    gain    = amp / VPK;
    gain_db = (gain > 0.0) ? 20.0 * $log10(gain) : -999.0;
    settle_dev = 0.0;
    for (int w = 0; w < MEAS_TONES; w++) begin
      a_w = 2.0 * $sqrt(re_w[w] * re_w[w] + im_w[w] * im_w[w]) / real'(TONE_CYC);
      dev = (amp > 0.0) ? (a_w - amp) / amp : 1.0;
      if (dev < 0.0) dev = -dev;
      if (dev > settle_dev) settle_dev = dev;
    end
    $display("model: 2 kHz output amplitude %0.6f V over %0d tone periods, gain %0.4f (%0.4f dB), tone periods within %0.4f %%",
             amp, MEAS_TONES, gain, gain_db, 100.0 * settle_dev);
    if (n_samples != MEAS_TONES * TONE_CYC) begin
      $display("FAIL model: %0d samples, expected %0d", n_samples, MEAS_TONES * TONE_CYC);
      model_failures++;
    end
    if (n_bad != 0) begin
      $display("FAIL model: %0d samples not finite", n_bad);
      model_failures++;
    end
    if (gain_db < GAIN_MIN_DB || gain_db > GAIN_MAX_DB) begin
      $display("FAIL model: gain %0.4f dB outside %0.1f .. %0.1f dB", gain_db, GAIN_MIN_DB, GAIN_MAX_DB);
      model_failures++;
    end
    if (settle_dev > SETTLED_TOL) begin
      $display("FAIL model: a tone period's amplitude is %0.3f %% off the mean (limit %0.1f %%): not settled",
               100.0 * settle_dev, 100.0 * SETTLED_TOL);
      model_failures++;
    end
  endtask

  // ---- end: results ------------------------------------------------------------------------------------------------
  initial begin : finish
    int failures, sched_failures;
    sched_failures = 0;
    wait (m_done);
    wait (a_done);
    wait (p_done);
    repeat (4) @(posedge clk);
`ifndef KEDRA_NO_MODEL
    model_result();
`endif
    if (kinds[0] == 0 || kinds[1] == 0 || kinds[2] == 0) begin
      $display("FAIL schedule: a kind of run was never drawn (%0d %0d %0d)", kinds[0], kinds[1], kinds[2]);
      sched_failures++;
    end
    if (pd_clk_edges != 0) $display("FAIL u_p: %0d clock edges reached the logic with pd high", pd_clk_edges);
    if (pd_held_bad != 0) $display("FAIL u_p: the count moved or was not zero with pd high (%0d samples)", pd_held_bad);
    if (pd_pulses != 3 || c_p.fs_starts < 5 || c_p.fs_ends < 3) begin
      $display("FAIL u_p: %0d pd pulses, %0d FS starts, %0d FS ends (want 3, 5 or more, 3 or more)", pd_pulses,
               c_p.fs_starts, c_p.fs_ends);
      sched_failures++;
    end
    failures = c_a.errors + c_m.errors + c_p.errors + model_failures + sched_failures + (pd_clk_edges != 0) +
               (pd_held_bad != 0);
    $display("RESULT logic_failures = %0d", failures);
    $display("RESULT logic_checks = %0d", c_a.checks + c_m.checks + c_p.checks);
    $display("RESULT logic_periods = %0d", c_a.periods + c_m.periods + c_p.periods);
    $display("RESULT logic_releases = %0d", c_a.releases + c_m.releases + c_p.releases);
    $display("RESULT logic_pre_ends = %0d", c_a.pre_ends + c_m.pre_ends + c_p.pre_ends);
    $display("RESULT logic_rrl_pairs = %0d", c_a.rrl_pairs + c_m.rrl_pairs + c_p.rrl_pairs);
    $display("RESULT logic_fs_starts = %0d", c_a.fs_starts + c_m.fs_starts + c_p.fs_starts);
    $display("RESULT logic_fs_ends = %0d", c_a.fs_ends + c_m.fs_ends + c_p.fs_ends);
    $display("RESULT logic_pd_pulses = %0d", pd_pulses);
    $display("RESULT logic_pd_clock_edges = %0d", pd_clk_edges);
    $display("RESULT logic_runs_cut_in_pre = %0d", kinds[0]);
    $display("RESULT logic_runs_cut_near_pre_end = %0d", kinds[1]);
    $display("RESULT model_failures = %0d", model_failures);
`ifndef KEDRA_NO_MODEL
    $display("RESULT model_gain = %0.6f", gain);
    $display("RESULT model_gain_db = %0.4f", gain_db);
    $display("RESULT model_settle_dev_pct = %0.4f", 100.0 * settle_dev);
`endif
    $finish;
  end

endmodule
