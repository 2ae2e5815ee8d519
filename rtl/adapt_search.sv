`timescale 1ns / 1ps

/* verilator lint_off DECLFILENAME */
package adapt_types;
  // the registers of one code's search
  typedef struct packed {
    logic [5:0]      code;
    logic [1:0]      state;
    logic            armed;
    logic [3:0][2:0] marks;
    logic            run_up;
    logic [5:0]      edge_code;
    logic            edge_rail;
    logic            rail;
    logic            pair;
    logic [1:0]      last_step;
    logic            mirror;
    logic            walk_fresh;
  } search_t;

  // a search starting at a code: walking fresh from it, or parked on it
  function automatic search_t search_start(logic [5:0] code, logic parked);
    search_t start;
    start = '0;
    start.code = code;
    start.state = parked ? 2'd2 : 2'd0;
    start.walk_fresh = !parked;
    return start;
  endfunction
endpackage
/* verilator lint_on DECLFILENAME */

// Dead-band search for one 6-bit code, as its next register values from the present ones. In
// LOW the code walks one LSB per decision in the direction of the first until a decision asks
// back, then steps back on every such decision until all four classes agree forward at one
// code, the near edge. In HIGH it steps forward on every forward decision until all four classes
// agree back, and the code moves to the midpoint of the two edges, parked or held in CHECK.
// Where the edges are adjacent, every class flips between them, so the code dithers on the pair
// and slides it once every class asks past one end. A parked code steps one LSB after RESUME
// agreeing decisions in every class (CONFIRM while tracking), and a step straight back makes a
// pair of the two codes.
module adapt_search
  import adapt_types::*;
#(
    parameter int CONFIRM = 1,
    parameter int RESUME = 2
) (
    input  search_t    now,
    input  logic       valid,
    input  logic [1:0] cls,
    input  logic       up,
    input  logic       load,
    input  logic       load_park,
    input  logic [5:0] load_code,
    input  logic       may_park,
    input  logic       track,
    input  logic       disarm,
    input  logic       hold,
    input  logic       follow_up,
    input  logic       follow_down,
    input  logic       promote,
    input  logic       clear_run,
    output search_t    next,
    output logic [1:0] state_next,
    output logic       step,
    output logic       followed,
    output logic       walking_next,
    output logic [6:0] position,
    output logic [6:0] position_next
);

  localparam logic [1:0] LOW = 2'd0, HIGH = 2'd1, PARK = 2'd2, CHECK = 2'd3;

  logic [5:0] code;
  logic [1:0] state;
  logic       armed, armed_now, armed_next;
  logic [5:0] code_next;
  logic [3:0][2:0] marks, marks_now, marks_next, marks_mark;
  logic       run_up, run_up_next;
  logic [5:0] edge_code, edge_next;
  logic       edge_rail, edge_rail_next;
  logic       rail, rail_next;
  logic       pair, pair_next;
  logic       mirror, mirror_now, mirror_next, walk_fresh, walk_fresh_next;
  logic       forward;
  logic [5:0] far_end, near_end, code_forward, code_back;
  logic [1:0] last_step, last_step_next;
  logic       inward;
  logic       finish;
  logic       parked;
  logic [6:0] edge_sum;
  logic [2:0] limit;
  logic       all_marked;

  assign code = now.code;
  assign state = now.state;
  assign armed = now.armed;
  assign marks = now.marks;
  assign run_up = now.run_up;
  assign edge_code = now.edge_code;
  assign edge_rail = now.edge_rail;
  assign rail = now.rail;
  assign pair = now.pair;
  assign last_step = now.last_step;
  assign mirror = now.mirror;
  assign walk_fresh = now.walk_fresh;

  // disarm drops the low-edge marks before this decision is seen
  assign armed_now = armed && !disarm;
  assign marks_now = disarm ? '0 : marks;
  assign parked = state == PARK || state == CHECK;
  assign inward = (code == edge_code) == up;

  // The first decision sets the walk's direction, and the search runs mirrored
  // when it walks down, so the edge nearer the start is found first and the
  // span is crossed once.
  assign mirror_now = (state == LOW && walk_fresh) ? !up : mirror;
  assign forward = up != mirror_now;
  assign far_end = mirror_now ? 6'd0 : 6'd63;
  assign near_end = mirror_now ? 6'd63 : 6'd0;
  assign code_forward = mirror_now ? code - 6'd1 : code + 6'd1;
  assign code_back = mirror_now ? code + 6'd1 : code - 6'd1;
  assign walking_next = state_next == LOW && !armed_next;

  // park position in half LSB: a pair sits between its two codes
  assign position = (pair && parked) ? {edge_code, 1'b1} : {code, 1'b0};
  assign position_next = (pair_next && (state_next == PARK || state_next == CHECK))
                         ? {edge_next, 1'b1} : {code_next, 1'b0};

  // class marks with this decision counted
  always_comb begin
    if (parked) limit = track ? 3'(CONFIRM) : 3'(RESUME);
    else limit = 3'(CONFIRM);
    all_marked = 1'b1;
    for (int k = 0; k < 4; k++) begin
      marks_mark[k] = marks_now[k];
      if (parked && up != run_up) marks_mark[k] = 3'd0;
      if (cls == 2'(k) && marks_mark[k] < limit) marks_mark[k] = marks_mark[k] + 3'd1;
      if (marks_mark[k] < limit) all_marked = 1'b0;
    end
  end

  // next state
  always_comb begin
    code_next = code;
    state_next = state;
    armed_next = armed_now;
    marks_next = marks_now;
    run_up_next = run_up;
    edge_next = edge_code;
    edge_rail_next = edge_rail;
    rail_next = rail;
    pair_next = pair;
    last_step_next = last_step;
    mirror_next = mirror;
    walk_fresh_next = walk_fresh;
    finish = 1'b0;
    step = 1'b0;
    edge_sum = 7'd0;

    if (hold) begin
      state_next = CHECK;
      marks_next = '0;
    end else if ((follow_up || follow_down) && parked) begin
      // a parked or held code, or its pair, moves with its target
      marks_next = '0;
      if (pair) begin
        if (follow_up ? edge_code != 6'd62 : edge_code != 6'd0) begin
          edge_next = follow_up ? edge_code + 6'd1 : edge_code - 6'd1;
          code_next = follow_up ? code + 6'd1 : code - 6'd1;
        end
      end else if (follow_up ? code != 6'd63 : code != 6'd0) begin
        code_next = follow_up ? code + 6'd1 : code - 6'd1;
      end
    end else if (valid) begin
      if (state == LOW && walk_fresh) begin
        mirror_next = !up;
        walk_fresh_next = 1'b0;
      end
      case (state)
        LOW: begin
          if (forward && !armed_now) begin
            if (code == far_end) begin
              edge_next = code;
              edge_rail_next = 1'b1;
              state_next = HIGH;
              marks_next = '0;
            end else begin
              code_next = code_forward;
            end
          end else if (!forward) begin
            // a class that agreed one code on agrees here too, so only the dissenting class restarts
            if (!armed_now) marks_next = '0;
            marks_next[cls] = 3'd0;
            armed_next = 1'b1;
            if (code == near_end) begin
              edge_next = code;
              edge_rail_next = 1'b1;
              state_next = HIGH;
              marks_next = '0;
            end else begin
              code_next = code_back;
            end
          end else begin
            marks_next = marks_mark;
            if (all_marked) begin
              edge_next = code;
              edge_rail_next = 1'b0;
              state_next = HIGH;
              marks_next = '0;
              if (code == far_end) begin
                finish = 1'b1;
                edge_sum = {1'b0, code} + {1'b0, code} + 7'd1;
                rail_next = 1'b1;
                pair_next = 1'b0;
              end else begin
                code_next = code_forward;
              end
            end
          end
        end

        HIGH: begin
          if (forward) begin
            marks_next[cls] = 3'd0;
            if (code == far_end) begin
              finish = 1'b1;
              edge_sum = {1'b0, edge_code} + {1'b0, far_end} + 7'd1;
              rail_next = 1'b1;
              pair_next = 1'b0;
            end else begin
              code_next = code_forward;
            end
          end else begin
            marks_next = marks_mark;
            if (all_marked) begin
              finish = 1'b1;
              edge_sum = {1'b0, edge_code} + {1'b0, code} + 7'd1;
              rail_next = edge_rail;
              // adjacent edges: every class flips between the two codes
              if ((code == edge_code + 6'd1 || edge_code == code + 6'd1) && !edge_rail) begin
                pair_next = 1'b1;
                if (code < edge_code) edge_next = code;
              end else begin
                pair_next = 1'b0;
              end
            end
          end
        end

        default: begin
          if (pair && inward) begin
            // dither on the pair
            marks_next = '0;
            code_next = up ? edge_code + 6'd1 : edge_code;
          end else if (pair) begin
            // every class past one end slides the pair
            marks_next = marks_mark;
            run_up_next = up;
            if (all_marked) begin
              marks_next = '0;
              if (up ? edge_code <= 6'd61 : edge_code != 6'd0) begin
                edge_next = up ? edge_code + 6'd1 : edge_code - 6'd1;
                code_next = up ? code + 6'd1 : code - 6'd1;
                step = 1'b1;
              end
            end
          end else begin
            marks_next = marks_mark;
            run_up_next = up;
            if (all_marked) begin
              marks_next = '0;
              if (!(up ? (code == 6'd63) : (code == 6'd0))) begin
                code_next = up ? code + 6'd1 : code - 6'd1;
                step = 1'b1;
                last_step_next = up ? 2'd1 : 2'd2;
                // a step straight back: every class flips between the two codes
                if (last_step == (up ? 2'd2 : 2'd1)) begin
                  pair_next = 1'b1;
                  edge_next = up ? code : code - 6'd1;
                end
              end
            end
          end
        end
      endcase
    end

    // every edge_sum holds both edges plus one, so the shift rounds the midpoint up
    if (finish) begin
      code_next = 6'(edge_sum >> 1);
      marks_next = '0;
      state_next = may_park ? PARK : CHECK;
      run_up_next = 1'b0;
      last_step_next = 2'd0;
    end

    // while searching, the code (or the near edge once found) moves with its target
    followed = (follow_up || follow_down) && parked;
    if ((follow_up || follow_down) && !parked && (state_next == LOW || state_next == HIGH)) begin
      followed = 1'b1;
      if (state_next == LOW) begin
        if (follow_up ? code_next != 6'd63 : code_next != 6'd0)
          code_next = follow_up ? code_next + 6'd1 : code_next - 6'd1;
      end else if (follow_up ? edge_next != 6'd63 : edge_next != 6'd0) begin
        edge_next = follow_up ? edge_next + 6'd1 : edge_next - 6'd1;
      end
    end
  end

  // register values, with a preset, the promotion to PARK and the run clear from the other code
  always_comb begin
    if (load) begin
      next = search_start(load_code, load_park);
    end else begin
      next.code = code_next;
      next.state = promote ? PARK : state_next;
      next.armed = armed_next;
      next.marks = (promote || (clear_run && state_next == PARK)) ? '0 : marks_next;
      next.run_up = run_up_next;
      next.edge_code = edge_next;
      next.edge_rail = edge_rail_next;
      next.rail = rail_next;
      next.pair = pair_next;
      next.last_step = last_step_next;
      next.mirror = mirror_next;
      next.walk_fresh = walk_fresh_next;
    end
  end

endmodule
