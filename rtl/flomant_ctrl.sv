// Flomant conversion controller

module flomant_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cal,
    input  logic       cmp,

    // analog enables, all registered
    output logic       pd,
    output logic       vcm_chg,
    output logic       rst_int,
    output logic       az_en,
    output logic       az_last,
    output logic       ct_var,
    output logic       conv,
    output logic       conv_n,
    output logic       c1_hold,
    output logic       c1_idle,
    output logic       pre_s,
    output logic       samp_s,
    output logic       hold_s,
    output logic       park_s,
    output logic       pre_c,
    output logic       samp_c,
    output logic       hold_c,
    output logic       park_c,

    // result
    output logic [2:0] exp_out,
    output logic [7:0] mant_out,
    output logic       done,
    output logic       busy,
    output logic       ovf,
    output logic       unf
);

  localparam int WakeClocks  = 3;
  localparam int ResetClocks = 2;

  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    WAKE    = 3'd1,
    RESET   = 3'd2,
    SAMPLE  = 3'd3,
    CONVERT = 3'd4,
    DONE    = 3'd5
  } state_t;

  state_t     state, state_next;
  logic [8:0] count, count_next;
  logic [2:0] exponent, exponent_next;
  logic       cal_sel, cal_sel_next;
  logic       underflow, underflow_next;
  logic       start_q;
  logic       clk_en;
  logic       gclk;
  logic       last_reset_next;
  logic       precharge_next;
  logic       busy_next;

  // Start request on the free-running clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) start_q <= 1'b0;
    else        start_q <= start && (state == IDLE);

  // Gate the clock in IDLE
  assign clk_en = start_q || (state != IDLE);

  flomant_clkgate u_clkgate (
      .clk   (clk),
      .enable(clk_en),
      .gclk  (gclk)
  );

  // Next state
  always_comb begin
    state_next     = state;
    count_next     = count + 9'd1;
    exponent_next  = exponent;
    cal_sel_next   = cal_sel;
    underflow_next = underflow;

    unique case (state)
      IDLE: begin
        count_next = '0;
        if (start_q) begin
          state_next     = WAKE;
          cal_sel_next   = cal;
          exponent_next  = '0;
          underflow_next = 1'b0;
        end
      end

      WAKE:
        if (count == 9'(WakeClocks - 1)) begin
          state_next = RESET;
          count_next = '0;
        end

      RESET:
        if (count == 9'(ResetClocks - 1)) begin
          state_next = SAMPLE;
          count_next = '0;
        end

      // count + 1 transfers are done at this edge
      SAMPLE: begin
        if (is_power_of_two(count + 9'd1)) exponent_next = log2(count + 9'd1);
        if (is_power_of_two(count + 9'd1) && cmp) begin
          state_next = CONVERT;
          count_next = '0;
        end else if (count + 9'd1 == 9'd128) begin
          state_next     = CONVERT;
          count_next     = '0;
          underflow_next = 1'b1;
        end
      end

      // count + 1 removals are done; the first one back at the start level ends it
      CONVERT:
        if (!cmp || count + 9'd1 == 9'd511) begin
          state_next = DONE;
          count_next = count + 9'd1;
        end

      DONE: begin
        state_next = IDLE;
        count_next = count;
      end

      default: state_next = IDLE;
    endcase
  end

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      count     <= '0;
      exponent  <= '0;
      cal_sel   <= 1'b0;
      underflow <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      exponent  <= exponent_next;
      cal_sel   <= cal_sel_next;
      underflow <= underflow_next;
    end

  assign last_reset_next = (state == RESET && count == 9'(ResetClocks - 2)) ||
                           (state == WAKE && ResetClocks == 1);
  // The drive plate stays at VR through the first CONVERT clock, and the switch
  // drivers return it in that clock's P2, when the summing node sits on VCM with
  // the whole phase to settle. A return at the clock edge, under the last
  // SAMPLE P2, left VCM moving while C4 stored it.
  assign precharge_next  = (state_next == RESET && last_reset_next) || state_next == SAMPLE ||
                           (state_next == CONVERT && state == SAMPLE);
  assign busy_next       = state_next != IDLE;

  // Enables from the next state, so they change with the state
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      pd      <= 1'b1;
      vcm_chg <= 1'b0;
      rst_int <= 1'b0;
      az_en   <= 1'b0;
      az_last <= 1'b0;
      ct_var  <= 1'b1;
      conv    <= 1'b0;
      conv_n  <= 1'b1;
      c1_hold <= 1'b0;
      c1_idle <= 1'b1;
      pre_s   <= 1'b0;
      samp_s  <= 1'b0;
      hold_s  <= 1'b0;
      park_s  <= 1'b1;
      pre_c   <= 1'b0;
      samp_c  <= 1'b0;
      hold_c  <= 1'b0;
      park_c  <= 1'b1;
    end else begin
      pd      <= state_next == IDLE;
      vcm_chg <= state_next == WAKE;
      rst_int <= state_next == WAKE || (state_next == RESET && !last_reset_next);
      az_en   <= state_next == WAKE || state_next == RESET;
      az_last <= state_next == RESET && last_reset_next;
      ct_var  <= state_next != SAMPLE;
      conv    <= state_next == CONVERT;
      conv_n  <= state_next != CONVERT;
      c1_hold <= state_next == RESET || state_next == SAMPLE;
      c1_idle <= !(state_next == RESET || state_next == SAMPLE || state_next == CONVERT);
      pre_s   <= !cal_sel_next && precharge_next;
      samp_s  <= !cal_sel_next && state_next == SAMPLE;
      hold_s  <= !cal_sel_next && busy_next && state_next != SAMPLE;
      park_s  <= cal_sel_next || !busy_next;
      pre_c   <= cal_sel_next && precharge_next;
      samp_c  <= cal_sel_next && state_next == SAMPLE;
      hold_c  <= cal_sel_next && busy_next && state_next != SAMPLE;
      park_c  <= !cal_sel_next || !busy_next;
    end

  // Normalise and register the result
  logic [8:0] mantissa_raw;
  logic [2:0] exponent_raw;
  assign mantissa_raw = count_next;
  assign exponent_raw = exponent_next;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      exp_out  <= '0;
      mant_out <= '0;
      done     <= 1'b0;
      ovf      <= 1'b0;
      unf      <= 1'b0;
    end else begin
      done <= state_next == DONE;
      if (state_next == DONE) begin
        unf <= underflow_next;
        if (mantissa_raw == 9'd511) begin
          mant_out <= 8'd255;
          exp_out  <= exponent_raw;
          ovf      <= 1'b1;
        end else if (mantissa_raw[8] && exponent_raw != 3'd0) begin
          mant_out <= mantissa_raw[8:1];
          exp_out  <= exponent_raw - 3'd1;
          ovf      <= 1'b0;
        end else if (mantissa_raw[8]) begin
          mant_out <= 8'd255;
          exp_out  <= exponent_raw;
          ovf      <= 1'b1;
        end else begin
          mant_out <= mantissa_raw[7:0];
          exp_out  <= exponent_raw;
          ovf      <= 1'b0;
        end
      end
    end

  assign busy = state != IDLE;

  function automatic logic is_power_of_two(input logic [8:0] value);
    return value != 0 && (value & (value - 9'd1)) == 0;
  endfunction

  function automatic logic [2:0] log2(input logic [8:0] value);
    logic [2:0] result;
    result = '0;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if (value[bit_index]) result = 3'(bit_index);
    return result;
  endfunction

endmodule
