// guetrim_rnm_tb: the model's falling trips under the model bench's core-rail ramp (scripts/model.tcl)

`timescale 1ns / 1ps

module guetrim_rnm_tb #(
    parameter real RT         = 1.5e6,
    parameter real RB         = 1.875e6,
    parameter real IR         = 100e-9,
    parameter real ISINK      = 50e-9,
    parameter real ISINK_TRIM = 0.78e-9,
    parameter real VOS        = 0.0,
    parameter real VSHIFT     = 10.1e-3,
    parameter real IHYST      = 8.6e-9,
    parameter real TDELAY     = 3.0e-6,
    parameter real VREF_V     = 0.6,       // threshold (V)
    parameter real SLOPE      = 100.0,     // the window's ramp (V/s)
    parameter real TFAST      = 5e-6,      // to the window's start (s)
    parameter real ABOVE      = 0.050,     // the rail's least level over a window's start at a code change (V)
    parameter real DROP       = 0.060,     // the window's length below its start (V)
    parameter real TSETTLE    = 50e-6,     // after a code change, before the window (s)
    parameter real STEP       = 10e-9      // of the ramp (s)
);

  real        vcore;
  real        vref;
  logic [5:0] t;
  logic       trim_en;
  wire        rst_n;
  wire        det;

  // ladder currents: ladder_currents.txt in the run's folder (Icarus binds only a literal to a string parameter)
  guetrim_rnm #(
      .RT(RT), .RB(RB), .IR(IR), .LADDER("ladder_currents.txt"), .ISINK(ISINK), .ISINK_TRIM(ISINK_TRIM),
      .VOS(VOS), .VSHIFT(VSHIFT), .IHYST(IHYST), .TDELAY(TDELAY)
  ) dut (
      .VCORE(vcore), .VREF(vref), .T(t), .TRIM_EN(trim_en), .RST_N(rst_n), .DET(det)
  );

  // core rail: linear to v in time d
  task automatic move(input real v, input real d);
    real v0;
    integer n, i;
    v0 = vcore;
    n  = (d / STEP < 1.0) ? 1 : int'(d / STEP);
    for (i = 1; i <= n; i++) begin
      #(STEP * 1.0e9);
      vcore = v0 + (v - v0) * i / n;
    end
  endtask

  // windows: one "code start" line each
  initial begin : windows
    string  name;
    integer file, count, code, first;
    real    start, floor_v, held;
    if (!$value$plusargs("windows=%s", name)) name = "windows.txt";
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "guetrim_rnm_tb: cannot open %s", name);
    vref    = VREF_V;
    trim_en = 1'b0;
    vcore   = 1.2;
    first   = 1;
    while (1) begin
      count = $fscanf(file, "%d %f", code, start);
      if (count != 2) break;
      // code on the pins; the rail held, or raised to ABOVE over the window's start (above the release)
      t = 6'(code) ^ 6'b100000;
      if (vcore < start + ABOVE) move(start + ABOVE, TFAST);
      #((first ? 2.0 * TDELAY + TSETTLE : TSETTLE) * 1.0e9);
      first = 0;
      if (rst_n !== 1'b1) begin
        $display("window k=%0d released=0", code);
        continue;
      end
      // fast to the start, then the ramp until RST_N falls
      move(start, TFAST);
      floor_v = start - DROP;
      while (rst_n === 1'b1 && vcore > floor_v) begin
        vcore = vcore - SLOPE * STEP;
        #(STEP * 1.0e9);
      end
      held = vcore;
      if (rst_n === 1'b1) $display("window k=%0d none", code);
      else $display("trip k=%0d v=%.7f", code, held);
    end
    $fclose(file);
    $finish;
  end

endmodule
