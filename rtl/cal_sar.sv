// Successive-approximation search for the wake-up pulse code, run in trial slots after reset.
module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sw,
    input  logic       pass,
    output logic       sw_en,
    output logic       rep_en,
    output logic       strobe,
    output logic [3:0] code,
    output logic       guard,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       clk_en
);

  // SLOT TIMING
  localparam logic [5:0] LAST_CLOCK = 6'd49;  // 50 clocks a trial slot
  localparam logic [5:0] ON_CLOCKS  = 6'd15;
  localparam logic [5:0] STROBE_AT  = 6'd1;   // falling edge inside this clock, 15 ns after sw_en
  localparam logic [5:0] SAMPLE_AT  = 6'd3;   // pass is read at the end of this clock
  localparam logic [5:0] LOAD_AT    = 6'd24;  // next code loaded mid off time

  // PRIME is one unstrobed slot at code 8, so that no trial starts from the power-up state.
  typedef enum logic [2:0] {PRIME, SEARCH, ZERO, FINISH, DONE} state_t;

  state_t     state;
  logic [5:0] cycle;
  logic [5:0] cycle_next;
  logic [1:0] bit_sel;
  logic [3:0] found;        // largest failing code, then the code to apply
  logic       fail_flag;
  logic       sw_en_q;
  logic [3:0] code_q;
  logic [3:0] probe;

  assign cycle_next = (cycle == LAST_CLOCK) ? 6'd0 : cycle + 6'd1;
  assign probe      = 4'b0001 << bit_sel;

  // SLOT COUNTER AND ENABLES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle   <= LAST_CLOCK;
      sw_en_q <= 1'b0;
    end else begin
      cycle   <= cycle_next;
      sw_en_q <= (state != DONE) && (cycle_next < ON_CLOCKS);
    end
  end

  // STROBE
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      strobe <= 1'b0;
    else
      strobe <= sw_en_q && (cycle == STROBE_AT) && (state != PRIME);
  end

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= PRIME;
      bit_sel   <= 2'd3;
      found     <= 4'd0;
      fail_flag <= 1'b0;
      code_q    <= 4'd8;
      cal_done  <= 1'b0;
      cal_fail  <= 1'b0;
    end else if (cycle == SAMPLE_AT) begin
      case (state)
        SEARCH: begin
          // An unknown pass reads as a fail, so the search can only lengthen the pulse.
          if (pass) begin
            if (bit_sel != 2'd0)
              bit_sel <= bit_sel - 2'd1;
            else if (found == 4'd0)
              state <= ZERO;
            else begin
              found <= found + 4'd1;
              state <= FINISH;
            end
          end else if (bit_sel != 2'd0) begin
            found   <= found | probe;
            bit_sel <= bit_sel - 2'd1;
          end else begin
            found     <= (found == 4'd14) ? 4'd15 : found + 4'd2;
            fail_flag <= found == 4'd14;
            state     <= FINISH;
          end
        end
        ZERO: begin
          // written as in SEARCH, so that an unknown pass applies code 1
          if (pass)
            found <= 4'd0;
          else
            found <= 4'd1;
          state <= FINISH;
        end
        default: ;
      endcase
    end else if (cycle == LOAD_AT) begin
      case (state)
        PRIME:  state  <= SEARCH;
        SEARCH: code_q <= found | probe;
        ZERO:   code_q <= 4'd0;
        FINISH: begin
          code_q   <= found;
          cal_done <= 1'b1;
          cal_fail <= fail_flag;
          state    <= DONE;
        end
        default: ;
      endcase
    end
  end

  // OUTPUTS
  assign code   = code_q;
  assign guard  = cal_done;
  assign rep_en = sw_en_q;
  assign sw_en  = cal_done ? sw : sw_en_q;
  assign clk_en = !cal_done;

endmodule
