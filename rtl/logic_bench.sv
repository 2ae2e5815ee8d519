`timescale 1ns / 1ps

// Self-checking testbench of adapt against the park rule's reference trace (model/trace.py)
module logic_bench;

  // strobe and data timing of the circuit
  localparam realtime PERIOD = 10.0;
  localparam realtime BOUNDARY_TO_RISE = 3.33;
  localparam realtime HIGH_TIME = 4.95;
  localparam realtime FALL_TO_BOUNDARY = PERIOD - BOUNDARY_TO_RISE - HIGH_TIME;
  localparam realtime PRESET_DELAY = 0.1;

  // check instants
  localparam realtime AFTER_FALL = 1.0;
  localparam realtime BEFORE_RISE = 0.1;

  // Comparator clock to output in ps, from a large overdrive to the 3.5 ns that the
  // decision rows allow at 1 mV. The SR latches hold each decision until the next.
  localparam int C2Q_SHORT = 100;
  localparam int C2Q_BOUND = 3500;

  localparam int SHOWN = 10;

  logic       strobe = 1'b0, rst_n = 1'b1, data = 1'b0, dec_lp = 1'b0, dec_bp = 1'b0;
  logic       preset = 1'b0, preset_park = 1'b0;
  logic [5:0] preset_fo = 6'd0, preset_q = 6'd0;
  wire  [5:0] fo_code, q_code;
  wire        fo_parked, q_parked, fo_rail, q_rail;

  adapt dut (
      .strobe(strobe), .rst_n(rst_n), .data(data), .dec_lp(dec_lp), .dec_bp(dec_bp),
      .preset(preset), .preset_park(preset_park), .preset_fo(preset_fo), .preset_q(preset_q),
      .fo_code(fo_code), .q_code(q_code), .fo_parked(fo_parked), .q_parked(q_parked),
      .fo_rail(fo_rail), .q_rail(q_rail));

  string  path;
  integer fd, status, seed;
  integer case_count, cycle_count, case_index, case_header, case_rows, row, checked_row;
  integer cycles, cases, failures, trace_errors, case_failures;
  integer fields [0:12];
  integer expected [0:5];
  logic   pending, row_ok;
  reg [8*1024-1:0] line;
  reg [8*64-1:0]  name, case_name, checked_case;
  integer lp_time, bp_time;

  // field order of a trace row
  localparam int DATA = 0, DEC_LP = 1, DEC_BP = 2, PRESET = 3, PRESET_PARK = 4, PRESET_FO = 5,
                 PRESET_Q = 6, FIRST_OUTPUT = 7;

  function automatic string output_name(input int k);
    case (k)
      0: output_name = "fo_code";
      1: output_name = "q_code";
      2: output_name = "fo_parked";
      3: output_name = "q_parked";
      4: output_name = "fo_rail";
      default: output_name = "q_rail";
    endcase
  endfunction

  function automatic integer output_value(input int k);
    case (k)
      0: output_value = fo_code;
      1: output_value = q_code;
      2: output_value = fo_parked;
      3: output_value = q_parked;
      4: output_value = fo_rail;
      default: output_value = q_rail;
    endcase
  endfunction

  task automatic trace_error(input string message);
    $display("error: trace %0s: %0s", path, message);
    trace_errors = trace_errors + 1;
  endtask

  // every output against the last row's expected values
  task automatic check(input string when);
    integer k;
    integer got;
    if (pending) begin
      for (k = 0; k < 6; k = k + 1) begin
        got = output_value(k);
        if ($isunknown(got) || got !== expected[k]) begin
          if (failures < SHOWN)
            $display("mismatch: case %0s cycle %0d, %0s, %0s = %0d, expected %0d",
                     checked_case, checked_row, when, output_name(k), got, expected[k]);
          failures = failures + 1;
        end
      end
    end
  endtask

  task automatic report_case();
    if (pending)
      $display("case %0s: %0d cycles, %0d mismatches", checked_case, checked_row + 1,
               failures - case_failures);
    case_failures = failures;
  endtask

  task automatic read_row(output logic ok);
    integer k;
    status = $fscanf(fd, " %d %d %d %d %d %d %d %d %d %d %d %d %d",
                     fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], fields[6],
                     fields[7], fields[8], fields[9], fields[10], fields[11], fields[12]);
    ok = status == 13;
    for (k = 0; k < 13 && ok; k = k + 1) begin
      if ($isunknown(fields[k]) || fields[k] < 0) ok = 1'b0;
      else if ((k == PRESET_FO || k == PRESET_Q || k == FIRST_OUTPUT || k == FIRST_OUTPUT + 1)
               ? fields[k] > 63 : fields[k] > 1) ok = 1'b0;
    end
  endtask

  // a quarter of the decisions at each end of the range, the rest spread over it
  function automatic integer clock_to_output();
    case ($dist_uniform(seed, 0, 3))
      0: clock_to_output = C2Q_SHORT;
      1: clock_to_output = C2Q_BOUND;
      default: clock_to_output = $dist_uniform(seed, C2Q_SHORT, C2Q_BOUND);
    endcase
  endfunction

  // from just after a falling edge to the next one
  task automatic period(input logic data_next, input logic lp_next, input logic bp_next);
    #(AFTER_FALL - PRESET_DELAY) check("after the falling edge");
    #(FALL_TO_BOUNDARY - AFTER_FALL) data = data_next;
    #(BOUNDARY_TO_RISE - BEFORE_RISE) check("before the rising edge");
    #(BEFORE_RISE) strobe = 1'b1;
    lp_time = clock_to_output();
    bp_time = clock_to_output();
    fork
      #(lp_time / 1000.0) dec_lp = lp_next;
      #(bp_time / 1000.0) dec_bp = bp_next;
      #(HIGH_TIME) strobe = 1'b0;
    join
  endtask

  initial begin
    if (!$value$plusargs("trace=%s", path)) path = "logic_trace.txt";
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    cycles = 0;
    cases = 0;
    failures = 0;
    case_failures = 0;
    trace_errors = 0;
    pending = 1'b0;
    case_name = "none";
    row = 0;

    fd = $fopen(path, "r");
    if (fd == 0) begin
      trace_error("cannot be opened");
    end else begin
      // header: comment line, then the counts
      status = $fgets(line, fd);
      status = $fscanf(fd, " cases %d cycles %d", case_count, cycle_count);
      if (status != 2 || $isunknown(case_count) || $isunknown(cycle_count) || case_count < 1) begin
        trace_error("has no case and cycle counts");
        case_count = 0;
      end

      for (case_index = 0; case_index < case_count && trace_errors == 0; case_index = case_index + 1) begin
        status = $fscanf(fd, " case %d %s %d", case_header, name, case_rows);
        if (status != 3 || case_header !== case_index || $isunknown(case_rows) || case_rows < 1) begin
          trace_error($sformatf("case %0d has no header line", case_index));
        end else begin
          // reset for two periods, after the previous case's last checks
          #(PRESET_DELAY) {preset, preset_park, preset_fo, preset_q} = '0;
          #(AFTER_FALL - PRESET_DELAY) check("after the falling edge");
          #(FALL_TO_BOUNDARY - AFTER_FALL + BOUNDARY_TO_RISE - BEFORE_RISE) check("before the rising edge");
          report_case();
          pending = 1'b0;
          rst_n = 1'b0;
          #(BEFORE_RISE) strobe = 1'b1;
          #(HIGH_TIME) strobe = 1'b0;
          #(PERIOD - HIGH_TIME) strobe = 1'b1;
          #(HIGH_TIME) strobe = 1'b0;
          case_name = name;
          cases = cases + 1;

          row_ok = 1'b1;
          for (row = 0; row < case_rows && row_ok; row = row + 1) begin
            read_row(row_ok);
            if (!row_ok) begin
              trace_error($sformatf("ends early or is garbled in case %0s at cycle %0d", case_name, row));
            end else begin
              // preset comes from a register on the falling edge, and reset is released
              // just after one, well away from the next
              #(PRESET_DELAY) {preset, preset_park, preset_fo, preset_q} =
                  {fields[PRESET][0], fields[PRESET_PARK][0], fields[PRESET_FO][5:0], fields[PRESET_Q][5:0]};
              if (row == 0) rst_n = 1'b1;
              period(fields[DATA][0], fields[DEC_LP][0], fields[DEC_BP][0]);
              for (int k = 0; k < 6; k++) expected[k] = fields[FIRST_OUTPUT + k];
              pending = 1'b1;
              checked_case = case_name;
              checked_row = row;
              cycles = cycles + 1;
            end
          end
        end
      end

      // the last row's checks
      #(PRESET_DELAY) {preset, preset_park, preset_fo, preset_q} = '0;
      #(AFTER_FALL - PRESET_DELAY) check("after the falling edge");
      #(FALL_TO_BOUNDARY - AFTER_FALL + BOUNDARY_TO_RISE - BEFORE_RISE) check("before the rising edge");
      report_case();

      if (trace_errors == 0) begin
        if ($fscanf(fd, " %s", line) == 1) trace_error("continues past its last case");
        if (cycles != cycle_count) trace_error($sformatf("holds %0d cycles, its header %0d", cycles, cycle_count));
      end
      $fclose(fd);
    end

    $display("cycles = %0d", cycles);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures + trace_errors);
    $finish;
  end

endmodule
