// Wake-up sequencer of the crucds column. pd resets it asynchronously and is released two clock
// edges after it falls. bias_ok passes a two-flop synchroniser, and while the synchronised bias_ok
// is low the count is held at two for the synchroniser's edges, so cds_reset falls and row_en and
// ready rise on the 16th edge after the first one that samples bias_ok high.
// Only the second flop reaches the count. A dip that the first flop samples reloads it one edge
// later, and the wait restarts from the next edge that samples bias_ok high. Any power-up state
// clears within three cycles of bias_ok low.
// The gain code is taken on every edge while the stage is held in reset, the edge that ends the
// wait included, and kept until the next pd, which returns it to gain 4. A change of the gain pins
// inside a frame therefore waits for the next wake-up.
module sequencer (
    input  logic       clk,
    input  logic       pd,
    input  logic       bias_ok,
    input  logic [1:0] gain,
    output logic       ready,
    output logic       cds_reset,
    output logic       row_en,
    output logic       section_b,
    output logic       section_c
);

  localparam int unsigned WAIT_CYCLES = 16;
  localparam int unsigned SYNC_CYCLES = 2;

  logic [1:0] release_sync;
  logic [1:0] bias_sync;
  logic [3:0] count;
  logic       done;
  logic       run_n;
  logic [1:0] gain_code;

  // pd release
  always_ff @(posedge clk or posedge pd) begin
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};
  end

  assign run_n = ~release_sync[1];

  // bias_ok synchroniser
  always_ff @(posedge clk or posedge run_n) begin
    if (run_n) bias_sync <= 2'b00;
    else       bias_sync <= {bias_sync[0], bias_ok};
  end

  // level-sensitive wait
  always_ff @(posedge clk or posedge run_n) begin
    if (run_n) begin
      count <= 4'(SYNC_CYCLES);
      done  <= 1'b0;
    end else if (!bias_sync[1]) begin
      count <= 4'(SYNC_CYCLES);
      done  <= 1'b0;
    end else if (!done) begin
      count <= count + 4'd1;
      done  <= (count == WAIT_CYCLES - 1);
    end
  end

  // gain code, frozen once the wait is done
  always_ff @(posedge clk or posedge pd) begin
    if (pd)         gain_code <= 2'b00;
    else if (!done) gain_code <= gain;
  end

  assign ready     = done;
  assign row_en    = done;
  assign cds_reset = ~done;

  // feedback sections: B in at gains 4 and 8, C at gain 4 alone
  assign section_b = ~gain_code[1];
  assign section_c = ~gain_code[1] & ~gain_code[0];

endmodule
