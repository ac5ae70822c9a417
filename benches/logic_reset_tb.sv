// logic_reset_tb: trim_top's outputs after TRIM_RST_N from any power-up state

`timescale 1ns / 1ps

module logic_reset_tb;

  parameter int WAIT = 100;
  localparam real PERIOD_NS = 1000.0;
  localparam int N_SEEDS = 16;
  localparam int N_AFTER = 8;

  logic CLK;
  logic TRIM_RST_N;
  logic TRIM_EN;
  logic DET;
  logic [5:0] CODE_PIN;
  wire [5:0] T;
  wire [5:0] CODE;
  wire DONE;
  wire FAIL;

  trim_top #(
      .WAIT(WAIT)
  ) dut (
      .CLK       (CLK),
      .TRIM_RST_N(TRIM_RST_N),
      .TRIM_EN   (TRIM_EN),
      .DET       (DET),
      .CODE_PIN  (CODE_PIN),
      .T         (T),
      .CODE      (CODE),
      .DONE      (DONE),
      .FAIL      (FAIL)
  );

  int starts = 0;
  int checks = 0;
  int unknowns = 0;
  int seed;

  // Count the X and Z bits of every output.
  task automatic check_outputs(input string when);
    logic [13:0] outputs;
    int n;
    outputs = {T, CODE, DONE, FAIL};
    n = 0;
    for (int b = 0; b < 14; b++) if (outputs[b] === 1'bx || outputs[b] === 1'bz) n++;
    checks++;
    unknowns += n;
    if (n != 0)
      $display("logic_reset UNKNOWN %s: T = %b CODE = %b DONE = %b FAIL = %b", when, T, CODE,
               DONE, FAIL);
  endtask

  task automatic random_inputs();
    TRIM_EN = 1'($random(seed));
    DET = 1'($random(seed));
    CODE_PIN = 6'($random(seed));
  endtask

  // Give every register of the logic a random value, as power-up would.
  task automatic random_registers();
    $deposit(dut.u_sar.state, 3'($random(seed)));
    $deposit(dut.u_sar.k, 6'($random(seed)));
    $deposit(dut.u_sar.mask, 6'($random(seed)));
    $deposit(dut.u_sar.cnt, $random(seed));
    $deposit(dut.u_sar.det_s, 2'($random(seed)));
    $deposit(dut.u_sar.en_s, 3'($random(seed)));
    $deposit(dut.u_sar.DONE, 1'($random(seed)));
    $deposit(dut.u_sar.FAIL, 1'($random(seed)));
  endtask

  // Pulse TRIM_RST_N low with the clock and inputs running, then check while it is low, just after
  // it rises and for some cycles after.
  task automatic pulse_and_check(input string start);
    repeat (3) begin
      #(PERIOD_NS / 2.0) CLK = ~CLK;
      #(PERIOD_NS / 2.0) CLK = ~CLK;
      random_inputs();
    end
    TRIM_RST_N = 1'b0;
    repeat (2) begin
      #(PERIOD_NS / 2.0) CLK = ~CLK;
      #(PERIOD_NS / 2.0) CLK = ~CLK;
    end
    check_outputs($sformatf("%s, TRIM_RST_N low", start));
    #(PERIOD_NS / 4.0) TRIM_RST_N = 1'b1;
    #1 check_outputs($sformatf("%s, TRIM_RST_N released", start));
    for (int c = 1; c <= N_AFTER; c++) begin
      random_inputs();
      #(PERIOD_NS / 2.0) CLK = ~CLK;
      #(PERIOD_NS / 2.0) CLK = ~CLK;
      #1 check_outputs($sformatf("%s, cycle %0d after release", start, c));
    end
    starts++;
  endtask

  initial begin
    // Icarus's all-X state: registers unknown, TRIM_RST_N unknown until its pulse
    $display("logic_reset: start from the all-X state");
    seed = 1;
    CLK = 1'b0;
    random_inputs();
    pulse_and_check("all-X start");

    // random starts
    for (int s = 1; s <= N_SEEDS; s++) begin
      seed = 1000 + 17 * s;
      $display("logic_reset: start from random state, seed %0d", seed);
      TRIM_RST_N = 1'b1;
      CLK = 1'($random(seed));
      random_inputs();
      random_registers();
      pulse_and_check($sformatf("seed %0d", seed));
    end

    $display("logic_reset result: starts=%0d checks=%0d unknowns=%0d", starts, checks, unknowns);
    $finish;
  end

endmodule
