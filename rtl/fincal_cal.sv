// Calibration sequencer of FINCAL. When en rises it gives the replica and comparator 8 cycles
// to power up, then searches the 6-bit duty code from the MSB, each trial being 4 reset, 16 ramp
// and 1 strobe cycles, and clears a bit when the ramp passed its threshold. The code is then held
// and the replica and comparator power down. They stay on, in reset, while en is low, because the
// replica OTA's slow CM path needs microseconds to settle after a power-down; rep_wake has the
// replica short its slow nodes from then until the first trial's ramp.
module fincal_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       comp,
    input  logic       cal_bypass,
    input  logic [5:0] code_in,
    output logic [5:0] code,
    output logic       rep_rst,
    output logic       rep_int,
    output logic       rep_wake,
    output logic       strobe,
    output logic       cal_pd,
    output logic       cal_done
);

  localparam int POWER_UP_CYCLES = 8;
  localparam int RESET_CYCLES = 4;
  localparam int RAMP_CYCLES = 16;

  typedef enum logic [2:0] {IDLE, POWER_UP, RESET, RAMP, STROBE, DONE} state_t;

  state_t     state;
  logic [4:0] count;
  logic [2:0] bit_index;
  logic [5:0] trial;
  logic [5:0] kept;
  logic       enabled;
  logic       en_meta;

  // en is asynchronous: reset at once, leave reset two clocks later
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      enabled <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      enabled <= en_meta;
    end
  end

  // strobe from the falling edge, half a cycle after the ramp stops
  always_ff @(negedge clk or negedge enabled) begin
    if (!enabled) strobe <= 1'b0;
    else strobe <= state == STROBE;
  end

  // comp high: the ramp passed its threshold, so the trial bit goes
  assign kept = trial & ~(comp ? 6'd1 << bit_index : 6'd0);

  always_ff @(posedge clk or negedge enabled) begin
    if (!enabled) begin
      state     <= IDLE;
      count     <= '0;
      bit_index <= '0;
      trial     <= '0;
    end else begin
      case (state)
        IDLE: begin
          state <= POWER_UP;
          count <= 5'(POWER_UP_CYCLES - 1);
        end

        POWER_UP, RESET, RAMP: begin
          if (count != 0) begin
            count <= count - 5'd1;
          end else if (state == POWER_UP) begin
            state     <= RESET;
            count     <= 5'(RESET_CYCLES - 1);
            bit_index <= 3'd5;
            trial     <= 6'b100000;
          end else if (state == RESET) begin
            state <= RAMP;
            count <= 5'(RAMP_CYCLES - 1);
          end else begin
            state <= STROBE;
          end
        end

        STROBE: begin
          if (bit_index != 0) begin
            trial     <= kept | 6'd1 << (bit_index - 3'd1);
            bit_index <= bit_index - 3'd1;
            state     <= RESET;
            count     <= 5'(RESET_CYCLES - 1);
          end else begin
            trial <= kept;
            state <= DONE;
          end
        end

        default: state <= DONE;
      endcase
    end
  end

  assign code     = cal_bypass ? code_in : trial;
  // the replica's reset ends one cycle early, so its preset charge settles before the ramp
  assign rep_rst  = state == IDLE || state == POWER_UP || (state == RESET && count != 0);
  assign rep_int  = state == RAMP;
  assign rep_wake = state == IDLE || state == POWER_UP || (state == RESET && bit_index == 3'd5);
  assign cal_pd   = cal_bypass || state == DONE;
  assign cal_done = cal_bypass || state == DONE;

endmodule
