`timescale 1ns / 1ps

/* verilator lint_off DECLFILENAME */
package adapt_state;
  import adapt_types::*;
  // every register of adapt
  typedef struct packed {
    logic       data_last;
    logic       transition_last;
    logic [1:0] primed;
    logic [6:0] q_ref;
    logic [3:0] seen;
    search_t    q;
    search_t    fo;
  } adapt_t;
endpackage
/* verilator lint_on DECLFILENAME */

// One falling strobe edge of adapt: the next register values from the present ones, the
// inputs and both decisions, for a given transition or none. On a transition the new bit is
// the complement of the last, and without one the decisions are not used, so the data pin
// itself only picks the result. adapt below evaluates it ahead of the edge for no transition
// and for a transition with each pair of decisions.
module adapt_step
  import adapt_types::*;
  import adapt_state::*;
#(
    parameter int CONFIRM = 1,
    parameter int RESUME = 2
) (
    input  adapt_t     now,
    input  logic       transition,
    input  logic       dec_lp,
    input  logic       dec_bp,
    input  logic       preset,
    input  logic       preset_park,
    input  logic [5:0] preset_fo,
    input  logic [5:0] preset_q,
    output adapt_t     next
);

  localparam logic [1:0] LOW = 2'd0, HIGH = 2'd1, PARK = 2'd2, CHECK = 2'd3;

  logic       data_last, transition_last;
  logic [1:0] primed;
  logic       data, valid;
  logic [1:0] cls;
  logic       fo_up, q_up;
  logic [1:0] fo_state, fo_state_next, q_state, q_state_next;
  logic       fo_step, q_step;
  logic [6:0] q_ref, q_position, q_position_next, fo_position, fo_position_next;
  logic signed [7:0] q_moved;
  logic [3:0] seen, seen_next;
  search_t    q_next, fo_next;
  logic       q_settled, fo_searching;
  logic       fo_disarm, fo_hold, fo_follow_up, fo_follow_down, fo_followed;
  logic       fo_track, fo_promote, q_track, q_walking_next;

  assign data_last = now.data_last;
  assign transition_last = now.transition_last;
  assign primed = now.primed;
  assign q_ref = now.q_ref;
  assign seen = now.seen;
  assign q_state = now.q.state;
  assign fo_state = now.fo.state;

  // decision and class
  assign data = transition ? !data_last : data_last;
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
      .now(now.q), .valid(valid), .cls(cls), .up(q_up),
      .load(preset), .load_park(preset_park), .load_code(preset_q), .may_park(1'b1), .track(q_track), .disarm(1'b0),
      .hold(1'b0), .follow_up(1'b0), .follow_down(1'b0), .promote(1'b0),
      .clear_run(fo_position_next != fo_position),
      .next(q_next), .state_next(q_state_next),
      .step(q_step), .followed(), .walking_next(q_walking_next), .position(q_position), .position_next(q_position_next));

  adapt_search #(.CONFIRM(CONFIRM), .RESUME(RESUME)) fo_search (
      .now(now.fo), .valid(valid), .cls(cls), .up(fo_up),
      .load(preset), .load_park(preset_park), .load_code(preset_fo), .may_park(1'b0), .track(fo_track), .disarm(fo_disarm),
      .hold(fo_hold), .follow_up(fo_follow_up), .follow_down(fo_follow_down), .promote(fo_promote),
      .clear_run(1'b0),
      .next(fo_next), .state_next(fo_state_next),
      .step(fo_step), .followed(fo_followed), .walking_next(), .position(fo_position), .position_next(fo_position_next));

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

  // data history, the q code of fo's span, and the seen flags
  always_comb begin
    next.data_last = data;
    next.transition_last = transition;
    next.primed = primed == 2'd2 ? primed : primed + 2'd1;
    next.q = q_next;
    next.fo = fo_next;
    if (preset) begin
      next.q_ref = {preset_q, 1'b0};
      next.seen = 4'd0;
    end else begin
      next.q_ref = fo_followed ? (fo_follow_up ? q_ref + 7'd4 : q_ref - 7'd4) : q_ref;
      next.seen = seen_next;
    end
  end

endmodule

// fo and Q adaptation from the two comparator decisions, clocked on the falling strobe edge.
// Every data transition yields one fo and one Q decision, tagged with its class (new bit,
// and whether the previous bit followed a transition), and each code runs its own dead-band
// search. fo takes its near edge once q has stopped walking, and ends its search in CHECK,
// where it holds while q searches and then both codes track by single steps until each sees
// its decisions both ways, so parked codes sit inside both spans. One q LSB moves fo's target
// by about half an fo LSB, so every two q LSB that q moves carry fo's code (or its near edge
// while it searches, or its park) one LSB along. A preset with preset_park restores saved
// codes as parked.
module adapt
  import adapt_types::*;
  import adapt_state::*;
#(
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

  localparam logic [1:0] PARK = 2'd2;
  localparam logic [5:0] MID_SCALE = 6'd32;

  // both codes at mid-scale, walking fresh
  function automatic adapt_t reset_state();
    adapt_t state;
    state = '0;
    state.q_ref = {MID_SCALE, 1'b0};
    state.q = search_start(MID_SCALE, 1'b0);
    state.fo = search_start(MID_SCALE, 1'b0);
    return state;
  endfunction

  adapt_t now, quiet;
  adapt_t next [4];

  // The decisions settle up to 3.5 ns after the rising edge, 1.45 ns before the registers
  // take them, and the step's logic is deeper than that. So the step is evaluated ahead for
  // each pair of decisions, and once without a transition, and the data pin and the
  // decisions pick one.
  for (genvar k = 0; k < 4; k++) begin : outcome
    adapt_step #(.CONFIRM(CONFIRM), .RESUME(RESUME)) step (
        .now(now), .transition(1'b1), .dec_lp(1'(k / 2)), .dec_bp(1'(k % 2)), .preset(preset),
        .preset_park(preset_park), .preset_fo(preset_fo), .preset_q(preset_q), .next(next[k]));
  end

  adapt_step #(.CONFIRM(CONFIRM), .RESUME(RESUME)) steady (
      .now(now), .transition(1'b0), .dec_lp(1'b0), .dec_bp(1'b0), .preset(preset),
      .preset_park(preset_park), .preset_fo(preset_fo), .preset_q(preset_q), .next(quiet));

  always_ff @(negedge strobe or negedge rst_n) begin
    if (!rst_n) now <= reset_state();
    else if (data != now.data_last) now <= next[{dec_lp, dec_bp}];
    else now <= quiet;
  end

  assign fo_code = now.fo.code;
  assign q_code = now.q.code;
  assign fo_parked = now.fo.state == PARK;
  assign q_parked = now.q.state == PARK;
  assign fo_rail = now.fo.rail;
  assign q_rail = now.q.rail;

endmodule
