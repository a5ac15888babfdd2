// Production trim search that counts the clock against a reference and picks the nearest code.
module tempo_search #(
  parameter int REF_PER_PERIOD = 40,   // ref_clk cycles in one target period, 10 MHz / 250 kHz
  parameter int SHORT_PERIODS = 16,
  parameter int LONG_PERIODS = 64,
  parameter int SETTLE_PERIODS = 2,
  parameter int TIMEOUT = 4096         // ref_clk cycles without a clk_in edge
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       clk_in,
  output logic [5:0] code,
  output logic       ten,
  output logic       done,
  output logic       fault
);

  localparam int SHORT_TARGET = SHORT_PERIODS * REF_PER_PERIOD;
  localparam int LONG_TARGET = LONG_PERIODS * REF_PER_PERIOD;
  localparam int COUNT_BITS = 13;      // a long window at code 0 and the slow corner is about 4200
  localparam int EDGE_BITS = 7;
  localparam int IDLE_BITS = $clog2(TIMEOUT);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    COUNT,
    DECIDE,
    FINISHED,
    FAILED
  } state_t;

  typedef enum logic [1:0] {
    APPROXIMATE,   // one bit a step, short windows
    LOWER,         // the code found, long window
    UPPER          // its upper neighbour, long window
  } phase_t;

  // RESET
  // Asserted at once, released on ref_clk.
  logic [1:0] reset_pipe;
  logic reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // SYNCHRONISERS AND EDGE DETECTORS
  logic [2:0] clock_pipe, start_pipe;
  logic clock_edge, start_edge;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      clock_pipe <= '0;
      start_pipe <= '0;
    end
    else begin
      clock_pipe <= {clock_pipe[1:0], clk_in};
      start_pipe <= {start_pipe[1:0], start};
    end

  assign clock_edge = clock_pipe[1] & ~clock_pipe[2];
  assign start_edge = start_pipe[1] & ~start_pipe[2];

  // SEARCH
  state_t state;
  phase_t phase;
  logic [2:0] bit_index;
  logic [5:0] trial;
  logic [EDGE_BITS-1:0] edges;
  logic [COUNT_BITS-1:0] cycles, lower_cycles;
  logic [IDLE_BITS-1:0] quiet;

  logic [EDGE_BITS-1:0] window;
  logic too_slow, upper_nearer;
  logic [COUNT_BITS:0] lower_error, upper_error;

  assign window = (phase == APPROXIMATE) ? EDGE_BITS'(SHORT_PERIODS) : EDGE_BITS'(LONG_PERIODS);
  assign too_slow = cycles > COUNT_BITS'(SHORT_TARGET);

  // The nearer of the two codes in period, which for neighbours 0.3 to 2.2% apart picks the
  // same code as the nearer in log frequency. A tie keeps the lower code.
  assign lower_error = (lower_cycles > COUNT_BITS'(LONG_TARGET))
                     ? lower_cycles - COUNT_BITS'(LONG_TARGET) : COUNT_BITS'(LONG_TARGET) - lower_cycles;
  assign upper_error = (cycles > COUNT_BITS'(LONG_TARGET))
                     ? cycles - COUNT_BITS'(LONG_TARGET) : COUNT_BITS'(LONG_TARGET) - cycles;
  assign upper_nearer = upper_error < lower_error;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      phase <= APPROXIMATE;
      bit_index <= 3'd5;
      trial <= 6'd0;
      edges <= '0;
      cycles <= '0;
      lower_cycles <= '0;
      quiet <= '0;
    end
    else begin
      // Time-out while a window waits for edges.
      if (state == SETTLE || state == COUNT)
        quiet <= clock_edge ? '0 : quiet + 1'b1;
      else
        quiet <= '0;

      case (state)
        IDLE, FINISHED, FAILED:
          if (start_edge) begin
            state <= SETTLE;
            phase <= APPROXIMATE;
            bit_index <= 3'd5;
            trial <= 6'b100000;
            edges <= '0;
          end

        SETTLE:
          if (&quiet) state <= FAILED;
          else if (clock_edge) begin
            if (edges == EDGE_BITS'(SETTLE_PERIODS - 1)) begin
              state <= COUNT;
              edges <= '0;
              cycles <= '0;
            end
            else edges <= edges + 1'b1;
          end

        COUNT: begin
          // Saturates, so that a clock just faster than the time-out still reads slow.
          if (!(&cycles)) cycles <= cycles + 1'b1;
          if (&quiet) state <= FAILED;
          else if (clock_edge) begin
            edges <= edges + 1'b1;
            if (edges == window - 1'b1) state <= DECIDE;
          end
        end

        DECIDE: begin
          edges <= '0;
          state <= SETTLE;
          case (phase)
            APPROXIMATE: begin
              // A slow clock keeps the bit under test, because the frequency rises with the code.
              if (!too_slow) trial[bit_index] <= 1'b0;
              if (bit_index != 3'd0) begin
                trial[bit_index - 1'b1] <= 1'b1;
                bit_index <= bit_index - 1'b1;
              end
              else phase <= LOWER;
            end
            LOWER: begin
              // Code 0 faster than the target, or code 63 slower, leaves the target beyond the
              // range. Both ends are judged on the long window, and code 63 has no upper
              // neighbour, so it ends the search.
              if (trial == 6'd0 && cycles <= COUNT_BITS'(LONG_TARGET)) state <= FAILED;
              else if (trial == 6'd63) begin
                if (cycles > COUNT_BITS'(LONG_TARGET)) state <= FAILED;
                else state <= FINISHED;
              end
              else begin
                lower_cycles <= cycles;
                trial <= trial + 1'b1;
                phase <= UPPER;
              end
            end
            default: begin
              // Code 63 can be the upper neighbour when the short window has read it as fast.
              if (trial == 6'd63 && cycles > COUNT_BITS'(LONG_TARGET)) state <= FAILED;
              else begin
                if (!upper_nearer) trial <= trial - 1'b1;
                state <= FINISHED;
              end
            end
          endcase
        end

        default: state <= IDLE;
      endcase
    end

  // OUTPUTS
  // Registered, so that ten never glitches while the state changes.
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      ten <= 1'b0;
      done <= 1'b0;
      fault <= 1'b0;
    end
    else begin
      ten <= (state != IDLE) && (state != FAILED);
      done <= (state == FINISHED) || (state == FAILED);
      fault <= (state == FAILED);
    end

  assign code = trial;

endmodule
