// trim_ctrl: the one-time trim search of khatrip's falling trip, on the core rail VCCD
// (sky130_fd_sc_hd). It runs once at 27 C with the rail held at 1.62 V and writes nothing
// of its own: the integrator stores the result (fuses) and drives code_in.
//
// Operating code (DR-6): trim = trim_en ? search register : code_in, a combinational mux, so
// the operating code needs no flop and survives reset and rail collapse. trim_en is tied low
// in the product.
// PRESET (DR-5): preset = trim_en AND the preset flop, so it is low whenever trim_en is low,
// whatever the flops hold after power-up.
//
// Search (DR-2, DR-7). It starts only with trim_en, start and the synchronised rdy high; a
// start held high runs one search (a new one needs start low, then high again). Per trial:
// set the trial code, raise PRESET for PRESET_CYCLES cycles (the comparator is forced to
// rail-good and BOD is high), drop it, wait the decision window, then sample the
// synchronised BOD. BOD high: the trial's falling trip is above the 1.62 V rail.
//   1. Successive approximation, MSB first, of the highest code with BOD low: the bit under
//      trial is kept when BOD is low.
//   2. Code 0 is never a trial of step 1, so when step 1 ends at 0 one more trial runs at
//      code 0. BOD high there means even code 0 trips at 1.62 V: the result pins at 0
//      (result 0, err). BOD low there gives result 1.
//   3. Otherwise result = the highest BOD-low code plus one, saturating at 31: the lowest
//      code whose falling trip is at or above 1.62 V. Step 1 ending at 31 means no code
//      reaches 1.62 V: the result pins at 31 (result 31, err).
//   4. Final check against noise at a marginal code: a trial at result + 1 must trip (BOD
//      high) and a trial at result - 2 must not (BOD low); both sit a step or more away from
//      the boundary, where a ~1 mV rms decision noise cannot flip them. The upper trial is
//      skipped when result + 1 > 31 and the lower one when result - 2 < 0. A failed check sets
//      err. The check catches a result two or more codes off; a result one code off passes,
//      which is the quantisation the trip budget already carries.
//   err rises on a failed check, on a pinned result (result 0, or result 31 whether reached
//   or saturated: at either end of the reach one check trial cannot run, and the part is
//   out of the trim's range or on its edge), or when the synchronised rdy falls during a
//   search (the search stops at once; done and err rise; the search register keeps the
//   last trial). done rises when the search ends; done and err hold until the next search
//   starts or rst_n. With trim_en high after done, trim shows the result.
//   trim_en falling during a search stops it without done.
//
// Timing: clk up to 2 MHz. The comparator needs a decision window of >= 8 us after PRESET
// falls; DECISION_CYCLES counts it in clock cycles, and the two BOD synchroniser stages are
// added on top, so the BOD value sampled left the comparator at least DECISION_CYCLES clock
// periods after PRESET fell.
// Default 8 cycles at the 1 MHz clock of the benches (8 us); at 2 MHz set 16.
// PRESET must outlast the comparator's recovery from the not-good state left by the previous
// trial (its hysteresis current is switched off by PRESET and stage 1 settles slowly near
// balance): with 2 us the decision read a trip up to 2 mV above the falling trip, and the
// search chose a code one step low; with 8 us the decision's threshold and the falling trip
// agree within 0.4 mV (tt, 27 C, schematic). PRESET_CYCLES counts >= 8 us: 8 at 1 MHz.
// One trial takes 1 + PRESET_CYCLES + DECISION_CYCLES + SYNC_STAGES cycles (19 us at 1 MHz);
// a search is at most 8 trials (5 bits, the code-0 trial, two checks): ~152 us at 1 MHz.
//
// Integration rule: rst_n, trim_en, start and clk must not depend on BOD, and the die must
// mask BOD from its reset while trim_en is high. A BOD-driven reset would restart the search
// at every trial whose trip is above the rail (every such trial drives BOD high).
// bod and rdy are asynchronous (two-flop synchronisers here); start and code_in are taken
// as synchronous / static; rst_n is asserted asynchronously and should be released
// synchronously by the integrator's reset logic.

`timescale 1ns/1ps

module trim_ctrl #(
    parameter int PRESET_CYCLES   = 8,  // PRESET high time per trial, in clk cycles (>= 8 us)
    parameter int DECISION_CYCLES = 8   // decision window after PRESET falls, in clk cycles
                                        // (>= 8 us: 8 at 1 MHz, 16 at 2 MHz)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_en,
    input  logic       start,
    input  logic [4:0] code_in,
    input  logic       bod,
    input  logic       rdy,
    output logic [4:0] trim,
    output logic       preset,
    output logic       done,
    output logic       err
);

  localparam int SYNC_STAGES = 2;
  localparam int WAIT_CYCLES = DECISION_CYCLES + SYNC_STAGES;
  localparam logic [4:0] CODE_NOMINAL = 5'd16;  // search register after reset (nominal code)
  localparam logic [4:0] CODE_MAX = 5'd31;

  // two-flop synchronisers of the asynchronous analog outputs
  logic [SYNC_STAGES-1:0] bod_sync, rdy_sync;
  logic bod_s, rdy_s;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bod_sync <= '1;  // reset state = brown-out / not ready: the safe reading
      rdy_sync <= '0;
    end else begin
      bod_sync <= {bod_sync[SYNC_STAGES-2:0], bod};
      rdy_sync <= {rdy_sync[SYNC_STAGES-2:0], rdy};
    end
  end
  assign bod_s = bod_sync[SYNC_STAGES-1];
  assign rdy_s = rdy_sync[SYNC_STAGES-1];

  typedef enum logic [1:0] {S_IDLE, S_PRESET, S_WAIT, S_DONE} state_t;
  typedef enum logic [1:0] {P_SAR, P_ZERO, P_CHK_HI, P_CHK_LO} phase_t;

  state_t     state;
  phase_t     phase;
  logic [4:0] search;   // code on TRIM while trim_en is high: the trial, then the result
  logic [4:0] acc;      // successive-approximation register: highest BOD-low code so far
  logic [2:0] bitk;     // bit under trial in P_SAR
  logic [4:0] result;
  logic       pinned;
  logic       chk_fail;
  logic       preset_q;
  logic [7:0] cnt;

  // Combinational outputs (DR-5, DR-6).
  assign trim   = trim_en ? search : code_in;
  assign preset = trim_en & preset_q;

  logic [4:0] trial_sar;
  assign trial_sar = acc | (5'd1 << bitk);

  // What follows a finished decision: the next trial, or the end.
  // Sets next_code/next_phase/next_go (go = start another trial).
  logic [4:0] res_after_sar;
  assign res_after_sar = (acc == CODE_MAX) ? CODE_MAX : acc + 5'd1;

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
      // trim_en low: no search; a running one stops without done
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
          if (!rdy_s) begin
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
          if (!rdy_s) begin
            done  <= 1'b1;
            err   <= 1'b1;
            state <= S_DONE;
          end else if (cnt != 0) begin
            cnt <= cnt - 8'd1;
          end else begin
            // decision: bod_s high = the trial's falling trip is above the rail
            state    <= S_PRESET;  // default: another trial follows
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
                  phase  <= P_ZERO;  // is code 0 itself below the rail?
                  search <= 5'd0;
                end else begin
                  result <= (acc_n == CODE_MAX) ? CODE_MAX : acc_n + 5'd1;
                  pinned <= (acc_n >= CODE_MAX - 5'd1);  // result 31, reached or saturated
                  if (acc_n < CODE_MAX - 5'd1) begin
                    phase  <= P_CHK_HI;
                    search <= acc_n + 5'd2;  // result + 1
                  end else begin
                    phase  <= P_CHK_LO;       // result + 1 > 31: upper check skipped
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
                end else begin               // result - 2 < 0: lower check skipped
                  search   <= result;
                  preset_q <= 1'b0;
                  done     <= 1'b1;
                  err      <= pinned | chk_fail | !bod_s;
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
          if (!start) state <= S_IDLE;  // done and err hold until the next search starts
        end

        default: state <= S_IDLE;
      endcase
    end
  end

endmodule
