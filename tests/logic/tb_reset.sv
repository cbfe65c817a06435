// Reset test of the test-mode counter: no output may be unknown once reset is asserted
`timescale 1ns / 1ps

module tb_reset;

  localparam real Period = 31.25;
  localparam int Seed = 20240;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pd = 1'b1;
  logic test = 1'b0;
  logic dout = 1'b0;
  logic count_out;
  logic count_valid;
  logic running = 1'b0;

  int unknown_outputs = 0;
  int samples = 0;
  int seed = Seed;

  ishwake_test dut (
    .clk(clk),
    .rst_n(rst_n),
    .pd(pd),
    .test(test),
    .dout(dout),
    .count_out(count_out),
    .count_valid(count_valid)
  );

  always #(Period / 2) if (running) clk = ~clk;

  task automatic sample(input string label);
    samples = samples + 1;
    if ($isunknown(count_out)) begin
      unknown_outputs = unknown_outputs + 1;
      $display("FAIL: count_out unknown %s at %0t", label, $time);
    end
    if ($isunknown(count_valid)) begin
      unknown_outputs = unknown_outputs + 1;
      $display("FAIL: count_valid unknown %s at %0t", label, $time);
    end
  endtask

  initial begin
    // reset with the clock stopped
    #5 rst_n = 1'b0;
    #5 sample("with the clock stopped");

    // reset held over running clocks, with TEST high
    test = 1'b1;
    running = 1'b1;
    repeat (8) begin
      @(negedge clk);
      sample("in reset");
    end
    rst_n = 1'b1;

    // Random PD, TEST and DOUT after reset, with PD and TEST changing seldom so that
    // some counts run to the end and shift out.
    repeat (40000) begin
      @(negedge clk);
      sample("after reset");
      dout = $random(seed);
      if ($unsigned($random(seed)) % 6000 == 0)
        pd = ~pd;
      if ($unsigned($random(seed)) % 3000 == 0)
        test = ~test;
    end

    // one full count and shift
    pd = 1'b0;
    test = 1'b1;
    repeat (4300) begin
      @(negedge clk);
      sample("in a full count");
      dout = $random(seed);
    end

    $display("%0d output samples checked", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
