// trim_sar: successive-approximation trim search of guetrim's falling trip.
//
// Runs on the core rail. Reset only by its own pin TRIM_RST_N (asynchronous, active low), never by
// the detector's RST_N, which falls at every kept bit while the search runs at VCORE = 1.080 V.
//
// k is the ladder code (higher k, lower trip). CODE is in the pins' format T = k xor 6'b100000, so
// the reset state CODE = 0 is k = 32, the untrimmed mid-scale.
//
// After reset the logic is idle. When TRIM_EN rises (seen through a two-flop synchroniser; a
// TRIM_EN already high when TRIM_RST_N is released counts as a rise) it searches the six bits of k,
// MSB first: set the bit, wait WAIT + 1 cycles, sample DET (through a two-flop synchroniser), and
// clear the bit if DET = 1 (rail above the trip: the code is too high). Then it verifies: after
// another wait it checks DET = 0 at the kept code, and steps k down by one (with a wait each time)
// until that holds. At k = 0 with DET still 1 it stops with FAIL = 1; it never wraps.
// DONE rises at the end. CODE, DONE and FAIL then hold, whatever TRIM_EN and DET do, until
// TRIM_RST_N falls: one search per reset.
//
// WAIT: cycles from a code change to the sampling clock edge is WAIT + 1; the synchroniser takes
// two of them, so DET is sampled as it was WAIT - 1 cycles after the change. Make WAIT - 1 at least
// twice the comparator's delay at half an LSB of overdrive, in clock cycles.

`timescale 1ns / 1ns

module trim_sar #(
    parameter int WAIT = 40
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

  typedef enum logic [1:0] {
    IDLE,
    SEARCH,
    VERIFY,
    FINISH
  } state_t;

  state_t          state;
  logic    [  5:0] k;        // ladder code
  logic    [  5:0] mask;     // the bit under test, one-hot
  logic    [CW-1:0] cnt;     // settling wait, counts down
  logic    [  1:0] det_s;    // DET synchroniser
  logic    [  2:0] en_s;     // TRIM_EN synchroniser and its previous value

  wire det_q = det_s[1];
  wire start = en_s[1] & ~en_s[2];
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
        VERIFY:
        if (cnt != '0) begin
          cnt <= cnt - 1'b1;
        end else if (!det_q) begin
          DONE  <= 1'b1;
          state <= FINISH;
        end else if (k == 6'd0) begin
          FAIL  <= 1'b1;  // saturate at k = 0: no wrap to 63
          DONE  <= 1'b1;
          state <= FINISH;
        end else begin
          k   <= k - 1'b1;
          cnt <= WAIT_C;
        end
        default: ;  // FINISH: hold until TRIM_RST_N
      endcase
    end
  end

  assign CODE = k ^ K_MID;

endmodule
