// The column's logic in one module for the transistor benches, which run its gate netlist in Icarus
// through ngspice's d_cosim. ngspice holds one Icarus simulation a process, so the wake-up sequencer
// and the converter's counter go in together. cds_reset from the sequencer clears the counter.
module column_logic (
    input  logic       clk,
    input  logic       pd,
    input  logic       bias_ok,
    input  logic [1:0] gain,
    input  logic       cnt_clk,
    input  logic       conv,
    input  logic       cmp,
    output logic       ready,
    output logic       cds_reset,
    output logic       row_en,
    output logic       section_b,
    output logic       section_c,
    output logic [9:0] code,
    output logic       code_valid
);

  sequencer wake (
      .clk, .pd, .bias_ok, .gain, .ready, .cds_reset, .row_en, .section_b, .section_c
  );

  counter ramp_count (
      .cnt_clk, .pd, .cds_reset, .conv, .cmp, .code, .code_valid
  );

endmodule
