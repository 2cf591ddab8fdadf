// Level pre-distortion training: raises the smallest of the three optical eyes.
module kahlevel_train #(
  parameter logic [4:0] LEVEL_RESET = 5'd16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [7:0]  budget,            // code steps
  input  logic [15:0] timeout_cycles,    // wait for mon_valid at each reading
  input  logic        write_c10,         // manual codes, ignored while busy
  input  logic        write_c01,
  input  logic [4:0]  write_value,
  input  logic [15:0] mon_value,
  input  logic        mon_valid,
  output logic [4:0]  c10,
  output logic [4:0]  c01,
  output logic [1:0]  mon_sel,
  output logic        busy,
  output logic        done,
  output logic        timeout,
  output logic        budget_used,
  output logic        clamp,
  output logic [7:0]  steps
);

  // CODE SENSE
  // 1 when a higher code moves its middle level away from zero.
  localparam logic LEVEL_SENSE = 1'b1;

  // mon_valid can still be high from before a change of mon_sel or a code, so it is
  // ignored for this many cycles after one
  localparam logic [3:0] GUARD_CYCLES = 4'd8;

  typedef enum logic [2:0] {IDLE, GUARD, LISTEN, EYES, ORDER, DECIDE} state_t;

  state_t             state;
  logic [3:0]         guard_count;
  logic [15:0]        wait_count;
  logic [1:0]         valid_sync;
  logic [3:0][15:0]   power;
  logic               have_best;
  logic signed [16:0] best_minimum;
  logic [4:0]         best_c10;
  logic [4:0]         best_c01;
  logic               best_upper_smaller;
  logic               last_both;
  logic [4:0]         start_c10;
  logic [4:0]         start_c01;

  // EYES
  // The eyes, their minimum and their order are registered in two steps ahead of the
  // decision, which keeps each step inside one ck1g cycle at the slow corner.
  logic signed [16:0] eye_low;
  logic signed [16:0] eye_middle;
  logic signed [16:0] eye_upper;
  logic signed [16:0] minimum;
  logic               middle_largest;
  logic               low_below_upper;
  logic               upper_below_low;
  logic               low_within_middle;   // eye_low <= eye_middle
  logic               upper_within_middle;
  logic               middle_below_low;
  logic               better;
  logic               move_c10;
  logic               move_c01;
  logic               outward;
  logic               moving;
  logic [4:0]         base_c10;
  logic [4:0]         base_c01;
  logic [5:0]         next_c10;
  logic [5:0]         next_c01;
  logic               out_of_range;

  // The middle eye largest: both middle levels toward zero. Then the level beside the
  // smaller outer eye toward zero. A middle eye below both outer eyes takes the level
  // beside the larger outer eye outward. A step of both that lowers the smallest eye is
  // undone and the single step tried from the best codes instead.
  always_comb begin
    better = !have_best || minimum >= best_minimum;

    base_c10 = better ? c10 : best_c10;
    base_c01 = better ? c01 : best_c01;

    move_c10 = 1'b0;
    move_c01 = 1'b0;
    outward  = 1'b0;
    if (!better) begin
      move_c10 = last_both && best_upper_smaller;
      move_c01 = last_both && !best_upper_smaller;
    end else if (middle_largest) begin
      move_c10 = 1'b1;
      move_c01 = 1'b1;
    end else if (low_below_upper) begin
      move_c01 = low_within_middle;
      move_c10 = !low_within_middle;
      outward  = !low_within_middle;
    end else if (upper_below_low) begin
      move_c10 = upper_within_middle;
      move_c01 = !upper_within_middle;
      outward  = !upper_within_middle;
    end else if (middle_below_low) begin
      move_c10 = 1'b1;
      move_c01 = 1'b1;
      outward  = 1'b1;
    end

    // toward zero is down when LEVEL_SENSE is 1
    next_c10 = {1'b0, base_c10};
    next_c01 = {1'b0, base_c01};
    if (move_c10) next_c10 = (outward ^ !LEVEL_SENSE) ? next_c10 + 6'd1 : next_c10 - 6'd1;
    if (move_c01) next_c01 = (outward ^ !LEVEL_SENSE) ? next_c01 + 6'd1 : next_c01 - 6'd1;
  end

  assign out_of_range = next_c10[5] || next_c01[5];
  assign moving       = move_c10 || move_c01;

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state              <= IDLE;
      guard_count        <= '0;
      wait_count         <= '0;
      valid_sync         <= '0;
      power              <= '0;
      eye_low            <= '0;
      eye_middle         <= '0;
      eye_upper          <= '0;
      minimum            <= '0;
      middle_largest     <= 1'b0;
      low_below_upper    <= 1'b0;
      upper_below_low    <= 1'b0;
      low_within_middle  <= 1'b0;
      upper_within_middle <= 1'b0;
      middle_below_low   <= 1'b0;
      have_best          <= 1'b0;
      best_minimum       <= '0;
      best_c10           <= LEVEL_RESET;
      best_c01           <= LEVEL_RESET;
      best_upper_smaller <= 1'b0;
      last_both          <= 1'b0;
      start_c10          <= LEVEL_RESET;
      start_c01          <= LEVEL_RESET;
      c10                <= LEVEL_RESET;
      c01                <= LEVEL_RESET;
      mon_sel            <= '0;
      steps              <= '0;
      busy               <= 1'b0;
      done               <= 1'b0;
      timeout            <= 1'b0;
      budget_used        <= 1'b0;
      clamp              <= 1'b0;
    end else begin
      valid_sync <= {valid_sync[0], mon_valid};

      case (state)
        IDLE:
          if (start) begin
            start_c10   <= c10;
            start_c01   <= c01;
            have_best   <= 1'b0;
            last_both   <= 1'b0;
            steps       <= '0;
            mon_sel     <= 2'd0;
            guard_count <= GUARD_CYCLES;
            busy        <= 1'b1;
            done        <= 1'b0;
            timeout     <= 1'b0;
            budget_used <= 1'b0;
            clamp       <= 1'b0;
            state       <= GUARD;
          end else begin
            if (write_c10) c10 <= write_value;
            if (write_c01) c01 <= write_value;
          end

        GUARD:
          if (guard_count == '0) begin
            wait_count <= timeout_cycles;
            state      <= LISTEN;
          end else begin
            guard_count <= guard_count - 4'd1;
          end

        // READ ONE LEVEL
        LISTEN:
          if (valid_sync[1]) begin
            power[mon_sel] <= mon_value;
            if (mon_sel == 2'd3) begin
              state <= EYES;
            end else begin
              mon_sel     <= mon_sel + 2'd1;
              guard_count <= GUARD_CYCLES;
              state       <= GUARD;
            end
          end else if (wait_count == '0) begin
            c10     <= start_c10;
            c01     <= start_c01;
            mon_sel <= 2'd0;
            busy    <= 1'b0;
            timeout <= 1'b1;
            state   <= IDLE;
          end else begin
            wait_count <= wait_count - 16'd1;
          end

        EYES: begin
          eye_low    <= $signed({1'b0, power[1]}) - $signed({1'b0, power[0]});
          eye_middle <= $signed({1'b0, power[2]}) - $signed({1'b0, power[1]});
          eye_upper  <= $signed({1'b0, power[3]}) - $signed({1'b0, power[2]});
          state      <= ORDER;
        end

        ORDER: begin
          if (eye_middle < eye_low && eye_middle < eye_upper) minimum <= eye_middle;
          else if (eye_upper < eye_low)                       minimum <= eye_upper;
          else                                                minimum <= eye_low;
          middle_largest      <= eye_middle > eye_low && eye_middle > eye_upper;
          low_below_upper     <= eye_low < eye_upper;
          upper_below_low     <= eye_upper < eye_low;
          low_within_middle   <= eye_low <= eye_middle;
          upper_within_middle <= eye_upper <= eye_middle;
          middle_below_low    <= eye_middle < eye_low;
          state               <= DECIDE;
        end

        // STEP OR STOP
        // A step that leaves the smallest eye as it was is kept, so that one code can
        // move while the two outer eyes are equal.
        DECIDE: begin
          mon_sel <= 2'd0;
          if (better) begin
            have_best          <= 1'b1;
            best_minimum       <= minimum;
            best_c10           <= c10;
            best_c01           <= c01;
            best_upper_smaller <= upper_below_low;
          end
          if (!moving || steps == budget || out_of_range) begin
            c10         <= base_c10;
            c01         <= base_c01;
            budget_used <= moving && steps == budget;
            clamp       <= moving && steps != budget && out_of_range;
            busy        <= 1'b0;
            done        <= 1'b1;
            state       <= IDLE;
          end else begin
            c10         <= next_c10[4:0];
            c01         <= next_c01[4:0];
            last_both   <= move_c10 && move_c01 && !outward;
            steps       <= steps + 8'd1;
            guard_count <= GUARD_CYCLES;
            state       <= GUARD;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
