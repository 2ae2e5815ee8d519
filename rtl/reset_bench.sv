`timescale 1ns / 1ps

// Reset test of adapt: no output bit may be x or z from the first falling strobe edge of reset
module reset_bench;

  localparam int COPIES = 4;

  // strobe timing of the circuit
  localparam realtime PERIOD = 10.0;
  localparam realtime BOUNDARY_TO_RISE = 3.33;
  localparam realtime HIGH_TIME = 4.95;

  // reset asserted and released between strobe edges, checked for eight periods after
  localparam realtime ASSERT_AT = 25.0;
  localparam realtime RELEASE_AT = 61.0;
  localparam realtime WINDOW_END = RELEASE_AT + 8 * PERIOD;
  localparam realtime SAMPLE_STEP = 0.05;

  // held inputs of each copy: data, dec_lp, dec_bp, preset, preset_park, preset_fo, preset_q
  function automatic logic [16:0] held(input int copy);
    case (copy)
      0: held = {1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 6'd0, 6'd0};
      1: held = {1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 6'd63, 6'd63};
      2: held = {1'b0, 1'b1, 1'b0, 1'b1, 1'b1, 6'd5, 6'd58};
      default: held = {1'b1, 1'b0, 1'b1, 1'b1, 1'b0, 6'd42, 6'd21};
    endcase
  endfunction

  logic strobe = 1'b0, rst_n = 1'b1, window = 1'b0;
  wire [15:0] outputs [COPIES];
  logic [15:0] unknown = '0, known;
  integer count, known_before, k, bit_index;
  realtime window_start;

  for (genvar copy = 0; copy < COPIES; copy++) begin : copies
    wire [5:0] fo_code, q_code;
    wire       fo_parked, q_parked, fo_rail, q_rail;
    localparam logic [16:0] HELD = held(copy);
    adapt dut (
        .strobe(strobe), .rst_n(rst_n), .data(HELD[16]), .dec_lp(HELD[15]), .dec_bp(HELD[14]),
        .preset(HELD[13]), .preset_park(HELD[12]), .preset_fo(HELD[11:6]), .preset_q(HELD[5:0]),
        .fo_code(fo_code), .q_code(q_code), .fo_parked(fo_parked), .q_parked(q_parked),
        .fo_rail(fo_rail), .q_rail(q_rail));
    assign outputs[copy] = {q_rail, fo_rail, q_parked, fo_parked, q_code, fo_code};

    // changes between samples count too
    always @(outputs[copy]) if (window) mark(copy);
  end

  function automatic string bit_name(input int index);
    if (index < 6) bit_name = $sformatf("fo_code[%0d]", index);
    else if (index < 12) bit_name = $sformatf("q_code[%0d]", index - 6);
    else bit_name = index == 12 ? "fo_parked" : index == 13 ? "q_parked" : index == 14 ? "fo_rail" : "q_rail";
  endfunction

  task automatic mark(input int copy);
    for (int index = 0; index < 16; index++) begin
      if (outputs[copy][index] !== 1'b0 && outputs[copy][index] !== 1'b1) begin
        if (!unknown[index])
          $display("unknown: %0s of copy %0d is %b at %0.2f ns", bit_name(index), copy,
                   outputs[copy][index], $realtime);
        unknown[index] = 1'b1;
      end
    end
  endtask

  initial #(RELEASE_AT) rst_n = 1'b1;

  // strobe from the first bit boundary
  initial begin
    #(BOUNDARY_TO_RISE);
    forever begin
      strobe = 1'b1;
      #(HIGH_TIME) strobe = 1'b0;
      #(PERIOD - HIGH_TIME);
    end
  end

  initial begin
    // registers must start unknown, or the test shows nothing
    #1.0;
    known = '0;
    for (k = 0; k < COPIES; k++)
      for (bit_index = 0; bit_index < 16; bit_index++)
        if (outputs[k][bit_index] === 1'b0 || outputs[k][bit_index] === 1'b1) known[bit_index] = 1'b1;
    known_before = 0;
    for (bit_index = 0; bit_index < 16; bit_index++) known_before = known_before + known[bit_index];
    $display("reset test: %0d of 16 output bits known before reset", known_before);

    #(ASSERT_AT - 1.0) rst_n = 1'b0;
    @(negedge strobe);
    window = 1'b1;
    window_start = $realtime;
    while ($realtime < WINDOW_END) begin
      for (k = 0; k < COPIES; k++) mark(k);
      #(SAMPLE_STEP);
    end
    window = 1'b0;

    count = 0;
    for (bit_index = 0; bit_index < 16; bit_index++) count = count + unknown[bit_index];
    $display("reset test: checked from %0.2f ns to %0.2f ns, reset released at %0.2f ns",
             window_start, $realtime, RELEASE_AT);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
