// Binary trim search of the falling trip, on the core rail.

`timescale 1ns/1ps

module trim_ctrl #(
    parameter int PRESET_CYCLES   = 8,  // PRESET high time, >= 8 us
    parameter int DECISION_CYCLES = 8   // >= 8 us after PRESET falls, 16 at 2 MHz
) (
    input  logic       clk,
    input  logic       rst_n,    // must not follow BOD
    input  logic       trim_en,
    input  logic       start,
    input  logic [4:0] code_in,
    input  logic       bod,      // asynchronous
    input  logic       rdy,      // asynchronous
    output logic [4:0] trim,
    output logic       preset,
    output logic       done,
    output logic       err
);

  localparam int SYNC_STAGES = 2;
  localparam int WAIT_CYCLES = DECISION_CYCLES + SYNC_STAGES;  // window plus BOD synchroniser
  localparam logic [4:0] CODE_NOMINAL = 5'd16;
  localparam logic [4:0] CODE_MAX = 5'd31;

  // SYNCHRONISERS
  logic [SYNC_STAGES-1:0] bod_sync, rdy_sync;
  logic bod_s, rdy_s;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bod_sync <= '1;  // brown-out and not ready in reset
      rdy_sync <= '0;
    end else begin
      bod_sync <= {bod_sync[SYNC_STAGES-2:0], bod};
      rdy_sync <= {rdy_sync[SYNC_STAGES-2:0], rdy};
    end
  end
  assign bod_s = bod_sync[SYNC_STAGES-1];
  assign rdy_s = rdy_sync[SYNC_STAGES-1];

  // SEARCH STATE
  typedef enum logic [1:0] {S_IDLE, S_PRESET, S_WAIT, S_DONE} state_t;
  typedef enum logic [1:0] {P_SAR, P_ZERO, P_CHK_HI, P_CHK_LO} phase_t;

  state_t     state;
  phase_t     phase;
  logic [4:0] search;   // trial, then result, on TRIM
  logic [4:0] acc;      // highest BOD-low code so far
  logic [2:0] bitk;     // bit under trial
  logic [4:0] result;
  logic       pinned;
  logic       chk_fail;
  logic       preset_q;
  logic [7:0] cnt;

  // OUTPUTS
  // TRIM and PRESET are gated by trim_en without a flop, because the operating code must
  // survive reset and PRESET must stay low whatever the flops hold after power-up.
  assign trim   = trim_en ? search : code_in;
  assign preset = trim_en & preset_q;

  // SEARCH
  logic [4:0] trial_sar;
  assign trial_sar = acc | (5'd1 << bitk);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_IDLE;
      phase    <= P_SAR;
      search   <= CODE_NOMINAL;
      acc      <= '0;
      bitk     <= 3'd4;
      result   <= '0;
      pinned   <= 1'b0;
      chk_fail <= 1'b0;
      preset_q <= 1'b0;
      cnt      <= '0;
      done     <= 1'b0;
      err      <= 1'b0;
    end else if (!trim_en) begin
      // trim_en low: stop without done
      if (state != S_DONE) state <= S_IDLE;
      preset_q <= 1'b0;
    end else begin
      case (state)
        S_IDLE: begin
          if (start && rdy_s) begin
            phase    <= P_SAR;
            bitk     <= 3'd4;
            acc      <= '0;
            pinned   <= 1'b0;
            chk_fail <= 1'b0;
            done     <= 1'b0;
            err      <= 1'b0;
            search   <= 5'b10000;  // first trial: MSB
            preset_q <= 1'b1;
            cnt      <= 8'(PRESET_CYCLES - 1);
            state    <= S_PRESET;
          end
        end

        S_PRESET: begin
          if (!rdy_s) begin  // RDY lost
            preset_q <= 1'b0;
            done     <= 1'b1;
            err      <= 1'b1;
            state    <= S_DONE;
          end else if (cnt == 0) begin
            preset_q <= 1'b0;
            cnt      <= 8'(WAIT_CYCLES - 1);
            state    <= S_WAIT;
          end else begin
            cnt <= cnt - 8'd1;
          end
        end

        S_WAIT: begin
          if (!rdy_s) begin  // RDY lost
            done  <= 1'b1;
            err   <= 1'b1;
            state <= S_DONE;
          end else if (cnt != 0) begin
            cnt <= cnt - 8'd1;
          end else begin
            // decision, BOD high when the trial trips above the rail
            state    <= S_PRESET;
            preset_q <= 1'b1;
            cnt      <= 8'(PRESET_CYCLES - 1);
            case (phase)
              P_SAR: begin
                logic [4:0] acc_n;
                acc_n = bod_s ? acc : trial_sar;
                acc <= acc_n;
                if (bitk != 0) begin
                  bitk   <= bitk - 3'd1;
                  search <= acc_n | (5'd1 << (bitk - 3'd1));
                end else if (acc_n == 5'd0) begin
                  phase  <= P_ZERO;  // code 0 is never a SAR trial
                  search <= 5'd0;
                end else begin
                  result <= (acc_n == CODE_MAX) ? CODE_MAX : acc_n + 5'd1;
                  pinned <= (acc_n >= CODE_MAX - 5'd1);  // result 31, reached or saturated
                  if (acc_n < CODE_MAX - 5'd1) begin
                    phase  <= P_CHK_HI;
                    search <= acc_n + 5'd2;  // result + 1
                  end else begin
                    phase  <= P_CHK_LO;       // no result + 1 above 31
                    search <= ((acc_n == CODE_MAX) ? CODE_MAX : acc_n + 5'd1) - 5'd2;
                  end
                end
              end
              P_ZERO: begin
                result <= bod_s ? 5'd0 : 5'd1;
                pinned <= bod_s;
                phase  <= P_CHK_HI;
                search <= bod_s ? 5'd1 : 5'd2;  // result + 1
              end
              P_CHK_HI: begin
                if (!bod_s) chk_fail <= 1'b1;  // result + 1 must trip
                if (result >= 5'd2) begin
                  phase  <= P_CHK_LO;
                  search <= result - 5'd2;
                end else begin               // no result - 2 below 0
                  search   <= result;
                  preset_q <= 1'b0;
                  done     <= 1'b1;
                  err      <= pinned | chk_fail | !bod_s;  // chk_fail misses this trial
                  state    <= S_DONE;
                end
              end
              P_CHK_LO: begin
                search   <= result;
                preset_q <= 1'b0;
                done     <= 1'b1;
                err      <= pinned | chk_fail | bod_s;  // result - 2 must not trip
                state    <= S_DONE;
              end
            endcase
          end
        end

        S_DONE: begin
          if (!start) state <= S_IDLE;  // done and err held until the next start
        end

        default: state <= S_IDLE;
      endcase
    end
  end

endmodule
