// Self-checking testbench of the wake-up sequencer against a cycle model.
`timescale 1ns / 1ps

module seq_tb;

  logic clk = 1'b0;
  logic clk_run = 1'b0;
  logic pd = 1'b1;
  logic bias_ok = 1'b0;
  wire  ready, cds_reset, row_en;

  integer errors = 0;
  integer checks = 0;
  integer seed = 7;
  integer delay;

  // model state
  integer model_release;
  integer model_run;
  logic   model_b1, model_b2;
  logic   model_known;

  sequencer dut (
      .clk(clk),
      .pd(pd),
      .bias_ok(bias_ok),
      .ready(ready),
      .cds_reset(cds_reset),
      .row_en(row_en)
  );

  // 20 MHz clock that can stop
  always #25 if (clk_run) clk = ~clk;

  // reference model
  function automatic logic model_ready();
    return model_release >= 2 && model_run >= 16;
  endfunction

  always @(posedge pd) begin
    model_release = 0;
    model_run = 2;
    model_b1 = 1'b0;
    model_b2 = 1'b0;
    model_known = 1'b1;
  end

  // the two synchroniser edges count towards the 16
  always @(posedge clk) begin
    if (!pd) begin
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

  task automatic check(input string where);
    logic expect_ready;
    if (!model_known) return;
    expect_ready = pd ? 1'b0 : model_ready();
    checks = checks + 1;
    if (ready !== expect_ready || row_en !== expect_ready || cds_reset !== !expect_ready) begin
      errors = errors + 1;
      if (errors <= 20)
        $display("mismatch at %0d ns (%s): ready=%b row_en=%b cds_reset=%b, expected ready=%b rel=%0d run=%0d",
                 $time, where, ready, row_en, cds_reset, expect_ready, model_release, model_run);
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

    // unknown state with pd low: the wait clears within three cycles of bias_ok low
    pd = 1'b0;
    clk_run = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    model_release = 2;
    model_b1 = 1'b0;
    model_b2 = 1'b0;
    model_run = 2;
    model_known = 1'b1;
    check("after unknown start");
    cycles(4);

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
        default: bias_ok = ($unsigned($random(seed)) % 32 != 0);
      endcase
    end

    power_down(500);
    $display("errors = %0d", errors);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
