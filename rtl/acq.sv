// Acquisition controller

module acq #(
  parameter logic [3:0] HALF_WIDTH = 4'd3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       rx,
  output logic [3:0] tap,
  output logic       locked
);

  typedef enum logic [2:0] {SEARCH, CONFIRM, RUN, RUN_ZERO, DOWN, DOWN_ZERO, LOCK} state_t;

  state_t     state;
  logic [3:0] first_one;
  logic [3:0] last_one;
  logic       at_end;

  // Lock point from the first and last detecting taps
  function automatic logic [3:0] centre(input logic [3:0] first, input logic [3:0] last, input logic end_of_line);
    logic [4:0] sum;
    if (end_of_line) begin
      sum = {1'b0, first} + {1'b0, HALF_WIDTH};
      return (sum > 5'd15) ? 4'd15 : sum[3:0];
    end
    sum = {1'b0, first} + {1'b0, last} + 5'd1;
    return sum[4:1];
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= SEARCH;
      tap       <= 4'd0;
      first_one <= 4'd0;
      last_one  <= 4'd0;
      at_end    <= 1'b0;
    end else begin
      case (state)

        // Step once a bit, wrapping after tap 15
        SEARCH: begin
          if (rx)
            state <= CONFIRM;
          else
            tap <= tap + 4'd1;
        end

        // Hold the tap one more bit before the first one counts
        CONFIRM: begin
          if (!rx) begin
            state <= SEARCH;
            tap   <= tap + 4'd1;
          end else if (tap == 4'd15) begin
            first_one <= tap;
            last_one  <= tap;
            at_end    <= 1'b1;
            state     <= DOWN;
            tap       <= tap - 4'd1;
          end else begin
            first_one <= tap;
            last_one  <= tap;
            state     <= RUN;
            tap       <= tap + 4'd1;
          end
        end

        // Climb to the first zero above the run. RUN_ZERO holds the tap one more bit
        // so that one missing pulse does not end the climb; a one in either state
        // climbs on.
        RUN, RUN_ZERO: begin
          if (rx) begin
            last_one <= tap;
            if (tap != 4'd15) begin
              state <= RUN;
              tap   <= tap + 4'd1;
            end else if (first_one != 4'd0) begin
              at_end <= 1'b1;
              state  <= DOWN;
              tap    <= first_one - 4'd1;
            end else begin
              state <= LOCK;
              tap   <= centre(4'd0, tap, 1'b1);
            end
          end else if (state == RUN) begin
            state <= RUN_ZERO;
          end else if (first_one != 4'd0) begin
            state <= DOWN;
            tap   <= first_one - 4'd1;
          end else begin
            state <= LOCK;
            tap   <= centre(4'd0, last_one, at_end);
          end
        end

        // Descend from just below the first one of the climb. That tap is normally
        // the zero below the run, but if the preamble began inside the run it reads
        // a one, and the descent steps on down to the run's true lower edge.
        // DOWN_ZERO holds the tap one more bit so that one missing pulse does not
        // end the descent; a one in either state descends on.
        DOWN, DOWN_ZERO: begin
          if (rx) begin
            if (tap != 4'd0) begin
              state <= DOWN;
              tap   <= tap - 4'd1;
            end else begin
              state <= LOCK;
              tap   <= centre(4'd0, last_one, at_end);
            end
          end else if (state == DOWN) begin
            state <= DOWN_ZERO;
          end else begin
            state <= LOCK;
            tap   <= centre(tap + 4'd1, last_one, at_end);
          end
        end

        // Hold the tap until reset
        default: state <= LOCK;
      endcase
    end
  end

  assign locked = (state == LOCK);

endmodule
