`timescale 1ns / 1ps

// Loop deck wrapper around adapt, with one input and one output vector for d_cosim.
// It acquires from reset and records the first codes at which both searches park. With a
// zero start offset it then marks one PRBS-7 period for the delay measurement, otherwise it
// presets both codes to the recorded codes plus the offset and waits for both to park again.
// With seed set, the acquisition starts from the given codes instead of mid-scale, searching.
// With hold_park set it skips the acquisition and holds the given codes, parked, through
// the wait and one marked period. It then lets the logic run for 96 bits, flagging a code
// that moves more than one LSB from the held one, and marks a second period. A run that
// has not parked after 255 bits of acquisition or of settling gives up and raises done, so
// it ends early.
// With move set, the park is followed by two strobe moves, late and then early, each
// selected by its own flag. A parked code follows a move by single steps without leaving
// its park, so after each move we let the logic run for a fixed time (twice as long after
// the early move, which is twice as far), wait for both codes to be parked, and mark one
// period against the moved strobe. A move that is not parked after 255 bits gives up.
module loop_bench (
    input  wire [25:0] din,
    output wire [22:0] dout
);

  localparam logic [2:0] ACQUIRE = 3'd0, WAIT = 3'd1, WINDOW = 3'd2, PRESET = 3'd3,
                         RESETTLE = 3'd4, DONE = 3'd5, WATCH = 3'd6, FOLLOW = 3'd7;
  localparam logic [7:0] WAIT_BITS = 8'd4, PERIOD_BITS = 8'd127, WATCH_BITS = 8'd96,
                         FOLLOW_LATE_BITS = 8'd48, FOLLOW_EARLY_BITS = 8'd96,
                         GIVE_UP_BITS = 8'd255;

  wire              strobe = din[0];
  wire              rst_n = din[1];
  wire signed [6:0] offset = {din[10], din[10:5]};
  wire              hold_park = din[11];
  wire        [5:0] hold_fo = din[17:12];
  wire        [5:0] hold_q = din[23:18];
  wire              seed = din[24];
  wire              move = din[25];

  logic [5:0] fo_code, q_code;
  logic       fo_parked, q_parked, fo_rail, q_rail;
  logic       preset, preset_park;
  logic [5:0] preset_fo, preset_q;
  logic [2:0] phase;
  logic [7:0] count;
  logic [5:0] settled_fo, settled_q;
  logic       settled, restarted, window, done, clipped, resumed, watched;
  logic       strobe_late, strobe_early, following;

  adapt logic_core (
      .strobe(strobe), .rst_n(rst_n), .data(din[2]), .dec_lp(din[3]), .dec_bp(din[4]),
      .preset(preset), .preset_park(preset_park), .preset_fo(preset_fo), .preset_q(preset_q),
      .fo_code(fo_code), .q_code(q_code), .fo_parked(fo_parked), .q_parked(q_parked),
      .fo_rail(fo_rail), .q_rail(q_rail));

  function automatic logic [6:0] shifted(input logic [5:0] code, input logic signed [6:0] step);
    logic signed [7:0] sum;
    sum = $signed({2'b00, code}) + 8'(step);
    if (sum < 0) shifted = {1'b1, 6'd0};
    else if (sum > 63) shifted = {1'b1, 6'd63};
    else shifted = {1'b0, sum[5:0]};
  endfunction

  function automatic logic moved(input logic [5:0] code, input logic [5:0] held);
    moved = (code > held) ? (code - held > 6'd1) : (held - code > 6'd1);
  endfunction

  logic [6:0] start_fo, start_q;
  assign start_fo = shifted(settled_fo, offset);
  assign start_q = shifted(settled_q, offset);

  // run sequence
  always_ff @(negedge strobe or negedge rst_n) begin
    if (!rst_n) begin
      phase <= ACQUIRE;
      count <= 8'd0;
      settled_fo <= 6'd0;
      settled_q <= 6'd0;
      settled <= 1'b0;
      restarted <= 1'b0;
      window <= 1'b0;
      done <= 1'b0;
      clipped <= 1'b0;
      resumed <= 1'b0;
      watched <= 1'b0;
      preset <= 1'b0;
      preset_park <= 1'b0;
      preset_fo <= 6'd0;
      preset_q <= 6'd0;
      strobe_late <= 1'b0;
      strobe_early <= 1'b0;
      following <= 1'b0;
    end else begin
      // a held pair is loaded again every period, so no decision moves it
      preset <= hold_park && !watched && (phase == ACQUIRE || phase == WAIT || phase == WINDOW)
                || seed && phase == ACQUIRE && count == 8'd0;
      preset_park <= hold_park;
      if (seed && !hold_park && phase == ACQUIRE && count == 8'd0) begin
        preset_fo <= hold_fo;
        preset_q <= hold_q;
      end
      case (phase)
        ACQUIRE:
          if (hold_park) begin
            preset_fo <= hold_fo;
            preset_q <= hold_q;
            settled <= 1'b1;
            settled_fo <= hold_fo;
            settled_q <= hold_q;
            count <= 8'd1;
            phase <= WAIT;
          end else if (fo_parked && q_parked) begin
            settled <= 1'b1;
            settled_fo <= fo_code;
            settled_q <= q_code;
            count <= 8'd1;
            phase <= WAIT;
          end else if (count == GIVE_UP_BITS) begin
            done <= 1'b1;
            phase <= DONE;
          end else begin
            count <= count + 8'd1;
          end
        WAIT:
          if (count == WAIT_BITS) begin
            count <= 8'd1;
            if (move && !strobe_late && !strobe_early) begin
              strobe_late <= 1'b1;
              following <= 1'b1;
              phase <= FOLLOW;
            end else if (offset == 0) begin
              window <= 1'b1;
              phase <= WINDOW;
            end else begin
              preset_fo <= start_fo[5:0];
              preset_q <= start_q[5:0];
              clipped <= start_fo[6] || start_q[6];
              preset <= 1'b1;
              phase <= PRESET;
            end
          end else begin
            count <= count + 8'd1;
          end
        WINDOW:
          if (count == PERIOD_BITS) begin
            window <= 1'b0;
            count <= 8'd1;
            if (hold_park && !watched) begin
              phase <= WATCH;
            end else if (move && strobe_late) begin
              strobe_late <= 1'b0;
              strobe_early <= 1'b1;
              following <= 1'b1;
              phase <= FOLLOW;
            end else begin
              done <= 1'b1;
              phase <= DONE;
            end
          end else begin
            count <= count + 8'd1;
          end
        // the held codes run free; a step beyond a pair counts as a move
        WATCH: begin
          if (moved(fo_code, settled_fo) || moved(q_code, settled_q)) resumed <= 1'b1;
          if (count == WATCH_BITS) begin
            watched <= 1'b1;
            window <= 1'b1;
            count <= 8'd1;
            phase <= WINDOW;
          end else begin
            count <= count + 8'd1;
          end
        end
        FOLLOW:
          if (fo_parked && q_parked
              && count >= (strobe_late ? FOLLOW_LATE_BITS : FOLLOW_EARLY_BITS)) begin
            following <= 1'b0;
            count <= 8'd1;
            phase <= WAIT;
          end else if (count == GIVE_UP_BITS) begin
            done <= 1'b1;
            phase <= DONE;
          end else begin
            count <= count + 8'd1;
          end
        PRESET: begin
          restarted <= 1'b1;
          count <= 8'd1;
          phase <= RESETTLE;
        end
        RESETTLE:
          if (fo_parked && q_parked || count == GIVE_UP_BITS) begin
            done <= 1'b1;
            phase <= DONE;
          end else begin
            count <= count + 8'd1;
          end
        default: ;
      endcase
    end
  end

  assign dout = {following, strobe_early, strobe_late, resumed, done, window, restarted, settled,
                 fo_rail || q_rail || clipped, q_parked, fo_parked, q_code, fo_code};

endmodule
