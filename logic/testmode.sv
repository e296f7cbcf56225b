// Test-mode counter that sums the modulator's codes and shifts the sum out.
`timescale 1ns / 1ps

module testmode (
  input  logic clk,
  input  logic rst_n,   // asynchronous, active low
  input  logic test,    // asynchronous
  input  logic up,      // valid from 2 ns after the rising edge to the next one
  input  logic dn,
  output logic sdo,
  output logic frame
);

  localparam int SETTLE_CLOCKS = 64;
  localparam int SUM_CLOCKS = 1024;
  localparam int SUM_BITS = 12;

  typedef enum logic [2:0] {
    WAIT_LOW,   // until test is low
    ARMED,      // until test is high
    SETTLE,
    ACCUMULATE,
    SHIFT
  } state_t;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // TEST SYNCHRONISER
  logic [1:0] test_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) test_sync <= 2'b00;
    else test_sync <= {test_sync[0], test};

  // CODE CAPTURE
  // up and dn settle up to 2 ns after the rising edge that decides them, so
  // they are taken on the falling edge and added on the next rising edge.
  logic up_held, dn_held;

  always_ff @(negedge clk) begin
    up_held <= up;
    dn_held <= dn;
  end

  logic signed [1:0] code;

  always_comb
    case ({up_held, dn_held})
      2'b10:   code = 2'sd1;
      2'b01:   code = -2'sd1;
      default: code = 2'sd0;
    endcase

  // SEQUENCE
  // Edge 0 is the rising edge after which the second test flop reads high.
  // The codes decided at edges 65 to 1088 are summed, and frame is high after
  // edges 1090 to 1101.
  state_t state;
  logic [9:0] count;
  logic signed [SUM_BITS-1:0] sum;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= WAIT_LOW;
      count <= '0;
      sum   <= '0;
      sdo   <= 1'b0;
      frame <= 1'b0;
    end else begin
      sdo   <= state == SHIFT && sum[SUM_BITS-1];
      frame <= state == SHIFT;

      case (state)
        WAIT_LOW:
          if (!test_sync[1]) state <= ARMED;

        ARMED:
          if (test_sync[1]) begin
            state <= SETTLE;
            count <= '0;
            sum   <= '0;
          end

        SETTLE: begin
          count <= count + 1'b1;
          if (count == SETTLE_CLOCKS - 1) begin
            state <= ACCUMULATE;
            count <= '0;
          end
        end

        ACCUMULATE: begin
          sum   <= sum + code;
          count <= count + 1'b1;
          if (count == SUM_CLOCKS - 1) begin
            state <= SHIFT;
            count <= '0;
          end
        end

        SHIFT: begin
          sum   <= sum << 1;
          count <= count + 1'b1;
          if (count == SUM_BITS - 1) state <= WAIT_LOW;
        end

        default:
          state <= WAIT_LOW;
      endcase
    end

endmodule
