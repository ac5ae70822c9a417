// trim_sar_cosim: trim_sar for ngspice's d_cosim with simulation="ivlng" (Icarus Verilog).
//
// The Icarus bridge takes the top module's ports in declaration order, inputs first, then
// outputs, and maps each vector big-endian: the first node of a d_cosim port list is the vector's
// highest bit. One input vector and one output vector, so a deck instantiates it as
//   acosim [clk trst_n trim_en det] [t5 t4 t3 t2 t1 t0 done fail] trim_logic
// The bridge's time step is the time unit below (1 ns).

`timescale 1ns / 1ns

module trim_sar_cosim #(
    parameter int WAIT = 40
) (
    input  wire [3:0] din,   // {CLK, TRIM_RST_N, TRIM_EN, DET}
    output wire [7:0] dout   // {CODE[5:0], DONE, FAIL}
);

  trim_sar #(
      .WAIT(WAIT)
  ) u_sar (
      .CLK       (din[3]),
      .TRIM_RST_N(din[2]),
      .TRIM_EN   (din[1]),
      .DET       (din[0]),
      .CODE      (dout[7:2]),
      .DONE      (dout[1]),
      .FAIL      (dout[0])
  );

endmodule
