// logic_tb: trim_top around the detector model

`timescale 1ns / 1ps

module logic_tb;

  parameter int WAIT = 100;

  // model parameters and trim conditions
  localparam real RT = 1.5e6;
  localparam real RB = 1.875e6;
  localparam real IR = 100e-9;
  localparam real ISINK = IR / 2.0;
  localparam real ISINK_TRIM = IR / 128.0;
  localparam real VSHIFT = 10.1e-3;
  localparam real IHYST = 8.6e-9;
  localparam real TDELAY = 3e-6;
  localparam real VREF = 0.6;
  localparam real VTRIM = 1.080;
  localparam real VHIGH = 1.2;
  localparam real VBROWN = 1.0;
  localparam real LSB = RT * IR / 64.0;
  localparam real PERIOD_NS = 1000.0;

  // DET is sampled WAIT - 1 cycles after a code change; the slow models and the blanking of DET end
  // 0.2 cycles before that
  localparam real LIMIT_NS = (WAIT - 1 - 0.2) * PERIOD_NS;

  // the longest search: six bits, 64 trials down and 63 up
  localparam int WORST_TRIALS = 6 + 64 + 63;
  localparam int WORST_CYCLES = 3 + WORST_TRIALS * (WAIT + 1);
  localparam int TIMEOUT = WORST_CYCLES + 4 * (WAIT + 1);

  // model instances: 0..63 a die whose answer is that code, then one that no code trims, then the
  // slow ones
  localparam int N_CODES = 64;
  localparam int LOW = 64;
  localparam int SLOW = 65;
  localparam int N_SLOW = 4;
  localparam int N_MODELS = SLOW + N_SLOW;

  // Give each die's answer a trip between 0.05 and 0.95 LSB above the trim level, so that the model's
  // strict comparison is never decided by rounding.
  function automatic real above_lsb(input int k);
    return 0.05 + 0.9 * ((k * 29) % 64) / 63.0;
  endfunction

  function automatic int slow_target(input int j);
    case (j)
      0: return 42;
      1: return 21;
      2: return 0;
      default: return 63;
    endcase
  endfunction

  function automatic int target_of(input int i);
    if (i < N_CODES) return i;
    if (i == LOW) return 0;
    return slow_target(i - SLOW);
  endfunction

  function automatic real vos_of(input int i);
    real above;
    above = (i == LOW) ? -0.5 : above_lsb(target_of(i));
    return (VTRIM + above * LSB + RT * (IR * target_of(i) / 64.0 - ISINK - ISINK_TRIM))
        / (1.0 + RT / RB) - VREF;
  endfunction

  function automatic real tdelay_of(input int i);
    return (i >= SLOW) ? LIMIT_NS * 1.0e-9 : TDELAY;
  endfunction

  // falling trip at the rail, trim sink on or off
  function automatic real trip(input int k, input bit trim, input real vos);
    return (VREF + vos) * (1.0 + RT / RB) - RT * (IR * k / 64.0 - ISINK - (trim ? ISINK_TRIM : 0.0));
  endfunction

  // the code a search must keep: the highest whose trip lies at or above the rail, -1 for none
  function automatic int expected_k(input real vcore, input real vos);
    for (int k = 63; k >= 0; k--) if (trip(k, 1'b1, vos) >= vcore) return k;
    return -1;
  endfunction

  function automatic logic [5:0] pins_of(input int k);
    return 6'(k) ^ 6'b100000;
  endfunction

  // signals
  logic CLK = 1'b0;
  logic TRIM_RST_N = 1'b0;
  logic TRIM_EN = 1'b0;
  logic [5:0] shadow = 6'b000000;
  logic det_in;
  wire [5:0] T;
  wire [5:0] CODE;
  wire DONE;
  wire FAIL;

  real VCORE = 0.0;
  real VREF_IN = VREF;
  int sel = 0;
  wire [N_MODELS-1:0] det_of;
  wire [N_MODELS-1:0] rst_of;

  // DET source
  typedef enum {
    DET_MODEL,
    DET_STUCK0,
    DET_STUCK1
  } det_mode_t;
  det_mode_t det_mode = DET_MODEL;
  logic blank_on = 1'b0;
  logic blank_now = 1'b0;
  realtime blank_until = 0.0;
  logic det_force = 1'b0;

  assign det_in = det_force ? 1'b1 :
                  (det_mode == DET_STUCK0) ? 1'b0 :
                  (det_mode == DET_STUCK1) ? 1'b1 :
                  blank_now ? 1'bx : det_of[sel];

  // Drive DET unknown from each change of T until the limit; a sample taken earlier leaves X in
  // the code.
  always @(T) blank_until = $realtime + LIMIT_NS;
  always #20 blank_now = blank_on && ($realtime < blank_until);

  always #(PERIOD_NS / 2.0) CLK = ~CLK;

  trim_top #(
      .WAIT(WAIT)
  ) dut (
      .CLK       (CLK),
      .TRIM_RST_N(TRIM_RST_N),
      .TRIM_EN   (TRIM_EN),
      .DET       (det_in),
      .CODE_PIN  (shadow),
      .T         (T),
      .CODE      (CODE),
      .DONE      (DONE),
      .FAIL      (FAIL)
  );

  genvar g;
  for (g = 0; g < N_MODELS; g++) begin : die
    guetrim_rnm #(
        .RT        (RT),
        .RB        (RB),
        .IR        (IR),
        .ISINK     (ISINK),
        .ISINK_TRIM(ISINK_TRIM),
        .VOS       (vos_of(g)),
        .VSHIFT    (VSHIFT),
        .IHYST     (IHYST),
        .TDELAY    (tdelay_of(g))
    ) model (
        .VCORE  (VCORE),
        .VREF   (VREF_IN),
        .T      (T),
        .TRIM_EN(TRIM_EN),
        .RST_N  (rst_of[g]),
        .DET    (det_of[g])
    );
  end

  // bookkeeping
  int checks = 0;
  int failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("logic_tb FAIL %s: %s", name, detail);
    end
  endtask

  // results of the last search
  logic [5:0] got_code;
  logic got_done;
  logic got_fail;
  logic [5:0] t_at_raise;
  int cycles;
  int steps_after_raise;
  bit t_tracked;
  bit wrapped;

  // DET forced high over cycles [force_from, force_until) of the next trim
  int force_from = -1;
  int force_until = -1;

  // Power the die up: shadow at zero, TRIM_RST_N pulsed with TRIM_EN low.
  task automatic power_up(input int index, input det_mode_t mode);
    TRIM_EN = 1'b0;
    sel = index;
    det_mode = mode;
    shadow = 6'b000000;
    VCORE = VTRIM;
    @(negedge CLK) TRIM_RST_N = 1'b0;
    repeat (3) @(negedge CLK);
    TRIM_RST_N = 1'b1;
    repeat (3) @(negedge CLK);
  endtask

  // Run the trim as the datasheet gives it, with VCORE moved to raise_to at raise_at cycles after
  // TRIM_EN rises (none for raise_at < 0); then program the shadow and lower TRIM_EN.
  task automatic trim(input string name, input int raise_at, input real raise_to);
    logic [5:0] t_last;
    t_tracked = 1'b1;
    wrapped = 1'b0;
    steps_after_raise = 0;
    t_at_raise = 6'bxxxxxx;
    @(negedge CLK) TRIM_EN = 1'b1;
    cycles = 0;
    t_last = T;
    while (DONE !== 1'b1 && cycles < TIMEOUT) begin
      if (cycles == raise_at) begin
        t_at_raise = T;
        VCORE = raise_to;
      end
      det_force = (cycles >= force_from) && (cycles < force_until);
      @(negedge CLK);
      cycles++;
      if (T !== CODE) t_tracked = 1'b0;
      if (t_last === pins_of(0) && T === pins_of(63)) wrapped = 1'b1;
      if (t_last === pins_of(63) && T === pins_of(0)) wrapped = 1'b1;
      if (raise_at >= 0 && cycles > raise_at && T !== t_last) steps_after_raise++;
      t_last = T;
    end
    det_force = 1'b0;
    force_from = -1;
    force_until = -1;
    got_code = CODE;
    got_done = DONE;
    got_fail = FAIL;
    check($sformatf("%s: T follows CODE during trim", name), t_tracked, "T and CODE differed");
    check($sformatf("%s: DONE", name), got_done === 1'b1,
          $sformatf("DONE = %b after %0d cycles", got_done, cycles));

    // program the fuse shadow after DONE, then end trim
    repeat (2) @(negedge CLK);
    shadow = CODE;
    repeat (2) @(negedge CLK);
    TRIM_EN = 1'b0;
    repeat (2) @(negedge CLK);
    check($sformatf("%s: T follows CODE_PIN after trim", name), T === shadow && CODE === got_code,
          $sformatf("T = %b, CODE_PIN = %b, CODE = %b", T, shadow, CODE));
  endtask

  // Watch CODE, DONE, FAIL and T for a number of cycles; any change clears held.
  task automatic watch(input int n, inout bit held);
    repeat (n) begin
      @(negedge CLK);
      if (CODE !== got_code || DONE !== got_done || FAIL !== got_fail) held = 1'b0;
      if (TRIM_EN ? (T !== CODE) : (T !== shadow)) held = 1'b0;
    end
  endtask

  task automatic hold(input string name, input int n);
    bit held;
    held = 1'b1;
    watch(n, held);
    check(name, held, $sformatf("CODE = %b DONE = %b FAIL = %b T = %b, held %b %b %b", CODE, DONE,
                                FAIL, T, got_code, got_done, got_fail));
  endtask

  // Check a search that must end on code k.
  task automatic expect_code(input string name, input int k);
    check($sformatf("%s: CODE", name), got_code === pins_of(k),
          $sformatf("CODE = %b (k %0d), expected %b (k %0d)", got_code, got_code ^ 6'b100000,
                    pins_of(k), k));
    check($sformatf("%s: FAIL low", name), got_fail === 1'b0, $sformatf("FAIL = %b", got_fail));
  endtask

  // Check a search that must end in FAIL at code k (0 or 63).
  task automatic expect_fail(input string name, input int k);
    check($sformatf("%s: CODE at k %0d", name, k), got_code === pins_of(k),
          $sformatf("CODE = %b, expected %b", got_code, pins_of(k)));
    check($sformatf("%s: FAIL", name), got_fail === 1'b1, $sformatf("FAIL = %b", got_fail));
    check($sformatf("%s: no wrap between 0 and 63", name), !wrapped, "k went between 0 and 63");
  endtask

  // Check a die whose answer is k: code 63 has no code above it to confirm, so it fails.
  task automatic expect_answer(input string name, input int k);
    if (k == 63) expect_fail(name, 63);
    else expect_code(name, k);
  endtask

  // Decision edge of trial n (0 to 5 the bits, then the verify), in cycles after TRIM_EN rises.
  function automatic int decision_at(input int n);
    return 3 + (n + 1) * (WAIT + 1);
  endfunction

  // Force DET high for the samples of trials first to last, and no other.
  task automatic force_trials(input int first, input int last);
    force_from = decision_at(first) - 4;
    force_until = decision_at(last) - 1;
  endtask

  // cases
  task automatic case_searches();
    int k;
    real vos;
    real error;
    $display("logic_tb: searches for the 64 codes");
    for (int i = 0; i < N_CODES; i++) begin
      vos = vos_of(i);
      check($sformatf("code %0d: set-up", i), expected_k(VTRIM, vos) == i,
            $sformatf("the model's answer is k %0d", expected_k(VTRIM, vos)));
      power_up(i, DET_MODEL);
      trim($sformatf("code %0d", i), -1, 0.0);
      expect_answer($sformatf("code %0d", i), i);
      k = int'(got_code ^ 6'b100000);
      error = trip(k, 1'b0, vos) - VTRIM;
      check($sformatf("code %0d: trip within LSB/2", i), (error <= LSB / 2.0) && (error >= -LSB / 2.0),
            $sformatf("normal trip of k %0d is %.3f mV from the trim level", k, error * 1e3));
    end
  endtask

  task automatic case_stuck();
    $display("logic_tb: DET stuck at 0 and at 1");
    power_up(0, DET_STUCK0);
    trim("DET stuck at 0", -1, 0.0);
    expect_fail("DET stuck at 0", 63);
    power_up(0, DET_STUCK1);
    trim("DET stuck at 1", -1, 0.0);
    expect_fail("DET stuck at 1", 0);

    // hold a failed result while DET toggles
    repeat (4) begin
      det_mode = DET_STUCK0;
      hold("DET stuck at 1: held while DET toggles", 7);
      det_mode = DET_STUCK1;
      hold("DET stuck at 1: held while DET toggles", 5);
    end
  endtask

  task automatic case_out_of_range();
    $display("logic_tb: no code reaches the trim level");
    check("out of range: set-up", expected_k(VTRIM, vos_of(LOW)) == -1,
          $sformatf("the model's answer is k %0d", expected_k(VTRIM, vos_of(LOW))));
    power_up(LOW, DET_MODEL);
    trim("out of range", -1, 0.0);
    expect_fail("out of range", 0);
  endtask

  task automatic case_settling();
    int k;
    $display("logic_tb: settling wait");
    for (int j = 0; j < N_SLOW; j++) begin
      k = slow_target(j);
      power_up(SLOW + j, DET_MODEL);
      trim($sformatf("slow model, code %0d", k), -1, 0.0);
      expect_answer($sformatf("slow model, code %0d", k), k);
    end

    blank_on = 1'b1;
    for (int j = 0; j < N_SLOW; j++) begin
      k = slow_target(j);
      power_up(k, DET_MODEL);
      trim($sformatf("DET blanked after code changes, code %0d", k), -1, 0.0);
      expect_answer($sformatf("DET blanked after code changes, code %0d", k), k);
    end
    blank_on = 1'b0;
  endtask

  // Raise VCORE halfway through the verify step's wait, after the last bit's decision.
  task automatic case_verify();
    int raise_at;
    int k;
    real vnew;
    $display("logic_tb: verify step");
    raise_at = 2 + 6 * (WAIT + 1) + WAIT / 2;

    vnew = VTRIM + 2.0 * LSB;
    k = expected_k(vnew, vos_of(42));
    check("verify: set-up", k == 40, $sformatf("the model's answer is k %0d", k));
    power_up(42, DET_MODEL);
    trim("verify", raise_at, vnew);
    check("verify: search ended on code 42", t_at_raise === pins_of(42),
          $sformatf("T = %b before the verify step", t_at_raise));
    expect_code("verify", k);
    check("verify: stepped down one code at a time, then checked the code above",
          steps_after_raise == 42 - k + 2,
          $sformatf("%0d code changes after the rail moved", steps_after_raise));

    vnew = VTRIM + 5.0 * LSB;
    check("verify to code 0: set-up", expected_k(vnew, vos_of(3)) == -1,
          $sformatf("the model's answer is k %0d", expected_k(vnew, vos_of(3))));
    power_up(3, DET_MODEL);
    trim("verify to code 0", raise_at, vnew);
    check("verify to code 0: search ended on code 3", t_at_raise === pins_of(3),
          $sformatf("T = %b before the verify step", t_at_raise));
    expect_fail("verify to code 0", 0);
  endtask

  // A wrong clear at one bit's decision: the search ends low and the up-check climbs back.
  task automatic case_wrong_clear();
    $display("logic_tb: a wrong clear caught by the up-check");
    power_up(45, DET_MODEL);
    force_trials(0, 0);
    trim("wrong clear at the MSB", decision_at(6) - 10, VTRIM);
    check("wrong clear at the MSB: search ended on code 31", t_at_raise === pins_of(31),
          $sformatf("T = %b before the verify step", t_at_raise));
    expect_code("wrong clear at the MSB", 45);
    check("wrong clear at the MSB: stepped up one code at a time", steps_after_raise == 46 - 31 + 1,
          $sformatf("%0d code changes in the verify step", steps_after_raise));

    power_up(45, DET_MODEL);
    force_trials(3, 3);
    trim("wrong clear at bit 2", decision_at(6) - 10, VTRIM);
    check("wrong clear at bit 2: search ended on code 43", t_at_raise === pins_of(43),
          $sformatf("T = %b before the verify step", t_at_raise));
    expect_code("wrong clear at bit 2", 45);
  endtask

  // TRIM_EN low in the middle of a search or its verify step, then raised again.
  task automatic case_abort();
    bit idle;
    int drop_at[2];
    string where[2];
    drop_at[0] = decision_at(2) + 5;
    where[0] = "search";
    drop_at[1] = decision_at(6) + 5;
    where[1] = "verify step";
    $display("logic_tb: TRIM_EN dropped during the search");
    for (int j = 0; j < 2; j++) begin
      power_up(45, DET_MODEL);
      shadow = pins_of(20);
      @(negedge CLK) TRIM_EN = 1'b1;
      repeat (drop_at[j]) @(negedge CLK);
      TRIM_EN = 1'b0;
      repeat (3) @(negedge CLK);

      // no decision may follow while TRIM_EN is low
      idle = 1'b1;
      repeat (3 * (WAIT + 1)) begin
        @(negedge CLK);
        if (DONE !== 1'b0 || FAIL !== 1'b0 || CODE !== pins_of(32) || T !== shadow) idle = 1'b0;
      end
      check($sformatf("TRIM_EN dropped in the %s: back to idle", where[j]), idle,
            $sformatf("CODE = %b DONE = %b FAIL = %b T = %b", CODE, DONE, FAIL, T));
      shadow = 6'b000000;
      trim($sformatf("TRIM_EN dropped in the %s, raised again", where[j]), -1, 0.0);
      expect_code($sformatf("TRIM_EN dropped in the %s, raised again", where[j]), 45);
      check($sformatf("TRIM_EN dropped in the %s: a full search after the new edge", where[j]),
            cycles == decision_at(7), $sformatf("DONE after %0d cycles", cycles));
    end
  endtask

  // The longest search: DET low through the six bits, high down to code 1, then low to code 63.
  task automatic case_worst_time();
    $display("logic_tb: the longest search");
    power_up(0, DET_STUCK0);
    force_trials(6, 6 + 62);
    trim("longest search", -1, 0.0);
    expect_fail("longest search", 63);
    check("longest search: DONE at the worst-case time", cycles == WORST_CYCLES,
          $sformatf("DONE after %0d cycles, the worst case is %0d", cycles, WORST_CYCLES));
  endtask

  // A brown-out in the model toggles RST_N and DET; TRIM_EN then rises again without TRIM_RST_N.
  task automatic case_hold();
    int rst_falls;
    int det_edges;
    logic rst_last;
    logic det_last;
    bit held;
    $display("logic_tb: CODE, DONE and FAIL held after trim");
    power_up(45, DET_MODEL);
    trim("hold", -1, 0.0);
    expect_code("hold", 45);
    VCORE = VHIGH;
    hold("hold: VCORE back at 1.2 V", 60);
    check("hold: RST_N released", rst_of[45] === 1'b1, $sformatf("RST_N = %b", rst_of[45]));

    rst_falls = 0;
    det_edges = 0;
    held = 1'b1;
    rst_last = rst_of[45];
    det_last = det_of[45];
    repeat (5) begin
      VCORE = VBROWN;
      repeat (20) begin
        watch(1, held);
        if (rst_last === 1'b1 && rst_of[45] === 1'b0) rst_falls++;
        if (det_last !== det_of[45]) det_edges++;
        rst_last = rst_of[45];
        det_last = det_of[45];
      end
      VCORE = VHIGH;
      repeat (30) begin
        watch(1, held);
        if (det_last !== det_of[45]) det_edges++;
        rst_last = rst_of[45];
        det_last = det_of[45];
      end
    end
    check("hold: through five brown-outs", held, $sformatf("CODE = %b DONE = %b FAIL = %b T = %b",
                                                           CODE, DONE, FAIL, T));
    check("hold: RST_N fell at each brown-out", rst_falls == 5, $sformatf("%0d falls", rst_falls));
    check("hold: DET toggled at each brown-out", det_edges == 10, $sformatf("%0d edges", det_edges));

    VCORE = VTRIM;
    @(negedge CLK) TRIM_EN = 1'b1;
    hold("hold: TRIM_EN raised again without TRIM_RST_N", 8 * (WAIT + 1));
    @(negedge CLK) TRIM_EN = 1'b0;
    hold("hold: TRIM_EN lowered again", 10);
  endtask

  task automatic case_mux();
    bit follows;
    $display("logic_tb: T follows CODE_PIN outside trim");
    power_up(45, DET_MODEL);
    for (int v = 0; v < 64; v++) begin
      @(negedge CLK) shadow = 6'(v);
      #1 check($sformatf("mux before trim, CODE_PIN %0d", v), T === shadow,
               $sformatf("T = %b", T));
    end

    shadow = 6'b000000;
    trim("mux", -1, 0.0);
    expect_code("mux", 45);
    follows = 1'b1;
    for (int v = 63; v >= 0; v--) begin
      @(negedge CLK) shadow = 6'(v);
      #1 if (T !== shadow || CODE !== got_code) follows = 1'b0;
    end
    check("mux after trim: T follows CODE_PIN, CODE held", follows, "T or CODE differed");
  endtask

  initial begin
    $display("logic_tb: WAIT %0d cycles, LSB %.4f mV", WAIT, LSB * 1e3);
    case_searches();
    case_stuck();
    case_out_of_range();
    case_settling();
    case_verify();
    case_wrong_clear();
    case_abort();
    case_worst_time();
    case_hold();
    case_mux();
    $display("logic_tb result: checks=%0d failures=%0d", checks, failures);
    $finish;
  end

endmodule
