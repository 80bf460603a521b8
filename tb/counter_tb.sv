// Self-checking testbench of the converter's counter against a cycle model and the code formula.
`timescale 1ns / 1ps

module counter_tb;

  localparam integer PERIOD_PS = 2500;
  localparam integer FULL_WINDOW = 1024;
  localparam integer FULL_SCALE = 1023;

  // comparator during a window
  localparam integer RAMP = 0;
  localparam integer HELD_LOW = 1;
  localparam integer HELD_HIGH = 2;

  // reset pulse inside a window
  localparam integer NO_RESET = 0;
  localparam integer PD_PULSE = 1;
  localparam integer CDS_RESET_PULSE = 2;

  logic       cnt_clk = 1'b0;
  logic       clk_run = 1'b1;
  logic       pd = 1'b0;
  logic       cds_reset = 1'b0;
  logic       conv = 1'b0;
  logic       cmp = 1'b0;
  wire  [9:0] code;
  wire        code_valid;

  integer errors = 0;
  integer checks = 0;
  integer seed = 11;
  realtime cmp_steady_since = 0.0;

  // model state
  logic   model_known = 1'b0;
  integer model_release;
  logic   model_s1, model_s2, model_conv_last, model_valid;
  integer model_count, model_code;

  counter dut (
      .cnt_clk(cnt_clk),
      .pd(pd),
      .cds_reset(cds_reset),
      .conv(conv),
      .cmp(cmp),
      .code(code),
      .code_valid(code_valid)
  );

  // 400 MHz clock that can stop
  always #1.25 if (clk_run) cnt_clk = ~cnt_clk;

  // reference model
  task automatic model_clear();
    model_release = 0;
    model_s1 = 1'b0;
    model_s2 = 1'b0;
    model_conv_last = 1'b0;
    model_count = 0;
    model_code = 0;
    model_valid = 1'b0;
  endtask

  always @(posedge pd or posedge cds_reset) model_clear();

  // the synchroniser holds cmp's level once cmp is steady and the release is over
  always @(cmp) cmp_steady_since = $realtime;
  always @(negedge pd or negedge cds_reset) cmp_steady_since = $realtime + 2 * PERIOD_PS / 1000.0;

  // the count sees the synchroniser's output from before the edge
  always @(posedge cnt_clk) begin
    if (pd || cds_reset) begin
      model_release = 0;
    end else if (model_release < 2) begin
      model_release = model_release + 1;
    end else begin
      if (model_conv_last && !conv) begin
        model_code = model_count;
        model_valid = 1'b1;
      end
      if (!conv) model_count = 0;
      else if (!model_s2 && model_count < FULL_SCALE) model_count = model_count + 1;
      model_conv_last = conv;
      model_s2 = model_s1;
      model_s1 = cmp;
    end
  end

  task automatic check(input string where);
    if (!model_known) return;
    checks = checks + 1;
    if (code !== 10'(model_code) || code_valid !== model_valid || dut.count !== 10'(model_count)) begin
      errors = errors + 1;
      if (errors <= 20)
        $display("mismatch at %0t (%s): code %0d valid %b count %0d, expected code %0d valid %b count %0d",
                 $realtime, where, code, code_valid, dut.count, model_code, model_valid, model_count);
    end
  endtask

  always @(posedge cnt_clk) begin
    #0.5 check("after an edge");
  end
  always @(posedge pd or posedge cds_reset) begin
    #0.1 check("reset rise");
  end

  // The code from m, the index of the first edge after the comparator's edge, with the window's
  // edges at (k - 0.5) periods after conv rises: max(0, min(m + 1, 1023, edges)).
  function automatic integer formula_code(input integer edge_ps, input integer edges, input integer mode);
    integer first_edge;
    integer value;
    case (mode)
      HELD_LOW:  first_edge = FULL_SCALE + 1;
      HELD_HIGH: first_edge = -1;
      default:   first_edge = $rtoi($floor((edge_ps + PERIOD_PS / 2) / real'(PERIOD_PS))) + 1;
    endcase
    value = first_edge + 1;
    if (value > FULL_SCALE) value = FULL_SCALE;
    if (value > edges) value = edges;
    if (value < 0) value = 0;
    return value;
  endfunction

  // a time that keeps 50 ps from every rising edge, counted from a falling edge
  function automatic integer clear_of_edges(input integer time_ps);
    integer phase;
    phase = ((time_ps - PERIOD_PS / 2) % PERIOD_PS + PERIOD_PS) % PERIOD_PS;
    if (phase < 50) return time_ps + 50;
    if (phase > PERIOD_PS - 50) return time_ps - 50;
    return time_ps;
  endfunction

  task automatic expect_code(input string name, input integer expected);
    checks = checks + 1;
    if (code !== 10'(expected) || code_valid !== 1'b1) begin
      errors = errors + 1;
      if (errors <= 20)
        $display("%s at %0t: code %0d valid %b, expected %0d", name, $realtime, code, code_valid, expected);
    end
  endtask

  // One window of conv high for the given number of falling edges, after gap falling edges of conv
  // low. It starts at a falling edge one period after the last window ended, and 0.3 ns later cmp
  // falls, or rises if held high, before the first edge of the gap. Times are counted from conv's
  // rise. The formula holds when cmp already had its starting level at the two edges before the
  // window, and the code must also hold through the window.
  task automatic window(input string name, input integer edges, input integer mode, input integer edge_ps,
                        input integer gap, input integer reset_kind = NO_RESET,
                        input integer reset_ps = 0, input integer reset_end_ps = 0);
    integer expected;
    integer held_code;
    logic   held_valid;
    logic   judged;
    expected = formula_code(edge_ps, edges, mode);
    judged = reset_kind == NO_RESET
             && (gap >= 2 || (cmp === (mode == HELD_HIGH) && $realtime - cmp_steady_since > 2 * PERIOD_PS / 1000.0));
    held_code = code;
    held_valid = code_valid;

    // edges of the stimulus that would race the counter's edges
    if (mode == RAMP && (gap * PERIOD_PS + edge_ps <= 300 || clear_of_edges(edge_ps) != edge_ps))
      $fatal(1, "%s: comparator edge at %0d ps", name, edge_ps);
    if (reset_kind != NO_RESET && (gap * PERIOD_PS + reset_ps < 0 || reset_end_ps <= reset_ps
        || clear_of_edges(reset_ps) != reset_ps || clear_of_edges(reset_end_ps) != reset_end_ps))
      $fatal(1, "%s: reset from %0d to %0d ps", name, reset_ps, reset_end_ps);

    fork
      #0.3 cmp = mode == HELD_HIGH;
      if (mode == RAMP) #((gap * PERIOD_PS + edge_ps) / 1000.0) cmp = 1'b1;
      if (reset_kind != NO_RESET) begin
        #((gap * PERIOD_PS + reset_ps) / 1000.0);
        if (reset_kind == PD_PULSE) pd = 1'b1;
        else cds_reset = 1'b1;
        #((reset_end_ps - reset_ps) / 1000.0);
        pd = 1'b0;
        cds_reset = 1'b0;
      end
      begin
        repeat (gap) @(negedge cnt_clk);
        conv = 1'b1;
        repeat (edges) begin
          @(negedge cnt_clk);
          if (judged) begin
            checks = checks + 1;
            if (code !== 10'(held_code) || code_valid !== held_valid) begin
              errors = errors + 1;
              if (errors <= 20)
                $display("%s at %0t: code %0d valid %b did not hold %0d valid %b", name, $realtime,
                         code, code_valid, held_code, held_valid);
            end
          end
        end
        conv = 1'b0;
        @(posedge cnt_clk);
        #0.5 if (judged) expect_code(name, expected);
      end
    join
    @(negedge cnt_clk);
  endtask

  task automatic cycles(input integer n);
    repeat (n) @(negedge cnt_clk);
  endtask

  // pd or cds_reset between windows, the clock stopped or running
  task automatic reset_between(input integer kind, input integer stop_ns);
    #0.7;
    if (kind == PD_PULSE) pd = 1'b1;
    else cds_reset = 1'b1;
    if (stop_ns > 0) begin
      @(negedge cnt_clk);
      clk_run = 1'b0;
      repeat (stop_ns / 10) begin
        #10 check("clock stopped");
      end
      clk_run = 1'b1;
    end
    cycles(3);
    #0.7;
    pd = 1'b0;
    cds_reset = 1'b0;
    cycles(4);
  endtask

  initial begin
    integer code_target;
    integer early_ps;
    integer late_ps;
    integer edges;
    integer edge_ps;
    integer gap;
    integer mode;
    integer reset_kind;
    integer reset_ps;

    $timeformat(-9, 2, " ns", 0);

    // pd clears the unknown power-up state
    #3.1 pd = 1'b1;
    model_clear();
    model_known = 1'b1;
    cycles(4);
    #0.7 pd = 1'b0;
    cycles(6);

    // comparator edges near every carry: the earliest and the latest edge time for each code
    for (int bit_index = 1; bit_index <= 10; bit_index++) begin
      for (int step = -1; step <= 1; step++) begin
        code_target = (1 << bit_index) - 1 + step;
        early_ps = (code_target - 2) * PERIOD_PS - PERIOD_PS / 2 + 400;
        late_ps = (code_target - 1) * PERIOD_PS - PERIOD_PS / 2 - 400;
        if (code_target <= FULL_SCALE && (formula_code(early_ps, FULL_WINDOW, RAMP) != code_target
                                          || formula_code(late_ps, FULL_WINDOW, RAMP) != code_target))
          $fatal(1, "comparator edges of code %0d misplaced", code_target);
        window("carry, early edge", FULL_WINDOW, RAMP, early_ps, 6);
        window("carry, late edge", FULL_WINDOW, RAMP, late_ps, 6);
      end
    end

    // the last edges of the window, and a comparator edge after it
    window("edge on the last edge", FULL_WINDOW, RAMP, (FULL_WINDOW - 1) * PERIOD_PS - 300, 6);
    window("edge after the window", FULL_WINDOW, RAMP, (FULL_WINDOW + 3) * PERIOD_PS + 300, 6);

    // no comparator edge, and conv pulses with cmp held low or high
    window("no edge", FULL_WINDOW, HELD_LOW, 0, 6);
    window("longer window, no edge", FULL_WINDOW + 40, HELD_LOW, 0, 6);
    window("cmp held high", FULL_WINDOW, HELD_HIGH, 0, 6);
    window("short pulse, cmp low", 5, HELD_LOW, 0, 6);
    window("short pulse, cmp high", 5, HELD_HIGH, 0, 3);
    window("one edge, cmp low", 1, HELD_LOW, 0, 6);
    window("one edge, cmp high", 1, HELD_HIGH, 0, 3);

    // comparator edges within a period or two of conv's rise
    for (int offset = -4800; offset <= 4800; offset += 300)
      window("edge near conv's rise", 16, RAMP, offset, 6);

    // windows shorter than the count
    window("edge after a short window", 8, RAMP, 12 * PERIOD_PS + 300, 6);
    window("edge on a short window's last edge", 8, RAMP, 7 * PERIOD_PS + 300, 6);

    // back to back windows: one, two and three edges of conv low between them
    window("back to back, first", 300, RAMP, 120 * PERIOD_PS + 700, 6);
    window("back to back, no edge", 300, HELD_LOW, 0, 0);
    window("back to back, after no edge", 300, RAMP, 40 * PERIOD_PS + 700, 0);
    window("back to back, one edge between", 300, RAMP, 77 * PERIOD_PS + 900, 1);
    window("back to back, two edges between", 300, RAMP, 201 * PERIOD_PS + 900, 2);
    window("back to back, same code", 300, RAMP, 201 * PERIOD_PS + 900, 2);

    // pd and cds_reset inside a window, as pulses and held past its end
    window("pd pulse", FULL_WINDOW, RAMP, 600 * PERIOD_PS + 300, 6, PD_PULSE, 300 * PERIOD_PS + 900,
           300 * PERIOD_PS + 4900);
    window("after pd", FULL_WINDOW, RAMP, 500 * PERIOD_PS + 300, 6);
    window("cds_reset pulse", FULL_WINDOW, RAMP, 600 * PERIOD_PS + 300, 6, CDS_RESET_PULSE,
           300 * PERIOD_PS + 900, 316 * PERIOD_PS + 900);
    window("after cds_reset", FULL_WINDOW, RAMP, 500 * PERIOD_PS + 300, 6);
    window("pd through the end", 200, RAMP, 150 * PERIOD_PS + 300, 6, PD_PULSE, 100 * PERIOD_PS + 900,
           220 * PERIOD_PS + 900);
    window("after pd through the end", 200, RAMP, 150 * PERIOD_PS + 300, 6);
    window("cds_reset through the end", 200, HELD_LOW, 0, 6, CDS_RESET_PULSE, 100 * PERIOD_PS + 900,
           220 * PERIOD_PS + 900);
    window("pd before the code edge", 200, RAMP, 150 * PERIOD_PS + 300, 6, PD_PULSE, 200 * PERIOD_PS + 300,
           203 * PERIOD_PS + 300);
    window("cds_reset after the code edge", 200, RAMP, 150 * PERIOD_PS + 300, 6, CDS_RESET_PULSE,
           200 * PERIOD_PS + 1550, 203 * PERIOD_PS + 300);
    window("cds_reset before the window", 200, RAMP, 150 * PERIOD_PS + 300, 6, CDS_RESET_PULSE,
           -3 * PERIOD_PS - 300, -PERIOD_PS - 300);
    window("after cds_reset before the window", 200, RAMP, 150 * PERIOD_PS + 300, 6);

    // pd with the clock stopped, and cds_reset between windows
    reset_between(PD_PULSE, 200);
    window("after a stopped clock", FULL_WINDOW, RAMP, 700 * PERIOD_PS + 300, 6);
    reset_between(CDS_RESET_PULSE, 0);
    window("after cds_reset between windows", FULL_WINDOW, RAMP, 300 * PERIOD_PS + 300, 6);

    // random windows, a quarter of them full length, and now and then a reset inside one
    repeat (400) begin
      edges = ($unsigned($random(seed)) % 4 == 0) ? FULL_WINDOW - 8 + $unsigned($random(seed)) % 16
                                                 : 1 + $unsigned($random(seed)) % 80;
      case ($unsigned($random(seed)) % 16)
        0:       mode = HELD_LOW;
        1:       mode = HELD_HIGH;
        default: mode = RAMP;
      endcase
      gap = $unsigned($random(seed)) % 8;
      edge_ps = clear_of_edges($unsigned($random(seed)) % ((edges + 6) * PERIOD_PS) - 3 * PERIOD_PS);
      if (edge_ps + gap * PERIOD_PS <= 400) edge_ps = 400 - gap * PERIOD_PS + 10;
      edge_ps = clear_of_edges(edge_ps);
      reset_kind = NO_RESET;
      case ($unsigned($random(seed)) % 32)
        0: reset_kind = PD_PULSE;
        1: reset_kind = CDS_RESET_PULSE;
        default: ;
      endcase
      reset_ps = clear_of_edges($unsigned($random(seed)) % ((edges + 2) * PERIOD_PS));
      window("random", edges, mode, edge_ps, gap, reset_kind, reset_ps,
             clear_of_edges(reset_ps + 500 + $unsigned($random(seed)) % (8 * PERIOD_PS)));
    end

    cycles(10);
    $display("errors = %0d", errors);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
