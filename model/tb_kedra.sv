// =====================================================================================================================
// tb_kedra: Icarus bench of the model, timing logic driving it
// =====================================================================================================================
// The 20.48 MHz clock drives rtl/kedra_timing.sv, whose phases drive model/kedra.sv (kedra_model). rst_n is released
// at 1 us; t0, the start of the first chopping period, is the clock edge at which the timing logic leaves reset, so
// that PRE covers periods 1 to 4 as in the transistor benches (benches/common/supply_clocks.inc). The input is a
// differential sine on a vdd/2 common mode, starting at t0. Plusargs:
//   +mode=gain   +amp=V +freq=Hz +out=FILE  (t - t0, vout) every 100 ns over 100 periods, as benches/gain.sp saves
//   +mode=thd    +amp=V +freq=Hz +out=FILE +npts=N +ncyc=M +settle=P: N samples over M periods of the tone, the first
//                after P chopping periods; each sample is the mean of vout over the chopping period that ends at it
//                (64 sub-samples), which removes the chopping ripple and its harmonics exactly
//   +mode=settle +out=FILE  per-period means of the RRL output to GN (RRP-RRN), O1, GN and GP over 100 periods, as the
//                settle bench takes them (benches/settle.sp; the offset comes from the model's +kedra_vos1)
`timescale 1ns / 1ps

module tb_kedra;

  // ---- timing constants ---------------------------------------------------------------------------------------------
  localparam real T_CLK  = 1.0e9 / 20.48e6;  // ns: the timing logic's clock
  localparam real T_CH   = 512.0 * T_CLK;    // ns: chopping period, 25 us
  localparam real T_SUB  = T_CH / 64.0;      // ns: sub-sample step of the thd mode
  localparam real T_GAIN = 100.0;            // ns: sample step of the gain mode (benches/gain.sp: tran 100n)
  localparam real T_IN   = T_CH / 128.0;     // ns: input update step (195 ns; the model holds it between updates)
  localparam real T_REL  = 1000.0;           // ns: release of rst_n

  // ---- run settings -------------------------------------------------------------------------------------------------
  string mode, out;
  real   amp, freq;
  int    npts, ncyc, settle;
  int    fd;

  // ---- clock, timing logic and model --------------------------------------------------------------------------------
  logic clk = 1'b0, rst_n = 1'b0;
  wire  ph1, ph2, rrlp, pre;
  real  vinp, vinn, voutp, voutn;
  real  vdd;

  kedra_timing u_timing (.clk(clk), .rst_n(rst_n), .pd(1'b0), .fsr(1'b0), .ph1(ph1), .ph2(ph2), .rrlp(rrlp),
                        .pre(pre), .fs());
  kedra_model  u_model  (.ph1(ph1), .ph2(ph2), .rrlp(rrlp), .pre(pre), .vinp(vinp), .vinn(vinn),
                         .voutp(voutp), .voutn(voutn));

  // edges at whole multiples of T_CLK/2 from absolute time, so the 1 ps resolution does not drift
  real t_edge = T_CLK / 2.0;
  always begin
    #(t_edge - $realtime);
    clk    = ~clk;
    t_edge = t_edge + T_CLK / 2.0;
  end

  // t0: the edge at which the timing logic leaves reset (the first period's cycle 0)
  real t0 = -1.0;
  always @(posedge u_timing.run_n) if (t0 < 0.0) t0 = $realtime;

  // ---- input --------------------------------------------------------------------------------------------------------
  always begin
    #(T_IN);
    if (t0 >= 0.0) begin
      vinp = vdd / 2.0 + amp / 2.0 * $sin(2.0 * 3.14159265358979 * freq * ($realtime - t0) * 1e-9);
      vinn = vdd - vinp;
    end
  end

  // ---- records ------------------------------------------------------------------------------------------------------
  task automatic record_gain();
    real t_end;
    t_end = t0 + 100.0 * T_CH;
    #(t0 - $realtime);
    while ($realtime <= t_end + 1e-3) begin
      $fdisplay(fd, "%.15e %.12e", ($realtime - t0) * 1e-9, voutp - voutn);
      #(T_GAIN);
    end
  endtask

  task automatic record_thd();
    real   ratio, t_start, acc;
    int    step, k, n;
    real   sub[64];
    // sample step in sub-sample steps: a whole number, so each sample sits on the sub-sample grid
    ratio = (ncyc / freq) / npts * 1e9 / T_SUB;
    step  = $rtoi(ratio + 0.5);
    if (step < 64 || (ratio - step) > 1e-6 || (step - ratio) > 1e-6) begin
      $display("tb_kedra: %0d samples over %0d tone periods are not a whole number of sub-samples apart (%f)",
               npts, ncyc, ratio);
      $fatal(1);
    end
    t_start = t0 + settle * T_CH;  // first sample
    #(t_start - T_CH - $realtime);
    k = 0;
    n = 0;
    while (n < npts) begin
      #(t_start - T_CH + (k + 1) * T_SUB - $realtime);
      sub[k % 64] = voutp - voutn;
      k = k + 1;
      if (k >= 64 && (k - 64) % step == 0) begin
        acc = 0.0;
        for (int j = 0; j < 64; j++) acc = acc + sub[j];
        $fdisplay(fd, "%0d %.15e %.12e", n, ($realtime - t0) * 1e-9, acc / 64.0);
        n = n + 1;
      end
    end
  endtask

  task automatic record_settle();
    real rr_acc, o1_acc, g_acc, p_acc;
    #(t0 - $realtime);
    for (int k = 1; k <= 100; k++) begin
      rr_acc = 0.0;
      o1_acc = 0.0;
      g_acc  = 0.0;
      p_acc  = 0.0;
      for (int j = 0; j < 64; j++) begin
        #(t0 + (k - 1) * T_CH + (j + 0.5) * T_SUB - $realtime);
        rr_acc = rr_acc + u_model.rr;
        o1_acc = o1_acc + u_model.o1;
        g_acc  = g_acc + u_model.g;
        p_acc  = p_acc + u_model.p;
      end
      $fdisplay(fd, "%0d %.12e %.12e %.12e %.12e", k, rr_acc / 64.0, o1_acc / 64.0, g_acc / 64.0, p_acc / 64.0);
    end
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "gain";
    if (!$value$plusargs("out=%s", out)) out = "model_wave.txt";
    if (!$value$plusargs("amp=%f", amp)) amp = 1e-3;
    if (!$value$plusargs("freq=%f", freq)) freq = 2e3;
    if (!$value$plusargs("npts=%d", npts)) npts = 2048;
    if (!$value$plusargs("ncyc=%d", ncyc)) ncyc = 27;
    if (!$value$plusargs("settle=%d", settle)) settle = 400;
    #1;
    vdd  = u_model.VDD;
    vinp = vdd / 2.0;
    vinn = vdd / 2.0;
    fd = $fopen(out, "w");
    if (fd == 0) begin
      $display("tb_kedra: cannot write %s", out);
      $fatal(1);
    end
    #(T_REL);
    rst_n = 1'b1;
    wait (t0 >= 0.0);
    if (mode == "gain") begin
      $fdisplay(fd, "time vod");
      record_gain();
    end else if (mode == "thd") begin
      $fdisplay(fd, "n time vod");
      record_thd();
    end else if (mode == "settle") begin
      $fdisplay(fd, "period rr o1 gn gp");
      record_settle();
    end else begin
      $display("tb_kedra: unknown mode %s", mode);
      $fatal(1);
    end
    $fclose(fd);
    $display("tb_kedra: done, %s", out);
    $finish;
  end

endmodule
