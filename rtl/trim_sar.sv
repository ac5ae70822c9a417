// trim_sar: trim search

`timescale 1ns / 1ns

// WAIT + 1 cycles pass from a code change to the sampling edge, and the synchroniser takes two of
// them, so DET is sampled as it was WAIT - 1 cycles after the change. Make WAIT - 1 at least twice
// the detector's decision time at half an LSB of overdrive, the ladder's settling included.
module trim_sar #(
    parameter int WAIT = 100
) (
    input  logic       CLK,
    input  logic       TRIM_RST_N,
    input  logic       TRIM_EN,
    input  logic       DET,
    output logic [5:0] CODE,
    output logic       DONE,
    output logic       FAIL
);

  localparam int CW = $clog2(WAIT + 1);
  localparam logic [CW-1:0] WAIT_C = CW'(WAIT);
  localparam logic [5:0] K_MID = 6'b100000;
  localparam logic [5:0] K_TOP = 6'b111111;

  typedef enum logic [2:0] {
    IDLE,
    SEARCH,
    VERIFY,
    CHECK,
    FINISH
  } state_t;

  state_t          state;
  logic    [  5:0] k;        // ladder code on the pins
  logic    [  5:0] mask;     // the bit under test, one-hot
  logic    [CW-1:0] cnt;     // settling wait, counts down
  logic    [  1:0] det_s;    // DET synchroniser
  logic    [  2:0] en_s;     // TRIM_EN synchroniser and its previous value

  wire det_q = det_s[1];
  wire en_q = en_s[1];
  wire start = en_q & ~en_s[2];
  wire [5:0] k_kept = det_q ? (k & ~mask) : k;  // DET = 1: rail above the trip, clear the bit

  always_ff @(posedge CLK or negedge TRIM_RST_N) begin
    if (!TRIM_RST_N) begin
      det_s <= 2'b00;
      en_s  <= 3'b000;
    end else begin
      det_s <= {det_s[0], DET};
      en_s  <= {en_s[1:0], TRIM_EN};
    end
  end

  always_ff @(posedge CLK or negedge TRIM_RST_N) begin
    if (!TRIM_RST_N) begin
      state <= IDLE;
      k     <= K_MID;
      mask  <= 6'b000000;
      cnt   <= '0;
      DONE  <= 1'b0;
      FAIL  <= 1'b0;
    end else if (!en_q && (state == SEARCH || state == VERIFY || state == CHECK)) begin
      // abandon a search that loses TRIM_EN, so the next rising edge starts afresh
      state <= IDLE;
      k     <= K_MID;
      mask  <= 6'b000000;
      cnt   <= '0;
    end else begin
      case (state)
        IDLE:
        if (start) begin
          k     <= K_MID;  // MSB set, lower bits clear
          mask  <= K_MID;
          cnt   <= WAIT_C;
          state <= SEARCH;
        end

        SEARCH:
        if (cnt != '0) begin
          cnt <= cnt - 1'b1;
        end else if (mask[0]) begin
          k     <= k_kept;
          cnt   <= WAIT_C;
          state <= VERIFY;
        end else begin
          k    <= k_kept | (mask >> 1);  // keep or clear this bit, set the next
          mask <= mask >> 1;
          cnt  <= WAIT_C;
        end

        // step down until DET = 0 holds
        VERIFY:
        if (cnt != '0) begin
          cnt <= cnt - 1'b1;
        end else if (det_q) begin
          if (k == 6'd0) begin
            FAIL  <= 1'b1;  // saturate at k = 0: no wrap to 63
            DONE  <= 1'b1;
            state <= FINISH;
          end else begin
            k   <= k - 1'b1;
            cnt <= WAIT_C;
          end
        end else if (k == K_TOP) begin
          FAIL  <= 1'b1;  // no k + 1 to read DET = 1
          DONE  <= 1'b1;
          state <= FINISH;
        end else begin
          k     <= k + 1'b1;
          cnt   <= WAIT_C;
          state <= CHECK;
        end

        // step up until the code above the kept one reads DET = 1
        CHECK:
        if (cnt != '0) begin
          cnt <= cnt - 1'b1;
        end else if (det_q) begin
          k     <= k - 1'b1;
          DONE  <= 1'b1;
          state <= FINISH;
        end else if (k == K_TOP) begin
          FAIL  <= 1'b1;
          DONE  <= 1'b1;
          state <= FINISH;
        end else begin
          k   <= k + 1'b1;
          cnt <= WAIT_C;
        end

        FINISH: ;  // hold until TRIM_RST_N

        default: state <= IDLE;
      endcase
    end
  end

  assign CODE = k ^ K_MID;

endmodule
