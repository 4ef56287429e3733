`default_nettype none

module cal_fsm #(
  parameter int START_PERIODS = 2,
  parameter int LONG_PERIODS = 1,
  parameter int EARLY_PERIODS = 2,
  parameter int LONG_CYCLES = 6,
  parameter int STROBE_CYCLES = 2,
  parameter int READ_CYCLES = 3,
  parameter int HOLD_CYCLES = 2,
  parameter int RESET_CYCLES = 5
) (
  input  wire        clk,
  input  wire        en,
  input  wire        pwm,
  input  wire        cmp,
  output logic       done,
  output logic       analog_en,
  output logic       cp_en,
  output logic       int_rst,
  output logic       long_p,
  output logic       long_n,
  output logic       early,
  output logic       quiet_hi,
  output logic       quiet_lo,
  output logic       strobe,
  output logic       chalf,
  output logic       shalf,
  output logic [4:0] ccode,
  output logic [3:0] scode
);

  typedef enum logic [2:0] {
    IDLE,
    START,
    SETTLE,
    INTEGRATE,
    HOLD,
    COMPARE,
    FINISHED
  } state_t;

  // reset synchronizer: EN low clears everything at once
  logic [1:0] en_sync;
  logic       rst_n;

  always_ff @(posedge clk or negedge en)
    if (!en) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], 1'b1};

  assign rst_n = en_sync[1];

  // pwm and comparator synchronizers
  logic [2:0] pwm_sync;
  logic [1:0] cmp_sync;
  logic       pwm_rise, pwm_fall, pwm_high;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pwm_sync <= 3'b000;
      cmp_sync <= 2'b00;
    end else begin
      pwm_sync <= {pwm_sync[1:0], pwm};
      cmp_sync <= {cmp_sync[0], cmp};
    end

  assign pwm_high = pwm_sync[1];
  assign pwm_rise = pwm_sync[1] & ~pwm_sync[2];
  assign pwm_fall = ~pwm_sync[1] & pwm_sync[2];

  // sequence
  state_t     state;
  logic       slew_search;
  logic [2:0] bit_index;
  logic [2:0] periods;
  logic [4:0] count;
  logic [3:0] compare_count;
  logic [3:0] settle_count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      slew_search   <= 1'b0;
      bit_index     <= 3'd0;
      periods       <= 3'd0;
      count         <= 5'd0;
      compare_count <= 4'd0;
      settle_count  <= 4'd0;
      ccode         <= 5'd0;
      scode         <= 4'd0;
      chalf         <= 1'b0;
      shalf         <= 1'b0;
      done          <= 1'b0;
    end else begin
      if (pwm_rise | pwm_fall)
        count <= 5'd0;
      else if (count != 5'd31)
        count <= count + 5'd1;

      unique case (state)
        IDLE: begin
          state   <= START;
          scode   <= 4'd8;
          periods <= 3'd0;
        end

        // the last start-up period settles the first trial
        START:
          if (pwm_rise) begin
            if (periods == 3'(START_PERIODS - 1)) begin
              state        <= SETTLE;
              bit_index    <= 3'd4;
              ccode        <= 5'b10000;
              settle_count <= 4'd0;
            end
            periods <= periods + 3'd1;
          end

        // integrators held in reset until the windows of this period's falling edge are over
        SETTLE: begin
          if (settle_count != 4'd15)
            settle_count <= settle_count + 4'd1;
          if (!pwm_high && !pwm_fall && count >= 5'd4 && settle_count >= 4'(RESET_CYCLES)) begin
            state   <= INTEGRATE;
            periods <= 3'd0;
          end
        end

        INTEGRATE: begin
          if (pwm_rise)
            periods <= periods + 3'd1;
          if (!pwm_high && !(pwm_rise | pwm_fall)
              && (slew_search ? periods == 3'(EARLY_PERIODS) && count == 5'd2
                              : periods == 3'(LONG_PERIODS) && count == 5'(LONG_CYCLES + 1)))
            state <= HOLD;
        end

        // The integrators keep moving charge from their summing capacitance
        // into C_INT after the last window, so the strobe waits for the next
        // rising edge.
        HOLD:
          if (pwm_high && count == 5'(HOLD_CYCLES)) begin
            state         <= COMPARE;
            compare_count <= 4'd0;
          end

        COMPARE: begin
          compare_count <= compare_count + 4'd1;
          if (compare_count == 4'(STROBE_CYCLES + READ_CYCLES)) begin
            settle_count <= 4'd0;
            state        <= SETTLE;
            if (!slew_search) begin
              ccode[bit_index] <= cmp_sync[1];
              if (bit_index == 3'd0) begin
                chalf       <= 1'b1;
                slew_search <= 1'b1;
                bit_index   <= 3'd3;
              end else begin
                ccode[bit_index - 3'd1] <= 1'b1;
                bit_index <= bit_index - 3'd1;
              end
            end else begin
              scode[bit_index[1:0]] <= cmp_sync[1];
              if (bit_index == 3'd0) begin
                shalf <= 1'b1;
                done  <= 1'b1;
                state <= FINISHED;
              end else begin
                scode[bit_index[1:0] - 2'd1] <= 1'b1;
                bit_index <= bit_index - 3'd1;
              end
            end
          end
        end

        FINISHED: ;

        default: state <= IDLE;
      endcase
    end

  // registered controls to the analog side
  logic in_long, in_window;

  assign in_long   = state == INTEGRATE && !slew_search && periods != 3'd0;
  assign in_window = in_long && count < 5'(LONG_CYCLES) && !(pwm_rise | pwm_fall);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      analog_en <= 1'b0;
      cp_en     <= 1'b0;
      int_rst   <= 1'b1;
      long_p    <= 1'b0;
      long_n    <= 1'b0;
      early     <= 1'b0;
      quiet_hi  <= 1'b1;
      quiet_lo  <= 1'b1;
      strobe    <= 1'b0;
    end else begin
      analog_en <= state != IDLE && state != FINISHED;
      cp_en     <= state != IDLE;
      int_rst   <= state != INTEGRATE && state != HOLD && state != COMPARE;
      long_p    <= in_window && pwm_high;
      long_n    <= in_window && !pwm_high;
      early     <= state == INTEGRATE && slew_search;
      strobe    <= state == COMPARE && compare_count < 4'(STROBE_CYCLES);

      // Each request covers its own half period only, so the pwm gate in the
      // window block opens the sense switch at the real edge, before the
      // synchronizer has seen it.
      if (state == FINISHED) begin
        quiet_hi <= 1'b1;
        quiet_lo <= 1'b1;
      end else if (pwm_rise | pwm_fall) begin
        quiet_hi <= 1'b0;
        quiet_lo <= 1'b0;
      end else if (count >= 5'd1 && !(in_long && count < 5'(LONG_CYCLES))) begin
        if (pwm_high) quiet_hi <= 1'b1;
        else          quiet_lo <= 1'b1;
      end
    end

endmodule

`default_nettype wire
