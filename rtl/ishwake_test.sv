// The test-mode counter of Ishwake adds up the ones of DOUT over 4096 clocks while
// TEST is high, then shifts the 13-bit count out MSB first on count_out, with
// count_valid high for the 13 bits. Counting starts once TEST is high and 64 clocks
// have passed since PD fell, and PD high or TEST low clears the counter at once, so
// a count in progress is dropped with no valid flag. After the last bit the counter
// waits for TEST to fall, and the next count needs TEST to rise again.

module ishwake_test (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  input  logic test,
  input  logic dout,
  output logic count_out,
  output logic count_valid
);

  localparam int Clocks = 4096;
  localparam int Settle = 64;
  localparam int Width = 13;

  typedef enum logic [1:0] {
    IDLE,
    COUNT,
    SHIFT,
    DONE
  } state_t;

  state_t state;
  logic [5:0] settle;
  logic settled;
  logic [11:0] clocks;
  logic [Width-1:0] ones;
  logic [Width-1:0] shifter;
  logic [3:0] bits;

  // DOUT changes after the falling edge, so we sample it on the rising edge, half a
  // period from either change. PD and TEST come from the tester synchronous to CLK
  // and are not synchronised here.

  // The reset is asynchronous, so the outputs are low as soon as it is asserted,
  // with or without a clock.

  // settling after PD falls
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      settle <= '0;
      settled <= 1'b0;
    end else if (pd) begin
      settle <= '0;
      settled <= 1'b0;
    end else if (!settled) begin
      settle <= settle + 1'b1;
      settled <= (settle == Settle - 1);
    end
  end

  // count and shift
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      clocks <= '0;
      ones <= '0;
      shifter <= '0;
      bits <= '0;
      count_valid <= 1'b0;
    end else if (pd || !test) begin
      state <= IDLE;
      clocks <= '0;
      ones <= '0;
      shifter <= '0;
      bits <= '0;
      count_valid <= 1'b0;
    end else begin
      case (state)
        // The clock that starts a count is the first one counted.
        IDLE: begin
          if (settled) begin
            ones <= Width'(dout);
            clocks <= 12'd1;
            state <= COUNT;
          end
        end

        COUNT: begin
          clocks <= clocks + 1'b1;
          if (clocks == 12'(Clocks - 1)) begin
            shifter <= ones + Width'(dout);
            bits <= '0;
            count_valid <= 1'b1;
            state <= SHIFT;
          end else begin
            ones <= ones + Width'(dout);
          end
        end

        SHIFT: begin
          shifter <= shifter << 1;
          bits <= bits + 1'b1;
          if (bits == 4'(Width - 1)) begin
            count_valid <= 1'b0;
            state <= DONE;
          end
        end

        default: begin
          state <= DONE;
        end
      endcase
    end
  end

  assign count_out = shifter[Width-1];

endmodule
