// trim_top: trim search and code pins

`timescale 1ns / 1ns

module trim_top #(
    parameter int WAIT = 100
) (
    input  logic       CLK,
    input  logic       TRIM_RST_N,
    input  logic       TRIM_EN,
    input  logic       DET,
    input  logic [5:0] CODE_PIN,
    output logic [5:0] T,
    output logic [5:0] CODE,
    output logic       DONE,
    output logic       FAIL
);

  trim_sar #(
      .WAIT(WAIT)
  ) u_sar (
      .CLK       (CLK),
      .TRIM_RST_N(TRIM_RST_N),
      .TRIM_EN   (TRIM_EN),
      .DET       (DET),
      .CODE      (CODE),
      .DONE      (DONE),
      .FAIL      (FAIL)
  );

  // code mux: the search during trim, the fuse shadow's code outside it
  assign T = TRIM_EN ? CODE : CODE_PIN;

endmodule
