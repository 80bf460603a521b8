// Reset of the wake-up sequencer from unknown state, RTL and gate netlist side by side.
`timescale 1ns / 1ps

module seq_reset;

  // inputs start unknown like the flops
  logic clk = 1'b0;
  logic clk_run = 1'b0;
  logic pd;
  logic bias_ok;
  logic [1:0] gain;

  wire [4:0] rtl_out, gate_out;

  integer unknown = 0;
  integer wrong = 0;

  sequencer rtl (
      .clk(clk),
      .pd(pd),
      .bias_ok(bias_ok),
      .gain(gain),
      .ready(rtl_out[0]),
      .cds_reset(rtl_out[1]),
      .row_en(rtl_out[2]),
      .section_b(rtl_out[3]),
      .section_c(rtl_out[4])
  );

  sequencer_gates gates (
      .clk(clk),
      .pd(pd),
      .bias_ok(bias_ok),
      .\gain[0] (gain[0]),
      .\gain[1] (gain[1]),
      .ready(gate_out[0]),
      .cds_reset(gate_out[1]),
      .row_en(gate_out[2]),
      .section_b(gate_out[3]),
      .section_c(gate_out[4])
  );

  always #25 if (clk_run) clk = ~clk;

  // ready and row_en low, cds_reset high, both feedback sections in for gain 4
  localparam logic [4:0] RESET_VALUE = 5'b11010;
  string names[5] = '{"ready", "cds_reset", "row_en", "section_b", "section_c"};

  task automatic judge(input string when, input logic [4:0] rtl_value, input logic [4:0] gate_value,
                       inout logic [9:0] seen_unknown);
    for (int index = 0; index < 5; index++) begin
      if (rtl_value[index] !== 1'b0 && rtl_value[index] !== 1'b1) begin
        seen_unknown[index] = 1'b1;
        $display("RTL %s is %b %s", names[index], rtl_value[index], when);
      end else if (rtl_value[index] !== RESET_VALUE[index]) begin
        wrong = wrong + 1;
        $display("RTL %s is %b %s, expected %b", names[index], rtl_value[index], when,
                 RESET_VALUE[index]);
      end
      if (gate_value[index] !== 1'b0 && gate_value[index] !== 1'b1) begin
        seen_unknown[index + 5] = 1'b1;
        $display("gate %s is %b %s", names[index], gate_value[index], when);
      end else if (gate_value[index] !== RESET_VALUE[index]) begin
        wrong = wrong + 1;
        $display("gate %s is %b %s, expected %b", names[index], gate_value[index], when,
                 RESET_VALUE[index]);
      end
    end
  endtask

  initial begin
    logic [9:0] seen_unknown;
    seen_unknown = '0;

    // The test means something only if every output starts unknown.
    #1;
    if (rtl_out !== 5'bxxxxx || gate_out !== 5'bxxxxx) begin
      $display("outputs before pd: RTL %b, gate %b, not all unknown", rtl_out, gate_out);
      $fatal(1, "the sequencer did not start from unknown state");
    end

    // pd rises from X after time 0, so that the asynchronous reset sees a real edge
    #4 pd = 1'b1;
    #5 judge("with the clock stopped", rtl_out, gate_out, seen_unknown);

    // four cycles with the clock running, bias_ok and gain still unknown
    #15 clk_run = 1'b1;
    repeat (4) @(posedge clk);
    #10 judge("after four cycles", rtl_out, gate_out, seen_unknown);

    foreach (seen_unknown[index]) unknown = unknown + seen_unknown[index];
    $display("unknown_outputs = %0d", unknown);
    $display("wrong_reset_outputs = %0d", wrong);

    // no row judges a wrong known value, so the run fails on it
    if (wrong != 0) $fatal(1, "outputs known but not at their reset values");
    $finish;
  end

endmodule
