// =====================================================================================================================
// kedra_timing_cosim: kedra_timing with one input and one output vector
// =====================================================================================================================
// For ngspice's d_cosim (Icarus): the ports of an instance line [clk rst_n] [ph1 ph2 rrlp pre] map to the vectors'
// bits from the most significant down.
`timescale 1ns / 1ps

module kedra_timing_cosim (
    input  wire [1:0] din,   // {clk, rst_n}
    output wire [3:0] dout   // {ph1, ph2, rrlp, pre}
);
  kedra_timing u_timing (
      .clk  (din[1]),
      .rst_n(din[0]),
      .ph1  (dout[3]),
      .ph2  (dout[2]),
      .rrlp (dout[1]),
      .pre  (dout[0])
  );
endmodule
