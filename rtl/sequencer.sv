// Wake-up sequencer of the crucds column.
// pd resets everything asynchronously and is released two clock edges after it falls.
// bias_ok is synchronised in two flops, and every cycle with the synchronised bias_ok low
// clears the count, so the wait restarts on any dip and clears any power-up state.
// After 16 cycles with bias_ok high, cds_reset falls and row_en and ready rise together.
module sequencer (
    input  logic clk,
    input  logic pd,
    input  logic bias_ok,
    output logic ready,
    output logic cds_reset,
    output logic row_en
);

  localparam int unsigned WAIT_CYCLES = 16;

  logic [1:0] release_sync;
  logic [1:0] bias_sync;
  logic [3:0] count;
  logic       done;
  logic       run_n;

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
      count <= '0;
      done  <= 1'b0;
    end else if (!bias_sync[1]) begin
      count <= '0;
      done  <= 1'b0;
    end else if (!done) begin
      count <= count + 4'd1;
      done  <= (count == WAIT_CYCLES - 1);
    end
  end

  assign ready     = done;
  assign row_en    = done;
  assign cds_reset = ~done;

endmodule
