// Reset of the converter's counter from unknown state, RTL and gate netlist side by side.
`timescale 1ns / 1ps

module counter_reset;

  localparam int OUTPUTS = 11;

  // inputs start unknown like the flops
  logic clk = 1'b0;
  logic clk_run = 1'b0;
  logic conv;
  logic cmp;

  // Pair 0 is cleared by pd and pair 1 by cds_reset, each with the other reset input unknown.
  logic [1:0] pd;
  logic [1:0] cds_reset;

  // code and code_valid of pair 0, then of pair 1
  wire [2*OUTPUTS-1:0] rtl_out;
  wire [2*OUTPUTS-1:0] gate_out;

  integer unknown = 0;
  integer wrong = 0;

  for (genvar pair = 0; pair < 2; pair++) begin : pairs
    counter rtl (
        .cnt_clk(clk),
        .pd(pd[pair]),
        .cds_reset(cds_reset[pair]),
        .conv(conv),
        .cmp(cmp),
        .code(rtl_out[pair*OUTPUTS +: 10]),
        .code_valid(rtl_out[pair*OUTPUTS + 10])
    );

    counter_gates gates (
        .cnt_clk(clk),
        .pd(pd[pair]),
        .cds_reset(cds_reset[pair]),
        .conv(conv),
        .cmp(cmp),
        .\code[0] (gate_out[pair*OUTPUTS + 0]),
        .\code[1] (gate_out[pair*OUTPUTS + 1]),
        .\code[2] (gate_out[pair*OUTPUTS + 2]),
        .\code[3] (gate_out[pair*OUTPUTS + 3]),
        .\code[4] (gate_out[pair*OUTPUTS + 4]),
        .\code[5] (gate_out[pair*OUTPUTS + 5]),
        .\code[6] (gate_out[pair*OUTPUTS + 6]),
        .\code[7] (gate_out[pair*OUTPUTS + 7]),
        .\code[8] (gate_out[pair*OUTPUTS + 8]),
        .\code[9] (gate_out[pair*OUTPUTS + 9]),
        .code_valid(gate_out[pair*OUTPUTS + 10])
    );
  end

  always #1.25 if (clk_run) clk = ~clk;

  // code zero and code_valid low
  function automatic string output_name(input int index);
    if (index == 10) return "code_valid";
    return $sformatf("code[%0d]", index);
  endfunction

  function automatic string pair_name(input int pair);
    if (pair == 0) return "by pd";
    return "by cds_reset";
  endfunction

  function automatic string view_name(input int view);
    if (view == 0) return "RTL";
    return "gate";
  endfunction

  // seen_unknown holds the RTL's outputs of each pair, then the gates'
  task automatic judge(input string when, inout logic [4*OUTPUTS-1:0] seen_unknown);
    logic value;
    for (int pair = 0; pair < 2; pair++) begin
      for (int index = 0; index < OUTPUTS; index++) begin
        for (int view = 0; view < 2; view++) begin
          value = view == 0 ? rtl_out[pair * OUTPUTS + index] : gate_out[pair * OUTPUTS + index];
          if (value !== 1'b0 && value !== 1'b1) begin
            seen_unknown[(2 * view + pair) * OUTPUTS + index] = 1'b1;
            $display("%s %s cleared %s is %b %s", view_name(view), output_name(index),
                     pair_name(pair), value, when);
          end else if (value !== 1'b0) begin
            wrong = wrong + 1;
            $display("%s %s cleared %s is %b %s, expected 0", view_name(view),
                     output_name(index), pair_name(pair), value, when);
          end
        end
      end
    end
  endtask

  initial begin
    logic [4*OUTPUTS-1:0] seen_unknown;
    seen_unknown = '0;

    // The test means something only if every output starts unknown.
    #1;
    if (rtl_out !== 'x || gate_out !== 'x) begin
      $display("outputs before reset: RTL %b, gate %b, not all unknown", rtl_out, gate_out);
      $fatal(1, "the counter did not start from unknown state");
    end

    // the resets rise from X after time 0, so that the asynchronous clear sees a real edge
    #4 pd[0] = 1'b1;
    cds_reset[1] = 1'b1;
    #5 judge("with the clock stopped", seen_unknown);

    // four cycles with the clock running, conv and cmp still unknown
    #15 clk_run = 1'b1;
    repeat (4) @(posedge clk);
    #0.5 judge("after four cycles", seen_unknown);

    // the other reset input low, then the release with conv and cmp low
    #0.2 pd[1] = 1'b0;
    cds_reset[0] = 1'b0;
    conv = 1'b0;
    cmp = 1'b0;
    repeat (2) @(posedge clk);
    #0.5 pd[0] = 1'b0;
    cds_reset[1] = 1'b0;
    repeat (4) @(posedge clk);
    #0.5 judge("after the release", seen_unknown);

    // A wrong known value has no row of its own, so it stops the run.
    unknown = $countones(seen_unknown);
    $display("unknown_outputs = %0d", unknown);
    $display("wrong_reset_outputs = %0d", wrong);
    if (wrong > 0) $fatal(1, "%0d outputs known but not cleared", wrong);
    $finish;
  end

endmodule
