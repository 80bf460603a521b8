// Ramp counter of the column's single-slope converter, on cnt_clk at 400 MHz. While conv is high
// the count rises on every edge until the comparator output, after a two-flop synchroniser, is
// high, and it stops at 1023. The first edge with conv low copies the count into code, raises
// code_valid and clears the count.
// pd and cds_reset clear everything at once and are released two edges after both are low, because
// cds_reset comes from the sequencer's 20 MHz clock and is asynchronous to cnt_clk.
module counter (
    input  logic       cnt_clk,
    input  logic       pd,
    input  logic       cds_reset,
    input  logic       conv,
    input  logic       cmp,
    output logic [9:0] code,
    output logic       code_valid
);

  localparam logic [9:0] FULL_SCALE = 10'd1023;

  logic       reset_in;
  logic [1:0] release_sync;
  logic       clear;
  logic [1:0] cmp_sync;
  logic       conv_last;
  logic [9:0] count;

  // reset release
  assign reset_in = pd | cds_reset;

  always_ff @(posedge cnt_clk or posedge reset_in) begin
    if (reset_in) release_sync <= 2'b00;
    else          release_sync <= {release_sync[0], 1'b1};
  end

  assign clear = ~release_sync[1];

  // comparator synchroniser
  always_ff @(posedge cnt_clk or posedge clear) begin
    if (clear) cmp_sync <= 2'b00;
    else       cmp_sync <= {cmp_sync[0], cmp};
  end

  // count
  always_ff @(posedge cnt_clk or posedge clear) begin
    if (clear)                                     count <= '0;
    else if (!conv)                                count <= '0;
    else if (!cmp_sync[1] && count != FULL_SCALE)  count <= count + 10'd1;
  end

  // code at the end of a window
  always_ff @(posedge cnt_clk or posedge clear) begin
    if (clear) begin
      conv_last  <= 1'b0;
      code       <= '0;
      code_valid <= 1'b0;
    end else begin
      conv_last <= conv;
      if (conv_last && !conv) begin
        code       <= count;
        code_valid <= 1'b1;
      end
    end
  end

endmodule
