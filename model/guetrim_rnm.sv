// guetrim real-number model

`timescale 1ns / 1ps

module guetrim_rnm #(
    parameter real   RT         = 1.5e6,     // divider, VCORE to TAP (ohm)
    parameter real   RB         = 1.875e6,   // divider, TAP to VSS (ohm)
    parameter real   IR         = 100e-9,    // ladder input (A)
    parameter string LADDER     = "",        // file of the 64 ladder currents into TAP (A), code 0 first
    parameter real   ISINK      = 50e-9,     // fixed sink from TAP (A)
    parameter real   ISINK_TRIM = 0.78e-9,   // added to the sink while TRIM_EN is high (A)
    parameter real   VOS        = 0.0,       // comparator offset, TAP against VREF (V)
    parameter real   VSHIFT     = 10.1e-3,   // release shift of the positive-feedback pair, at TAP (V)
    parameter real   IHYST      = 8.6e-9,    // hysteresis sink from TAP while reset is asserted (A)
    parameter real   TDELAY     = 3.0e-6,    // comparator and output stage (s)
    parameter real   VREF_OK    = 0.35       // VREF level below which vref_ok holds reset (V)
) (
    input  real        VCORE,
    input  real        VREF,
    input  logic [5:0] T,
    input  logic       TRIM_EN,
    output logic       RST_N,
    output logic       DET
);

  real  i_ladder[0:63];
  real  v_tap;
  real  v_threshold;
  logic above;
  wire  decision;

  // ladder currents
  initial begin : load_ladder
    integer file, code, count;
    for (code = 0; code < 64; code++) i_ladder[code] = IR * code / 64.0;
    if (LADDER != "") begin
      file = $fopen(LADDER, "r");
      if (file == 0) $fatal(1, "guetrim_rnm: cannot open %s", LADDER);
      for (code = 0; code < 64; code++) begin
        count = $fscanf(file, "%g", i_ladder[code]);
        if (count != 1) $fatal(1, "guetrim_rnm: %s holds fewer than 64 currents", LADDER);
      end
      $fclose(file);
    end
  end

  function automatic int code_of(input logic [5:0] pins);
    logic [5:0] code;
    code = pins ^ 6'b100000;
    return int'(code);
  endfunction

  function automatic real sink(input logic trim);
    return ISINK + (trim === 1'b1 ? ISINK_TRIM : 0.0);
  endfunction

  // HYST: reset asserted with TRIM_EN low
  function automatic logic hyst(input logic rst_n, input logic trim);
    return rst_n !== 1'b1 && trim !== 1'b1;
  endfunction

  // falling trip at the rail, for a code and trim state
  function automatic real trip(input int code, input logic trim);
    return (VREF + VOS) * (1.0 + RT / RB) - RT * (i_ladder[code] - sink(trim));
  endfunction

  // tap: the divider's Thevenin voltage plus the net injected current through Rt || Rb
  always @(VCORE, VREF, T, TRIM_EN, RST_N) begin
    v_tap = (VCORE / RT + i_ladder[code_of(T)] - sink(TRIM_EN) - (hyst(RST_N, TRIM_EN) ? IHYST : 0.0))
        * (RT * RB / (RT + RB));
    v_threshold = VREF + VOS + (hyst(RST_N, TRIM_EN) ? VSHIFT : 0.0);
    above = (v_tap > v_threshold) && (VREF > VREF_OK);
  end

  // comparator and output stage: an inertial delay, so a change shorter than TDELAY is lost
  assign #(TDELAY * 1.0e9) decision = above;

  assign DET   = decision;
  assign RST_N = decision & (TRIM_EN !== 1'b1);

endmodule
