// Controller bench around the charge model

`timescale 1ns / 1ps

module logic_bench;

  localparam int WakeClocks  = 3;
  localparam int ResetClocks = 2;

  // Times within a clock, from the rising edge
  localparam realtime CheckAt  = 20ns;
  localparam realtime P1At     = 40ns;
  localparam realtime InputAt  = 100ns;
  localparam realtime DecideAt = 560ns;

  typedef enum int {IDLE, WAKE, RESET, SAMPLE, CONVERT, DONE} state_t;

  // Checks that count once a case
  localparam int CheckBusy    = 18;
  localparam int CheckDone    = 19;
  localparam int CheckWord    = 20;
  localparam int CheckClocks  = 21;
  localparam int CheckUnknown = 22;
  localparam int CheckReset   = 23;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic cal = 1'b0;
  logic cmp = 1'b0;

  logic [17:0] enables;
  logic [2:0]  exp_out;
  logic [7:0]  mant_out;
  logic        done, busy, ovf, unf;

  `include "logic_dut.svh"

  string enable_names[18] = '{
      "park_c", "hold_c", "samp_c", "pre_c", "park_s", "hold_s", "samp_s", "pre_s",
      "c1_idle", "c1_hold", "conv_n", "conv", "ct_var", "az_last", "az_en", "rst_int",
      "vcm_chg", "pd"};

  // 1 MHz clock
  always #500ns clk = !clk;

  int clock_index = 0;
  always @(posedge clk) clock_index++;

  // Charge on C2 in units of dC·Vr
  real charge = 0.0;
  real sensor_units = 0.0;
  real standard_units = 0.0;
  real trip_units = 128.0;
  real per_clock = 0.0;

  // Transfer in P1, with the enables of this clock
  always @(posedge clk) begin
    #(P1At);
    if (enables[15]) charge = 0.0;
    if (enables[6]) charge = charge + sensor_units;
    if (enables[2]) charge = charge + standard_units;
    if (enables[11]) charge = charge + per_clock - 1.0;
  end

  // Decide after the P2 strobe: the trip in SAMPLE, the starting level otherwise
  always @(posedge clk) begin
    #(DecideAt);
    cmp = enables[12] ? (charge >= 0.0) : (charge >= trip_units);
  end

  // Expected conversion
  string case_name = "";
  int    case_number = 0;
  int    failures = 0;
  logic [63:0] failed_checks = '0;
  int    repeats[64];

  bit    checking = 1'b0;
  bit    in_reset = 1'b0;
  int    wake_index = -1;
  bit    expect_cal = 1'b0;
  int    sample_clocks = 1;
  int    convert_clocks = 1;
  logic [14:0] word_before = '0;
  logic [14:0] word_after = '0;
  int    clocks_expected = 0;
  int    reset_seen = -1;
  bit    done_seen = 1'b0;

  task automatic fail(input int check, input string message);
    if (failed_checks[check]) begin
      repeats[check]++;
    end else begin
      failed_checks[check] = 1'b1;
      repeats[check] = 0;
      failures++;
      $display("FAIL case %0d %s: %s", case_number, case_name, message);
    end
  endtask

  function automatic state_t expected_state(input int index);
    int offset;
    if (wake_index < 0 || index < wake_index) return IDLE;
    offset = index - wake_index;
    if (offset < WakeClocks) return WAKE;
    offset -= WakeClocks;
    if (offset < ResetClocks) return RESET;
    offset -= ResetClocks;
    if (offset < sample_clocks) return SAMPLE;
    offset -= sample_clocks;
    if (offset < convert_clocks) return CONVERT;
    offset -= convert_clocks;
    if (offset == 0) return DONE;
    return IDLE;
  endfunction

  // Enables of each state, in port order from pd down to park_c
  function automatic logic [17:0] state_enables(input state_t state, input bit last_reset,
                                                input bit first_convert, input bit cal_sel);
    logic pd_e, vcm_chg_e, rst_int_e, az_en_e, az_last_e, ct_var_e, conv_e, c1_hold_e, c1_idle_e;
    logic pre_e, samp_e, hold_e, busy_e;
    busy_e    = state != IDLE;
    pd_e      = state == IDLE;
    vcm_chg_e = state == WAKE;
    rst_int_e = state == WAKE || (state == RESET && !last_reset);
    az_en_e   = state == WAKE || state == RESET;
    az_last_e = state == RESET && last_reset;
    ct_var_e  = state != SAMPLE;
    conv_e    = state == CONVERT;
    c1_hold_e = state == RESET || state == SAMPLE;
    c1_idle_e = !(state == RESET || state == SAMPLE || state == CONVERT);
    // the plates precharge in the last RESET clock and in SAMPLE, and the drive
    // plate is held until the first CONVERT clock returns it
    pre_e     = state == SAMPLE || (state == RESET && last_reset) || (state == CONVERT && first_convert);
    samp_e    = state == SAMPLE;
    hold_e    = busy_e && state != SAMPLE;
    return {pd_e, vcm_chg_e, rst_int_e, az_en_e, az_last_e, ct_var_e, conv_e, !conv_e,
            c1_hold_e, c1_idle_e,
            !cal_sel && pre_e, !cal_sel && samp_e, !cal_sel && hold_e, cal_sel || !busy_e,
            cal_sel && pre_e, cal_sel && samp_e, cal_sel && hold_e, !cal_sel || !busy_e};
  endfunction

  function automatic string state_name(input state_t state);
    case (state)
      IDLE:    return "IDLE";
      WAKE:    return "WAKE";
      RESET:   return "RESET";
      SAMPLE:  return "SAMPLE";
      CONVERT: return "CONVERT";
      default: return "DONE";
    endcase
  endfunction

  // Check every clock before P1
  always @(posedge clk) begin
    #(CheckAt);
    if (checking) check_clock();
  end

  task automatic check_clock;
    logic [17:0] wanted;
    logic [14:0] word;
    state_t state;
    bit last_reset;
    bit first_convert;
    int index;

    index = clock_index;
    word = {exp_out, mant_out, done, busy, ovf, unf};

    if ((^{enables, word}) === 1'bx)
      fail(CheckUnknown, $sformatf("unknown output at clock %0d: %b %b", index, enables, word));

    if (in_reset) begin
      if ({enables, word} !== {state_enables(IDLE, 1'b0, 1'b0, 1'b0), 15'b0})
        fail(CheckReset, $sformatf("outputs %b %b not at their reset values during reset",
                                   enables, word));
      return;
    end

    state = expected_state(index);
    last_reset = state == RESET && index - wake_index == WakeClocks + ResetClocks - 1;
    first_convert = state == CONVERT && index - wake_index == WakeClocks + ResetClocks + sample_clocks;
    wanted = state_enables(state, last_reset, first_convert, expect_cal);
    for (int bit_index = 0; bit_index < 18; bit_index++)
      if (enables[bit_index] !== wanted[bit_index])
        fail(bit_index, $sformatf("%s is %b in %s, clock %0d after WAKE began, expected %b",
                                  enable_names[bit_index], enables[bit_index], state_name(state),
                                  index - wake_index, wanted[bit_index]));

    if (busy !== (state != IDLE))
      fail(CheckBusy, $sformatf("busy is %b in %s", busy, state_name(state)));
    if (done !== (state == DONE))
      fail(CheckDone, $sformatf("done is %b in %s", done, state_name(state)));

    // the word changes only as DONE begins
    if (state == DONE || (done_seen && state == IDLE)) begin
      if ({exp_out, mant_out, ovf, unf} !== {word_after[14:4], word_after[1:0]})
        fail(CheckWord, $sformatf("word n = %0d, m = %0d, ovf = %b, unf = %b, expected %0d, %0d, %b, %b",
                                  exp_out, mant_out, ovf, unf, word_after[14:12], word_after[11:4],
                                  word_after[1], word_after[0]));
    end else if ({exp_out, mant_out, ovf, unf} !== {word_before[14:4], word_before[1:0]}) begin
      fail(CheckWord, $sformatf("held word changed to n = %0d, m = %0d in %s",
                                exp_out, mant_out, state_name(state)));
    end

    // clocks from the first RESET clock to DONE, read from the outputs
    if (reset_seen < 0 && busy === 1'b1 && enables[16] === 1'b0 && enables[14] === 1'b1)
      reset_seen = index;
    if (done === 1'b1 && !done_seen) begin
      done_seen = 1'b1;
      if (reset_seen < 0 || index - reset_seen + 1 != clocks_expected)
        fail(CheckClocks, $sformatf("DONE after %0d clocks from the first RESET clock, expected %0d",
                                    reset_seen < 0 ? -1 : index - reset_seen + 1, clocks_expected));
    end
  endtask

  function automatic string check_name(input int check);
    if (check < 18) return enable_names[check];
    case (check)
      CheckBusy:    return "busy";
      CheckDone:    return "done";
      CheckWord:    return "the word";
      CheckClocks:  return "the clock count";
      CheckUnknown: return "the known-output check";
      default:      return "the reset check";
    endcase
  endfunction

  function automatic string verdict;
    if (failed_checks == 0) return "ok";
    return "failed";
  endfunction

  task automatic next_input_time;
    @(posedge clk);
    #(InputAt);
  endtask

  task automatic reset_pulse;
    in_reset = 1'b1;
    rst_n = 1'b0;
    repeat (2) next_input_time();
    rst_n = 1'b1;
    in_reset = 1'b0;
    word_before = '0;
    word_after = '0;
    wake_index = -1;
    done_seen = 1'b0;
  endtask

  // One conversion: units of the sensor and of Cs in dC, raw n and m, the
  // expected word and clock count, a clock after WAKE for a second START
  // (-1 for none) and one for a reset (-1 for none)
  task automatic run_case(input string name, input bit cal_case, input real sensor,
                          input real standard, input real trip, input real extra,
                          input int raw_exponent, input int raw_mantissa,
                          input int exponent, input int mantissa, input bit overflow,
                          input bit underflow, input int clocks, input int start_again,
                          input int reset_at);
    int last_index;

    case_number++;
    case_name = name;
    failed_checks = '0;
    sensor_units = sensor;
    standard_units = standard;
    trip_units = trip;
    per_clock = extra;

    // idle clocks before the start
    repeat (3) next_input_time();

    expect_cal = cal_case;
    sample_clocks = 1 << raw_exponent;
    convert_clocks = raw_mantissa;
    clocks_expected = clocks;
    word_after = {3'(exponent), 8'(mantissa), 1'b1, 1'b0, overflow, underflow};
    reset_seen = -1;
    done_seen = 1'b0;

    // START is taken at the next edge, and WAKE begins at the one after
    cal = cal_case;
    start = 1'b1;
    wake_index = clock_index + 2;
    next_input_time();
    start = 1'b0;
    last_index = wake_index + WakeClocks + ResetClocks + sample_clocks + convert_clocks;

    if (start_again >= 0) begin
      while (clock_index < wake_index + start_again) next_input_time();
      start = 1'b1;
      cal = !cal_case;
      next_input_time();
      start = 1'b0;
    end

    if (reset_at >= 0) begin
      while (clock_index < wake_index + reset_at) next_input_time();
      reset_pulse();
      repeat (3) next_input_time();
      $display("case %0d %s: reset at clock %0d after WAKE, %s", case_number, name, reset_at,
               verdict());
      return;
    end

    // DONE, then idle clocks in which no second conversion may start
    while (clock_index < last_index + 4) next_input_time();
    if (!done_seen) fail(CheckDone, "no DONE");

    $display("case %0d %s: n = %0d, m = %0d, ovf = %b, unf = %b, clocks = %0d, %s", case_number,
             name, exp_out, mant_out, ovf, unf, clocks, verdict());
    for (int check = 0; check < 64; check++)
      if (failed_checks[check] && repeats[check] > 0)
        $display("  %s failed %0d more times in this case", check_name(check), repeats[check]);

    // start the next case from a known state
    if (failed_checks != 0) reset_pulse();
    word_before = word_after;
  endtask

  initial begin
    $display("resetting the controller");
    reset_pulse();
    checking = 1'b1;
    repeat (2) next_input_time();

`include "logic_cases.svh"

    $display("%0d cases run", case_number);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
