// Self-checking testbench of the wake-up sequencer against a cycle model.
`timescale 1ns / 1ps

module seq_tb;

  logic       clk = 1'b0;
  logic       clk_run = 1'b0;
  logic       pd = 1'b1;
  logic       bias_ok = 1'b0;
  logic [1:0] gain = 2'b01;
  wire        ready, cds_reset, row_en, section_b, section_c;

  integer errors = 0;
  integer checks = 0;
  integer seed = 7;
  integer delay;

  // model state
  integer     model_release;
  integer     model_run;
  logic       model_b1, model_b2;
  logic       model_known;
  logic [1:0] model_code;

  sequencer dut (
      .clk(clk),
      .pd(pd),
      .bias_ok(bias_ok),
      .gain(gain),
      .ready(ready),
      .cds_reset(cds_reset),
      .row_en(row_en),
      .section_b(section_b),
      .section_c(section_c)
  );

  // 20 MHz clock that can stop
  always #25 if (clk_run) clk = ~clk;

  // reference model
  function automatic logic model_ready();
    return model_release >= 2 && model_run >= 16;
  endfunction

  // {section_b, section_c} of a known code: B in at gains 4 and 8, C at gain 4 alone
  function automatic logic [1:0] table_sections(input logic [1:0] code);
    case (code)
      2'b00:   return 2'b11;
      2'b01:   return 2'b10;
      default: return 2'b00;
    endcase
  endfunction

  function automatic logic is_known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  // A section is x where the codes that the unknown bits allow disagree on it.
  function automatic logic [1:0] model_sections(input logic [1:0] code);
    logic [1:0] result;
    logic [1:0] candidate;
    logic [1:0] sections;
    logic       first;
    first = 1'b1;
    result = 2'bxx;
    for (int value = 0; value < 4; value++) begin
      candidate = 2'(value);
      if (is_known(code[0]) && candidate[0] !== code[0]) continue;
      if (is_known(code[1]) && candidate[1] !== code[1]) continue;
      sections = table_sections(candidate);
      for (int bit_index = 0; bit_index < 2; bit_index++)
        if (first) result[bit_index] = sections[bit_index];
        else if (result[bit_index] !== sections[bit_index]) result[bit_index] = 1'bx;
      first = 1'b0;
    end
    return result;
  endfunction

  always @(posedge pd) begin
    model_release = 0;
    model_run = 2;
    model_b1 = 1'b0;
    model_b2 = 1'b0;
    model_code = 2'b00;
    model_known = 1'b1;
  end

  // the two synchroniser edges count towards the 16
  always @(posedge clk) begin
    if (!pd) begin
      if (!model_ready()) model_code = gain;
      if (model_release < 2) begin
        model_release = model_release + 1;
        model_b1 = 1'b0;
        model_b2 = 1'b0;
        model_run = 2;
      end else begin
        model_run = model_b2 ? (model_run < 16 ? model_run + 1 : 16) : 2;
        model_b2 = model_b1;
        model_b1 = bias_ok;
      end
    end
  end

  // A section that the code decides must match. An unknown code excuses an unknown section, never
  // a wrong known one.
  function automatic logic section_ok(input logic actual, input logic expected, input logic code_unknown);
    if (!is_known(expected)) return 1'b1;
    if (actual === expected) return 1'b1;
    return code_unknown && !is_known(actual);
  endfunction

  task automatic check(input string where);
    logic       expect_ready;
    logic [1:0] expect_sections;
    logic       code_unknown;
    if (!model_known) return;
    expect_ready = pd ? 1'b0 : model_ready();
    expect_sections = model_sections(model_code);
    code_unknown = !is_known(model_code[0]) || !is_known(model_code[1]);
    checks = checks + 1;
    if (ready !== expect_ready || row_en !== expect_ready || cds_reset !== !expect_ready
        || !section_ok(section_b, expect_sections[1], code_unknown)
        || !section_ok(section_c, expect_sections[0], code_unknown)) begin
      errors = errors + 1;
      if (errors <= 20)
        $display("mismatch at %0d ns (%s): ready=%b row_en=%b cds_reset=%b section_b=%b section_c=%b, expected ready=%b section_b=%b section_c=%b rel=%0d run=%0d code=%b",
                 $time, where, ready, row_en, cds_reset, section_b, section_c, expect_ready,
                 expect_sections[1], expect_sections[0], model_release, model_run, model_code);
    end
  endtask

  // directed checks of the sections, which must be known
  task automatic check_sections(input string where, input logic [1:0] code);
    logic [1:0] expected;
    expected = table_sections(code);
    checks = checks + 1;
    if (section_b !== expected[1] || section_c !== expected[0]) begin
      errors = errors + 1;
      $display("at %0d ns (%s): section_b=%b section_c=%b, expected %b %b for code %b",
               $time, where, section_b, section_c, expected[1], expected[0], code);
    end
  endtask

  // mid-cycle and asynchronous checks
  always @(negedge clk) begin
    #1 check("mid-cycle");
  end
  always @(posedge pd) begin
    #1 check("pd rise");
  end

  task automatic cycles(input integer n);
    repeat (n) @(negedge clk);
  endtask

  // ready on the 16th edge from the first one after the release that samples bias_ok high
  task automatic wake_and_time(input integer bias_delay_ns);
    integer edges;
    integer first_high;
    pd = 1'b0;
    fork
      #(bias_delay_ns) bias_ok = 1'b1;
    join_none
    edges = 0;
    first_high = -1;
    while (ready !== 1'b1 && edges < 60) begin
      @(posedge clk);
      edges = edges + 1;
      if (first_high < 0 && edges > 2 && bias_ok === 1'b1) first_high = edges;
      #1;
    end
    checks = checks + 1;
    if (first_high < 0 || edges - first_high + 1 != 16) begin
      errors = errors + 1;
      $display("ready on edge %0d after pd fell, bias_ok first sampled high on edge %0d",
               edges, first_high);
    end
  endtask

  // The gain pins step 1 ns after every edge of the wait and of the frame. The code on the pins at
  // the edge that raised ready must be the one kept.
  task automatic wake_with_moving_gain(input logic [1:0] start, input integer frame_cycles);
    integer     edges;
    logic [1:0] at_edge;
    gain = start;
    pd = 1'b0;
    bias_ok = 1'b1;
    edges = 0;
    while (ready !== 1'b1 && edges < 60) begin
      at_edge = gain;
      @(posedge clk);
      edges = edges + 1;
      #1 gain = gain + 2'd1;
    end
    checks = checks + 1;
    if (edges != 18) begin
      errors = errors + 1;
      $display("ready on edge %0d after pd fell with the gain moving, expected 18", edges);
    end
    check_sections("code at the edge that ended the wait", at_edge);
    repeat (frame_cycles) begin
      @(posedge clk);
      #1 gain = gain + 2'd1;
    end
    check_sections("gain moving inside the frame", at_edge);
  endtask

  task automatic power_down(input integer stop_ns);
    pd = 1'b1;
    bias_ok = 1'b0;
    if (stop_ns > 0) begin
      @(negedge clk);
      clk_run = 1'b0;
      repeat (stop_ns / 100) begin
        #100 check("clock stopped");
      end
      clk_run = 1'b1;
    end
  endtask

  initial begin
    model_known = 1'b0;
    model_release = 0;
    model_run = 2;
    model_b1 = 1'b0;
    model_b2 = 1'b0;
    model_code = 2'bxx;

    // unknown state with pd low: the wait clears within three cycles of bias_ok low
    pd = 1'b0;
    clk_run = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    model_release = 2;
    model_b1 = 1'b0;
    model_b2 = 1'b0;
    model_run = 2;
    model_code = 2'bxx;
    model_known = 1'b1;
    check("after unknown start");
    cycles(4);
    check_sections("code loaded after unknown start", 2'b01);

    // clock stopped in power-down, then a clean wake-up
    power_down(2000);
    cycles(2);
    wake_and_time(130);
    cycles(10);

    // bias_ok already high at the release, and one late
    power_down(0);
    cycles(2);
    wake_and_time(0);
    cycles(10);
    power_down(0);
    cycles(2);
    wake_and_time(440);
    cycles(10);

    // pd asserted mid-count
    power_down(0);
    cycles(3);
    pd = 1'b0;
    cycles(3);
    bias_ok = 1'b1;
    cycles(9);
    pd = 1'b1;
    #7 bias_ok = 1'b0;
    cycles(3);
    bias_ok = 1'b1;
    #3 pd = 1'b0;
    cycles(30);

    // short pd pulse between edges
    #5 pd = 1'b1;
    #10 pd = 1'b0;
    cycles(30);

    // bias_ok dip of one cycle mid-count
    power_down(0);
    cycles(2);
    pd = 1'b0;
    bias_ok = 1'b1;
    cycles(10);
    bias_ok = 1'b0;
    cycles(1);
    bias_ok = 1'b1;
    cycles(30);

    // bias_ok glitch once ready
    bias_ok = 1'b0;
    cycles(1);
    bias_ok = 1'b1;
    cycles(30);

    // every gain code at a wake-up
    for (int code = 0; code < 4; code++) begin
      power_down(0);
      gain = 2'(code);
      cycles(2);
      wake_and_time(130);
      cycles(3);
      check_sections("gain code at wake-up", 2'(code));
    end

    // gain change inside a frame, taken at the next wake-up
    power_down(0);
    gain = 2'b01;
    cycles(2);
    wake_and_time(0);
    cycles(2);
    #7 gain = 2'b00;
    cycles(20);
    check_sections("gain 4 asked inside a frame", 2'b01);
    #7 gain = 2'b10;
    cycles(20);
    check_sections("gain 16 asked inside a frame", 2'b01);
    power_down(0);
    #1 check_sections("pd after the change", 2'b00);
    cycles(2);
    wake_and_time(130);
    cycles(3);
    check_sections("next wake-up", 2'b10);

    // gain change during the wait, twice so that different codes are kept
    power_down(0);
    cycles(2);
    wake_with_moving_gain(2'b00, 12);
    power_down(0);
    cycles(2);
    wake_with_moving_gain(2'b11, 12);

    // unknown gain pins at a wake-up, driven known before the wait ends
    power_down(0);
    gain = 2'bxx;
    cycles(2);
    fork
      #400 gain = 2'b10;
    join_none
    wake_and_time(130);
    cycles(3);
    check_sections("gain known before the end of the wait", 2'b10);

    // unknown gain pins through the end of the wait, then pd
    power_down(0);
    gain = 2'bxx;
    cycles(2);
    wake_and_time(130);
    cycles(3);
    #7 gain = 2'b01;
    cycles(10);
    power_down(0);
    #1 check_sections("pd after an unknown code", 2'b00);
    cycles(3);
    check_sections("power-down after an unknown code", 2'b00);
    cycles(2);
    wake_and_time(0);
    cycles(3);
    check_sections("wake-up after an unknown code", 2'b01);

    // one gain pin unknown through the end of the wait
    power_down(0);
    gain = 2'bx0;
    cycles(2);
    wake_and_time(0);
    cycles(10);

    // pd inside a frame returns the sections to gain 4
    power_down(0);
    gain = 2'b11;
    cycles(2);
    wake_and_time(0);
    cycles(5);
    check_sections("gain 16 in a frame", 2'b11);
    #12 pd = 1'b1;
    #1 check_sections("pd inside a frame", 2'b00);
    bias_ok = 1'b0;
    cycles(3);
    check_sections("power-down after a frame at gain 16", 2'b00);
    power_down(1000);
    cycles(2);

    // random inputs
    repeat (3000) begin
      @(negedge clk);
      delay = 3 + $unsigned($random(seed)) % 46;
      if (delay == 25) delay = 26;
      #(delay);
      case ($unsigned($random(seed)) % 64)
        0: pd = 1'b1;
        1, 2, 3: pd = 1'b0;
        4: bias_ok = 1'b0;
        5, 6: gain = 2'($unsigned($random(seed)));
        7: gain = ($unsigned($random(seed)) % 4 == 0) ? 2'bxx : 2'($unsigned($random(seed)));
        default: bias_ok = ($unsigned($random(seed)) % 32 != 0);
      endcase
    end

    power_down(500);
    $display("errors = %0d", errors);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
