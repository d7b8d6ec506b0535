// Start-up sequence, amplitude trim, band search and lock detector of the PLL.
module pll_sequencer #(
  parameter int START_CYCLES   = 192,
  parameter int TRIM_WAIT      = 16,
  parameter int BAND_WAIT      = 16,
  parameter int COUNT_CYCLES   = 128,
  parameter int LOCK_CYCLES    = 256,
  parameter int SETTLE_WINDOWS = 8,
  parameter int TRACK_FILTER   = 64,
  parameter int TRACK_HOLD     = 4096
) (
  input  logic       clk,
  input  logic       reset_n,

  // CONTROL
  input  logic       enable,
  input  logic       manual_band,
  input  logic       manual_trim,
  input  logic [3:0] override_band,
  input  logic [4:0] override_trim,
  input  logic       amp_clear,
  input  logic       track_off,
  input  logic       track_clear,

  // SYNCHRONISED INPUTS
  input  logic       amp_low,
  input  logic [9:0] fb_count,
  input  logic       phase_wide,
  input  logic       vctrl_high,
  input  logic       vctrl_low,

  // ANALOG CONTROLS
  output logic [3:0] band,
  output logic [4:0] trim,
  output logic       en,
  output logic       start,
  output logic       preset,
  output logic       pump_en,
  output logic       divider_rst_b,
  output logic       lock_clear,

  // STATUS
  output logic       locked,
  output logic       cal_fail,
  output logic       amp_low_flag,
  output logic       track_limit,
  output logic [3:0] state_code,
  output logic [9:0] last_count
);

  typedef enum logic [3:0] {
    OFF     = 4'd0,
    START   = 4'd1,
    TRIM0   = 4'd2,
    SEARCH  = 4'd3,
    TRIM    = 4'd4,
    RECOUNT = 4'd5,
    SETTLE  = 4'd6,
    LOCKED  = 4'd7,
    FAIL    = 4'd8
  } state_t;

  typedef enum logic [1:0] {
    WAIT   = 2'd0,
    COUNT  = 2'd1,
    CHOOSE = 2'd2
  } step_t;

  localparam logic [9:0] TARGET    = 10'd256;
  localparam logic [9:0] TOLERANCE = 10'd2;
  localparam logic [4:0] TRIM_TOP  = 5'd31;
  localparam logic [4:0] TRIM_BACK = 5'd4;
  localparam logic [3:0] BAND_MID  = 4'd8;

  // The feedback gives about two edges a cycle, so 8 cycles without one is a stopped oscillator.
  localparam logic [3:0] DEAD_CYCLES = 4'd8;

  localparam logic [8:0] START_LOAD  = 9'(START_CYCLES - 1);
  localparam logic [8:0] TRIM_LOAD   = 9'(TRIM_WAIT - 1);
  localparam logic [8:0] BAND_LOAD   = 9'(BAND_WAIT - 1);
  localparam logic [8:0] COUNT_LOAD  = 9'(COUNT_CYCLES - 1);
  localparam logic [8:0] LOCK_LOAD   = 9'(LOCK_CYCLES - 1);
  localparam logic [10:0] SETTLE_LAST = 11'(SETTLE_WINDOWS * LOCK_CYCLES - 1);
  localparam logic [6:0]  TRACK_LAST  = 7'(TRACK_FILTER - 1);
  localparam logic [12:0] TRACK_LOAD  = 13'(TRACK_HOLD - 1);

  // The clear register and the two synchroniser flops put three cycles between a window's clear
  // and the first phase_wide that it can have reset.
  localparam logic [8:0] WATCH_FROM = LOCK_LOAD - 9'd3;

  state_t     state;
  step_t      step;
  logic [8:0] timer;
  logic       first_step;
  logic [4:0] trim_code;
  logic [4:0] trim0_code;
  logic [3:0] band_code;
  logic [9:0] fb_start;

  // overrides taken at state entry
  state_t     state_previous;
  logic       held_manual_band;
  logic       held_manual_trim;
  logic [3:0] held_band;
  logic [4:0] held_trim;

  // restart after a supply event
  logic       lost;
  logic [3:0] fb_idle;

  // band search
  logic [3:0] trial;
  logic       kept_valid;
  logic       rejected_valid;
  logic       zero_pending;
  logic [3:0] kept_band;
  logic [3:0] rejected_band;
  logic [9:0] kept_count;
  logic [9:0] rejected_count;

  // recount
  logic       neighbour_phase;
  logic       step_up;
  logic [3:0] base_band;
  logic [9:0] band_count;

  // lock detector
  logic       released;
  logic       moved;
  logic       wide_seen;
  logic [10:0] settle_cycles;
  logic [8:0] cycle_count;
  logic [9:0] fb_previous;
  logic [9:0] reference_difference;

  // band tracking
  logic        track_up;
  logic [6:0]  track_count;
  logic [12:0] track_hold;

  // DERIVED VALUES
  function automatic logic [9:0] distance(input logic [9:0] count);
    distance = (count >= TARGET) ? count - TARGET : TARGET - count;
  endfunction

  logic [9:0] measured;
  logic       too_fast;
  logic       timer_done;
  logic       count_done;
  logic [9:0] difference;
  logic [9:0] deviation;
  logic       drifted;
  logic       wide_now;
  logic       use_kept;
  logic [3:0] chosen_band;
  logic [9:0] chosen_count;
  logic [3:0] next_trial_band;
  logic       entered;
  logic       state_manual_band;
  logic       state_manual_trim;
  logic [3:0] state_band;
  logic [4:0] state_trim;
  logic       fb_dead;
  logic       restart;
  logic       window_out;
  logic       track_step;
  logic       track_end;

  assign measured   = fb_count - fb_start;
  assign too_fast   = measured >= TARGET;
  assign timer_done = timer == '0;
  assign count_done = timer_done && step == COUNT;

  // reference count is two per logic cycle
  assign difference = {cycle_count, 1'b0} - fb_count;
  assign deviation  = difference - reference_difference;
  assign drifted    = !(deviation == 10'd0 || deviation == 10'd1 || deviation == 10'h3ff);
  assign wide_now   = phase_wide && timer <= WATCH_FROM;

  assign use_kept     = !rejected_valid || (kept_valid && distance(kept_count) <= distance(rejected_count));
  assign chosen_band  = use_kept ? kept_band : rejected_band;
  assign chosen_count = use_kept ? kept_count : rejected_count;

  assign next_trial_band = (too_fast ? band_code : band_code & ~trial) | (trial >> 1);

  // A state reads the bus's overrides in its first cycle and holds them to its end, so a write
  // never moves band or trim inside a count window.
  assign entered           = state != state_previous;
  assign state_manual_band = entered ? manual_band : held_manual_band;
  assign state_manual_trim = entered ? manual_trim : held_manual_trim;
  assign state_band        = entered ? override_band : held_band;
  assign state_trim        = entered ? override_trim : held_trim;

  // Once lock is lost, dead feedback means a supply event, which a new search cannot mend.
  assign fb_dead = fb_idle == DEAD_CYCLES;
  assign restart = lost && fb_dead && state != START && state != FAIL;

  // A control voltage above the window asks for a higher frequency, which is a lower band code.
  assign window_out = vctrl_high ^ vctrl_low;
  assign track_step = state == LOCKED && locked && !track_off && !state_manual_band && track_hold == '0
                      && window_out && track_count == TRACK_LAST && track_up == vctrl_low;
  assign track_end  = track_up ? band_code == 4'd15 : band_code == 4'd0;

  // SEQUENCER
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state                <= OFF;
      step                 <= WAIT;
      timer                <= '0;
      first_step           <= 1'b1;
      trim_code            <= TRIM_TOP;
      trim0_code           <= TRIM_TOP;
      band_code            <= BAND_MID;
      fb_start             <= '0;
      state_previous       <= OFF;
      held_manual_band     <= 1'b0;
      held_manual_trim     <= 1'b0;
      held_band            <= BAND_MID;
      held_trim            <= TRIM_TOP;
      lost                 <= 1'b0;
      fb_idle              <= '0;
      amp_low_flag         <= 1'b0;
      track_limit          <= 1'b0;
      track_up             <= 1'b0;
      track_count          <= '0;
      track_hold           <= '0;
      trial                <= 4'b1000;
      kept_valid           <= 1'b0;
      rejected_valid       <= 1'b0;
      zero_pending         <= 1'b0;
      kept_band            <= '0;
      rejected_band        <= '0;
      kept_count           <= '0;
      rejected_count       <= '0;
      neighbour_phase      <= 1'b0;
      step_up              <= 1'b0;
      base_band            <= '0;
      band_count           <= '0;
      released             <= 1'b0;
      moved                <= 1'b0;
      wide_seen            <= 1'b0;
      lock_clear           <= 1'b0;
      settle_cycles        <= '0;
      cycle_count          <= '0;
      fb_previous          <= '0;
      reference_difference <= '0;
      locked               <= 1'b0;
      cal_fail             <= 1'b0;
      last_count           <= '0;
    end else begin
      cycle_count <= cycle_count + 1'b1;
      fb_previous <= fb_count;
      lock_clear  <= 1'b0;
      if (timer != '0) timer <= timer - 1'b1;

      state_previous   <= state;
      held_manual_band <= state_manual_band;
      held_manual_trim <= state_manual_trim;
      held_band        <= state_band;
      held_trim        <= state_trim;

      if (fb_count != fb_previous) fb_idle <= '0;
      else if (!fb_dead)           fb_idle <= fb_idle + 1'b1;

      // amplitude warning, set while locked and cleared by a write of 1
      if (!enable)                          amp_low_flag <= 1'b0;
      else if (state == LOCKED && amp_low)  amp_low_flag <= 1'b1;
      else if (amp_clear)                   amp_low_flag <= 1'b0;

      // band tracking, one step towards the middle once the window has held TRACK_FILTER cycles
      // The hold after a step outlasts the bank's slewed transition, which moves the frequency
      // only once its drives pass mid-rail.
      if (state != LOCKED || track_off) begin
        track_count <= '0;
        track_hold  <= '0;
      end else if (track_hold != '0) begin
        track_count <= '0;
        track_hold  <= track_hold - 1'b1;
      end else if (!window_out || track_up != vctrl_low) begin
        track_count <= '0;
        track_up    <= vctrl_low;
      end else if (track_step) begin
        track_count <= '0;
        track_hold  <= TRACK_LOAD;
      end else begin
        track_count <= track_count + 1'b1;
      end

      if (!enable)                      track_limit <= 1'b0;
      else if (track_step && track_end) track_limit <= 1'b1;
      else if (track_clear)             track_limit <= 1'b0;

      // window count of feedback edges
      if (state == SEARCH || state == RECOUNT) begin
        if (step == WAIT && timer_done) begin
          fb_start <= fb_count;
          step     <= COUNT;
          timer    <= COUNT_LOAD;
        end
        if (count_done) last_count <= measured;
      end

      if (!enable) begin
        state    <= OFF;
        locked   <= 1'b0;
        cal_fail <= 1'b0;
        lost     <= 1'b0;
      end else if (restart) begin
        state     <= START;
        timer     <= START_LOAD;
        trim_code <= TRIM_TOP;
        band_code <= BAND_MID;
      end else begin
        case (state)
          OFF: begin
            state      <= START;
            timer      <= START_LOAD;
            trim_code  <= TRIM_TOP;
            band_code  <= BAND_MID;
          end

          // After a supply event START holds while the feedback is dead, and its cycles count from
          // the first feedback edge back, so that TRIM0 never judges a stopped oscillator.
          START: begin
            if (lost && fb_dead) begin
              timer <= START_LOAD;
            end else if (timer_done) begin
              state      <= TRIM0;
              timer      <= TRIM_LOAD;
              first_step <= 1'b1;
            end
          end

          // trim down from the start code until amp_low, then back off one code
          TRIM0, TRIM: begin
            if (state_manual_trim || (timer_done && (amp_low || trim_code == '0))) begin
              if (!state_manual_trim && amp_low && first_step) begin
                state    <= FAIL;
                cal_fail <= 1'b1;
              end else if (state == TRIM0) begin
                state          <= SEARCH;
                trim0_code     <= state_manual_trim ? state_trim : (amp_low ? trim_code + 1'b1 : trim_code);
                trial          <= 4'b1000;
                band_code      <= BAND_MID;
                kept_valid     <= 1'b0;
                rejected_valid <= 1'b0;
                zero_pending   <= 1'b0;
                step           <= WAIT;
                timer          <= BAND_LOAD;
              end else begin
                state           <= RECOUNT;
                neighbour_phase <= 1'b0;
                step            <= WAIT;
                timer           <= BAND_LOAD;
              end
              if (!state_manual_trim && amp_low) trim_code <= trim_code + 1'b1;
            end else if (timer_done) begin
              trim_code  <= trim_code - 1'b1;
              timer      <= TRIM_LOAD;
              first_step <= 1'b0;
            end
          end

          // binary search at the TRIM0 code, higher code is lower frequency
          SEARCH: begin
            if (state_manual_band || step == CHOOSE) begin
              if (!state_manual_band) band_code <= chosen_band;
              if (!state_manual_band && distance(chosen_count) > TOLERANCE) begin
                state    <= FAIL;
                cal_fail <= 1'b1;
              end else begin
                state      <= TRIM;
                trim_code  <= (trim0_code > TRIM_TOP - TRIM_BACK) ? TRIM_TOP : trim0_code + TRIM_BACK;
                timer      <= TRIM_LOAD;
                first_step <= 1'b1;
              end
            end else if (count_done) begin
              if (zero_pending) begin
                kept_valid <= 1'b1;
                kept_band  <= '0;
                kept_count <= measured;
                step       <= CHOOSE;
              end else begin
                if (too_fast) begin
                  kept_valid <= 1'b1;
                  kept_band  <= band_code;
                  kept_count <= measured;
                end else begin
                  rejected_valid <= 1'b1;
                  rejected_band  <= band_code;
                  rejected_count <= measured;
                end
                if (trial != 4'b0001) begin
                  trial     <= trial >> 1;
                  band_code <= next_trial_band;
                  step      <= WAIT;
                  timer     <= BAND_LOAD;
                end else if (!kept_valid && !too_fast) begin
                  zero_pending <= 1'b1;
                  band_code    <= '0;
                  step         <= WAIT;
                  timer        <= BAND_LOAD;
                end else begin
                  step <= CHOOSE;
                end
              end
            end
          end

          // the chosen band and its neighbours towards the target at the new trim
          RECOUNT: begin
            if (step == CHOOSE) begin
              if (!state_manual_band && distance(band_count) > TOLERANCE) begin
                state    <= FAIL;
                cal_fail <= 1'b1;
              end else begin
                state    <= SETTLE;
                released <= 1'b0;
              end
            end else if (state_manual_band) begin
              step <= CHOOSE;
            end else if (count_done) begin
              if (!neighbour_phase) begin
                band_count <= measured;
                step_up    <= too_fast;
                base_band  <= band_code;
                if (measured == TARGET || (too_fast && band_code == 4'd15) || (!too_fast && band_code == 4'd0)) begin
                  step <= CHOOSE;
                end else begin
                  neighbour_phase <= 1'b1;
                  band_code       <= too_fast ? band_code + 1'b1 : band_code - 1'b1;
                  step            <= WAIT;
                  timer           <= BAND_LOAD;
                end
              end else if (distance(measured) < distance(band_count)) begin
                band_count <= measured;
                base_band  <= band_code;
                if (too_fast == step_up && measured != TARGET
                    && !(step_up && band_code == 4'd15) && !(!step_up && band_code == 4'd0)) begin
                  band_code <= step_up ? band_code + 1'b1 : band_code - 1'b1;
                  step      <= WAIT;
                  timer     <= BAND_LOAD;
                end else begin
                  step <= CHOOSE;
                end
              end else begin
                band_code <= base_band;
                step      <= CHOOSE;
              end
            end
          end

          // Preset is released after a feedback edge, then 512-cycle windows of the difference, each
          // opened by a clear of the phase window. A wide phase starts the next window at once, so
          // the pull-in after release costs less than a whole window.
          SETTLE: begin
            if (!released) begin
              if (fb_count != fb_previous) begin
                released             <= 1'b1;
                settle_cycles        <= '0;
                moved                <= 1'b0;
                lock_clear           <= 1'b1;
                timer                <= LOCK_LOAD;
                reference_difference <= difference;
              end
            end else begin
              settle_cycles <= settle_cycles + 1'b1;
              if (timer_done && !moved && !drifted && !wide_now) begin
                state                <= LOCKED;
                locked               <= 1'b1;
                lost                 <= 1'b0;
                wide_seen            <= 1'b0;
                lock_clear           <= 1'b1;
                timer                <= LOCK_LOAD;
                reference_difference <= difference;
              end else if (settle_cycles == SETTLE_LAST) begin
                state    <= FAIL;
                cal_fail <= 1'b1;
              end else if (timer_done || wide_now) begin
                moved                <= 1'b0;
                lock_clear           <= 1'b1;
                timer                <= LOCK_LOAD;
                reference_difference <= difference;
              end else if (drifted) begin
                moved <= 1'b1;
              end
            end
          end

          // The stored difference is kept for as long as lock lasts. A wide phase only lowers the
          // flag until a clean window, because the loop can ride out a transient that a new
          // search would turn into a long outage. amp_low only sets its status flag here.
          LOCKED: begin
            if (drifted) begin
              locked         <= 1'b0;
              lost           <= 1'b1;
              state          <= SEARCH;
              trim_code      <= trim0_code;
              trial          <= 4'b1000;
              band_code      <= BAND_MID;
              kept_valid     <= 1'b0;
              rejected_valid <= 1'b0;
              zero_pending   <= 1'b0;
              step           <= WAIT;
              timer          <= BAND_LOAD;
            end else begin
              if (track_step && !track_end)
                band_code <= track_up ? band_code + 1'b1 : band_code - 1'b1;
              if (timer_done) begin
                locked     <= !wide_seen && !wide_now;
                wide_seen  <= 1'b0;
                lock_clear <= 1'b1;
                timer      <= LOCK_LOAD;
              end else if (wide_now) begin
                locked    <= 1'b0;
                wide_seen <= 1'b1;
              end
            end
          end

          FAIL: begin
            cal_fail <= 1'b1;
          end

          default: begin
            state <= FAIL;
          end
        endcase
      end
    end
  end

  // REGISTERED OUTPUTS
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      band          <= BAND_MID;
      trim          <= TRIM_TOP;
      en            <= 1'b0;
      start         <= 1'b0;
      preset        <= 1'b1;
      pump_en       <= 1'b0;
      divider_rst_b <= 1'b0;
    end else begin
      band          <= state_manual_band ? state_band : band_code;
      trim          <= state_manual_trim ? state_trim : trim_code;
      en            <= state != OFF;
      start         <= state == START;
      preset        <= !((state == SETTLE && released) || state == LOCKED);
      pump_en       <= state != OFF;
      divider_rst_b <= state != OFF;
    end
  end

  assign state_code = state;

endmodule
