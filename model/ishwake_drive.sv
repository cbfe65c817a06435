// Testbench top that runs the model on a sine or DC input and saves its stream

module ishwake_drive;

  timeunit 1ps;
  timeprecision 1ps;

  localparam real Pi = 3.14159265358979323846;

  real t_clk_s = 31.25e-9;
  real full_scale_v = 0.5;
  real sine_dbfs = -200.0;
  real sine_hz = 0.0;
  real sine_phase_rad = 0.0;
  real dc_v = 0.0;
  int clocks = 4096;
  int settle_clocks = 0;
  string stream_path = "stream.txt";

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic dout;
  real vin = 0.0;
  real amplitude_v;
  real cycles;
  int file;

  ishwake_model dut (
      .clk(clk),
      .pd(pd),
      .vin(vin),
      .dout(dout)
  );

  `include "plusarg.svh"

  // Clock n's input is set at its falling edge, the middle of the period that
  // the model integrates at the next rising edge.
  task automatic set_input(input int n);
    cycles = sine_hz * t_clk_s * (n + 0.5);
    cycles = cycles - $floor(cycles);
    vin = dc_v + amplitude_v * $sin(2.0 * Pi * cycles + sine_phase_rad);
  endtask

  initial begin
    t_clk_s = plusarg("t_clk_s", t_clk_s);
    full_scale_v = plusarg("full_scale_v", full_scale_v);
    sine_dbfs = plusarg("sine_dbfs", sine_dbfs);
    sine_hz = plusarg("sine_hz", sine_hz);
    sine_phase_rad = plusarg("sine_phase_rad", sine_phase_rad);
    dc_v = plusarg("dc_v", dc_v);
    clocks = int'(plusarg("clocks", clocks));
    settle_clocks = int'(plusarg("settle_clocks", settle_clocks));
    void'($value$plusargs("stream=%s", stream_path));
    if (clocks < 1 || settle_clocks < 0) $fatal(1, "ishwake_drive: no clocks to run");
    amplitude_v = full_scale_v * 10.0 ** (sine_dbfs / 20.0);

    file = $fopen(stream_path, "w");
    if (file == 0) $fatal(1, "ishwake_drive: cannot write %s", stream_path);

    // two clocks of power-down, released after a falling edge
    repeat (2) @(negedge clk);
    pd = 1'b0;

    // The bit decided at rising edge n is on dout from the falling edge after
    // it, so it is read at rising edge n + 1.
    for (int n = 0; n < settle_clocks + clocks; n++) begin
      @(negedge clk);
      set_input(n);
      @(posedge clk);
      if (n >= settle_clocks) $fwrite(file, "%0d", dout);
    end
    $fwrite(file, "\n");
    $fclose(file);

    $display("clocks = %0d", clocks);
    $display("int1_peak_v = %.6g", dut.int1_peak_v);
    $display("int2_peak_v = %.6g", dut.int2_peak_v);
    $display("int1_range_v = %.6g", dut.ota1_range_v);
    $display("int2_range_v = %.6g", dut.ota2_range_v);
    $display("full_scale_vpp = %.6g", 2.0 * (dut.i1_one_a + dut.i1_zero_a) * dut.rin_ohm);
    $finish;
  end

  always #(t_clk_s * 0.5e12) clk = ~clk;

endmodule
