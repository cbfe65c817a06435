// Testbench of the test-mode counter around the real-number model
`timescale 1ns / 1ps

module tb_count;

  localparam real Period = 31.25;
  localparam int Clocks = 4096;
  localparam int Settle = 64;
  localparam int Width = 13;
  localparam int Inputs = 5;
  localparam real FullScale = 1.0;

  // The ideal count only checks the loop, whose gain and offset are the model's, so
  // it is held to 80 counts (2 % of full scale, 19.5 mV at the input).
  localparam int Tolerance = 80;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b1;
  logic test = 1'b0;
  real vin = 0.0;
  logic dout;
  logic count_out;
  logic count_valid;

  real forced [Inputs] = '{-0.5, -0.25, 0.0, 0.25, 0.5};

  int failures = 0;
  int checks = 0;

  ishwake_model model (
    .clk(clk),
    .pd(pd),
    .vin(vin),
    .dout(dout)
  );

  ishwake_test dut (
    .clk(clk),
    .rst_n(rst_n),
    .pd(pd),
    .test(test),
    .dout(dout),
    .count_out(count_out),
    .count_valid(count_valid)
  );

  always #(Period / 2) clk = ~clk;

  // reference count and serial capture
  longint edge_index = 0;
  longint window_start = -1;
  longint expect_valid = -1;
  longint valid_seen = -1;
  int reference = 0;
  int received_bits = 0;
  logic [Width-1:0] received = '0;
  logic valid_before = 1'b0;

  // The reset bench judges the outputs during reset, so we watch them only after it.
  always @(posedge clk) begin
    edge_index = edge_index + 1;

    if (window_start >= 0 && edge_index >= window_start && edge_index < window_start + Clocks)
      reference = reference + (dout === 1'b1);

    if (rst_n && count_valid === 1'b1) begin
      if (!valid_before) begin
        valid_seen = edge_index;
        if (expect_valid < 0) begin
          failures = failures + 1;
          $display("FAIL: valid flag at clock %0d with no count running", edge_index);
        end
      end
      received = {received[Width-2:0], count_out};
      received_bits = received_bits + 1;
    end else if (rst_n && count_valid !== 1'b0) begin
      failures = failures + 1;
      $display("FAIL: valid flag unknown at clock %0d", edge_index);
    end
    valid_before = (count_valid === 1'b1);
  end

  task automatic wait_clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  // Arms the reference for the window starting at edge first and the valid flag
  // for the clock after the window.
  task automatic arm(input longint first);
    window_start = first;
    expect_valid = first + Clocks;
    reference = 0;
    received_bits = 0;
    received = '0;
    valid_seen = -1;
  endtask

  // Waits out the window and the shift, then compares the count.
  task automatic collect(input real level, input string label);
    int ideal;
    int error;

    while (edge_index < expect_valid + Width + 2)
      @(negedge clk);

    checks = checks + 1;
    ideal = $rtoi(Clocks * (0.5 + level / FullScale) + 0.5);
    error = int'(received) - ideal;
    $display("%s: vin %0.4f V, count %0d, model %0d, ideal %0d", label, level, received,
             reference, ideal);

    if (valid_seen != expect_valid) begin
      failures = failures + 1;
      $display("FAIL: %s valid flag at clock %0d, expected at %0d", label, valid_seen, expect_valid);
    end
    if (received_bits != Width) begin
      failures = failures + 1;
      $display("FAIL: %s shifted %0d bits", label, received_bits);
    end
    if (int'(received) != reference) begin
      failures = failures + 1;
      $display("FAIL: %s count differs from the model's ones", label);
    end
    if (error > Tolerance || error < -Tolerance) begin
      failures = failures + 1;
      $display("FAIL: %s count off the ideal by %0d", label, error);
    end

    window_start = -1;
    expect_valid = -1;
  endtask

  // forced input, counted once the loop has settled
  task automatic settled_count(input real level);
    pd = 1'b1;
    test = 1'b0;
    vin = level;
    wait_clocks(8);
    pd = 1'b0;
    wait_clocks(100);
    test = 1'b1;
    arm(edge_index + 1);
    collect(level, "settled");
    test = 1'b0;
    wait_clocks(4);
  endtask

  initial begin
    wait_clocks(4);
    rst_n = 1'b1;
    wait_clocks(4);

    // forced inputs across full scale
    foreach (forced[i])
      settled_count(forced[i]);

    // TEST raised in power-down, PD released 100 us later
    pd = 1'b1;
    vin = 0.1;
    wait_clocks(8);
    test = 1'b1;
    wait_clocks(3200);
    pd = 1'b0;
    arm(edge_index + 1 + Settle);
    collect(vin, "power-down release");

    // no new count while TEST stays high
    wait_clocks(Clocks + 2 * Width);
    test = 1'b0;
    wait_clocks(4);

    // TEST falling mid-count, then a fresh count
    vin = -0.375;
    test = 1'b1;
    wait_clocks(2000);
    test = 1'b0;
    expect_valid = -1;
    window_start = -1;
    wait_clocks(10);
    test = 1'b1;
    arm(edge_index + 1);
    collect(vin, "after TEST abort");

    // PD rising mid-count, counting again 64 clocks after it falls
    vin = 0.3;
    test = 1'b0;
    wait_clocks(4);
    test = 1'b1;
    wait_clocks(1500);
    pd = 1'b1;
    expect_valid = -1;
    window_start = -1;
    wait_clocks(10);
    pd = 1'b0;
    arm(edge_index + 1 + Settle);
    collect(vin, "after PD abort");
    test = 1'b0;
    wait_clocks(Width + 4);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
