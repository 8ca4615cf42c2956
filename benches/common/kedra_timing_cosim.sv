// =====================================================================================================================
// kedra_timing_cosim: kedra_timing with one input and one output vector
// =====================================================================================================================
// For ngspice's d_cosim (Icarus): the ports of an instance line [clk rst_n pd fsr] [ph1 ph2 rrlp pre fs] map to the
// vectors' bits from the most significant down.
`timescale 1ns / 1ps

module kedra_timing_cosim (
    input  wire [3:0] din,   // {clk, rst_n, pd, fsr}
    output wire [4:0] dout   // {ph1, ph2, rrlp, pre, fs}
);
  kedra_timing u_timing (
      .clk  (din[3]),
      .rst_n(din[2]),
      .pd   (din[1]),
      .fsr  (din[0]),
      .ph1  (dout[4]),
      .ph2  (dout[3]),
      .rrlp (dout[2]),
      .pre  (dout[1]),
      .fs   (dout[0])
  );
endmodule
