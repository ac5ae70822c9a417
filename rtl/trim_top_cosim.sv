// trim_top_cosim: trim_top for ngspice's d_cosim (Icarus)

`timescale 1ns / 1ns

// The Icarus bridge takes the ports in declaration order and maps each vector big-endian, so the
// first node of a d_cosim port list is the vector's highest bit. Verilator's bridge reorders ports,
// so there is one input vector and one output vector. A deck instantiates it as
//   a1 [clk trst_n trim_en det cp5 cp4 cp3 cp2 cp1 cp0]
//   +  [t5 t4 t3 t2 t1 t0 code5 code4 code3 code2 code1 code0 done fail] trim_logic
// and the bridge's time step is the time unit above.
module trim_top_cosim #(
    parameter int WAIT = 100
) (
    input  wire [ 9:0] din,   // {CLK, TRIM_RST_N, TRIM_EN, DET, CODE_PIN[5:0]}
    output wire [13:0] dout   // {T[5:0], CODE[5:0], DONE, FAIL}
);

  trim_top #(
      .WAIT(WAIT)
  ) u_top (
      .CLK       (din[9]),
      .TRIM_RST_N(din[8]),
      .TRIM_EN   (din[7]),
      .DET       (din[6]),
      .CODE_PIN  (din[5:0]),
      .T         (dout[13:8]),
      .CODE      (dout[7:2]),
      .DONE      (dout[1]),
      .FAIL      (dout[0])
  );

endmodule
