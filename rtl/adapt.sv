`timescale 1ns / 1ps

// fo and Q adaptation from the two comparator decisions, clocked on the falling strobe edge.
// Every data transition yields one fo and one Q decision, tagged with its class (new bit,
// and whether the previous bit followed a transition), and each code runs its own dead-band
// search. fo takes its near edge once q has stopped walking, and ends its search in CHECK,
// where it holds while q searches and then both codes track by single steps until each sees
// its decisions both ways, so parked codes sit inside both spans. One q LSB moves fo's target
// by about half an fo LSB, so every two q LSB that q moves carry fo's code (or its near edge
// while it searches, or its park) one LSB along. A preset with preset_park restores saved
// codes as parked.
module adapt #(
    parameter int CONFIRM = 1,
    parameter int RESUME = 2
) (
    input  logic       strobe,
    input  logic       rst_n,
    input  logic       data,
    input  logic       dec_lp,
    input  logic       dec_bp,
    input  logic       preset,
    input  logic       preset_park,
    input  logic [5:0] preset_fo,
    input  logic [5:0] preset_q,
    output logic [5:0] fo_code,
    output logic [5:0] q_code,
    output logic       fo_parked,
    output logic       q_parked,
    output logic       fo_rail,
    output logic       q_rail
);

  localparam logic [1:0] LOW = 2'd0, HIGH = 2'd1, PARK = 2'd2, CHECK = 2'd3;
  localparam logic [5:0] MID_SCALE = 6'd32;

  logic       data_last, transition_last;
  logic [1:0] primed;
  logic       transition, valid;
  logic [1:0] cls;
  logic       fo_up, q_up;
  logic [1:0] fo_state, fo_state_next, q_state, q_state_next;
  logic       fo_step, q_step;
  logic [6:0] q_ref, q_position, q_position_next, fo_position, fo_position_next;
  logic signed [7:0] q_moved;
  logic [3:0] seen, seen_next;
  logic       q_settled, fo_searching;
  logic       fo_disarm, fo_hold, fo_follow_up, fo_follow_down, fo_followed;
  logic       fo_track, fo_promote, q_track, q_walking_next;

  // decision and class
  assign transition = data ^ data_last;
  assign valid = transition && primed == 2'd2 && !preset;
  assign cls = {data, transition_last};
  assign fo_up = dec_lp != data;
  assign q_up = dec_bp == data;

  // interlocks
  assign q_track = fo_state == CHECK && q_state == PARK;
  assign q_settled = q_state_next == PARK && (q_position_next == q_position || q_step);
  assign q_moved = $signed({1'b0, q_position_next}) - $signed({1'b0, q_ref});
  assign fo_searching = fo_state == LOW || fo_state == HIGH;
  assign fo_disarm = fo_state == LOW && q_walking_next;
  assign fo_hold = !fo_searching && !q_settled;
  assign fo_follow_up = (fo_searching || q_settled) && q_moved >= 8'sd4;
  assign fo_follow_down = (fo_searching || q_settled) && q_moved <= -8'sd4;
  assign fo_track = fo_state == CHECK;

  // q never follows fo, and fo's walk is not needed outside
  /* verilator lint_off PINCONNECTEMPTY */
  adapt_search #(.CONFIRM(CONFIRM), .RESUME(RESUME)) q_search (
      .strobe(strobe), .rst_n(rst_n), .valid(valid), .cls(cls), .up(q_up),
      .load(preset), .load_park(preset_park), .load_code(preset_q), .may_park(1'b1), .track(q_track), .disarm(1'b0),
      .hold(1'b0), .follow_up(1'b0), .follow_down(1'b0), .promote(1'b0),
      .clear_run(fo_position_next != fo_position),
      .code(q_code), .state(q_state), .state_next(q_state_next),
      .step(q_step), .followed(), .walking_next(q_walking_next), .rail(q_rail), .position(q_position), .position_next(q_position_next));

  adapt_search #(.CONFIRM(CONFIRM), .RESUME(RESUME)) fo_search (
      .strobe(strobe), .rst_n(rst_n), .valid(valid), .cls(cls), .up(fo_up),
      .load(preset), .load_park(preset_park), .load_code(preset_fo), .may_park(1'b0), .track(fo_track), .disarm(fo_disarm),
      .hold(fo_hold), .follow_up(fo_follow_up), .follow_down(fo_follow_down), .promote(fo_promote),
      .clear_run(1'b0),
      .code(fo_code), .state(fo_state), .state_next(fo_state_next),
      .step(fo_step), .followed(fo_followed), .walking_next(), .rail(fo_rail), .position(fo_position), .position_next(fo_position_next));

  /* verilator lint_on PINCONNECTEMPTY */

  // park once both codes have seen their decisions both ways at one code pair
  always_comb begin
    seen_next = seen;
    fo_promote = 1'b0;
    if (fo_searching) begin
      if (fo_state_next == CHECK) seen_next = 4'd0;
    end else if (!q_settled || fo_followed) begin
      seen_next = 4'd0;
    end else begin
      if (fo_step || q_step) begin
        seen_next = 4'd0;
      end else if (fo_state == CHECK && fo_state_next == CHECK && valid) begin
        seen_next[{fo_up, 1'b0}] = 1'b1;
        seen_next[{q_up, 1'b1}] = 1'b1;
        fo_promote = &seen_next;
      end
    end
  end

  assign fo_parked = fo_state == PARK;
  assign q_parked = q_state == PARK;

  // data history, the q code of fo's span, and the seen flags
  always_ff @(negedge strobe or negedge rst_n) begin
    if (!rst_n) begin
      data_last <= 1'b0;
      transition_last <= 1'b0;
      primed <= 2'd0;
      q_ref <= {MID_SCALE, 1'b0};
      seen <= 4'd0;
    end else begin
      data_last <= data;
      transition_last <= transition;
      if (primed != 2'd2) primed <= primed + 2'd1;
      if (preset) begin
        q_ref <= {preset_q, 1'b0};
        seen <= 4'd0;
      end else begin
        if (fo_followed) q_ref <= fo_follow_up ? q_ref + 7'd4 : q_ref - 7'd4;
        seen <= seen_next;
      end
    end
  end

endmodule
