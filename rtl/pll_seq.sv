`timescale 1ns/1ps

// Start-up sequencer, and the only driver of the pins to pll_core. It steps OFF, BIAS, CAL, LOCKING, LOCKED, where
// CAL runs the band search (or loads the override band) and then holds the middle tap for 32 cycles with the pumps
// on before LOCKING releases the preset and the detector's reset. It also runs the frequency monitor for the search and the self-test,
// one count a request, with done and count treated as asynchronous.
module pll_seq (
  input  logic       clk,
  input  logic       rst_n,

  // registers
  input  logic       enable,
  input  logic       band_override,
  input  logic [1:0] override_band,
  input  logic       out_en_request,
  input  logic       cal_start,
  input  logic       ratio_changed,
  output logic       cal_begin,
  output logic       cal_done_set,
  output logic       cal_fail_set,
  output logic [9:0] last_count,

  // lock detector and reference monitor
  input  logic       lock,
  input  logic       settled,
  input  logic       ref_lost,
  output logic       lockdet_run,
  output logic       refmon_run,
  output logic       locked_state,
  output logic       pfd_hold,

  // self-test
  output logic       in_locking,
  output logic       cal_held,

  // band search
  output logic       cal_search_start,
  output logic       cal_search_stop,
  input  logic       cal_finished,
  input  logic       cal_failed,
  input  logic [1:0] cal_best_band,
  input  logic [1:0] cal_band,
  input  logic [1:0] cal_preset,

  // monitor requests and results
  input  logic       measure_request,
  output logic       measure_done,
  output logic       measure_timeout,

  // pll_core
  input  logic [9:0] count,
  input  logic       done,
  output logic [1:0] band,
  output logic [1:0] preset,
  output logic       en,
  output logic       cp_en,
  output logic       out_en,
  output logic       div_rst,
  output logic       pfd_rst,
  output logic       ir_fast,
  output logic       mon_start,
  output logic       mon_rst
);

  localparam int BIAS_CYCLES     = 32;
  localparam int SETTLE_CYCLES   = 32;
  localparam int ACQUIRE_CYCLES  = 1024;
  localparam int RELOCK_CYCLES   = 256;
  localparam int EN_HOLD_CYCLES  = 4;
  localparam int MONITOR_TIMEOUT = 128;
  localparam int RELEASE_CYCLES  = 4;
  localparam int PUMP_WARMUP_CYCLES = 12;

  localparam logic [1:0] PRESET_OFF    = 2'b00;
  localparam logic [1:0] PRESET_MIDDLE = 2'b10;

  typedef enum logic [2:0] {OFF, BIAS, CAL_SEARCH, CAL_SETTLE, CAL_FAIL, LOCKING, LOCKED} state_t;

  state_t     state, state_next;
  logic [9:0] timer;
  logic       relock, relock_next;
  logic [1:0] band_in_use, band_in_use_next;
  logic       cal_entry, hold_timer;
  logic [2:0] en_hold;
  logic       pfd_rst_request;
  logic       restart_request;
  logic       loop_closed_next;
  logic       pumps_on_next;
  logic [3:0] pump_warmup;
  logic       acquired;

  assign restart_request = cal_start || ratio_changed;

  // next state
  always_comb begin
    state_next       = state;
    relock_next      = relock;
    band_in_use_next = band_in_use;
    cal_entry        = 1'b0;
    hold_timer       = 1'b0;

    if (!enable)
      state_next = OFF;
    else begin
      case (state)
        OFF:
          state_next = BIAS;

        BIAS:
          if (timer == 10'(BIAS_CYCLES - 1))
            cal_entry = 1'b1;

        CAL_SEARCH:
          if (ref_lost || restart_request)
            cal_entry = 1'b1;
          else if (cal_finished) begin
            if (cal_failed)
              state_next = CAL_FAIL;
            else begin
              state_next       = CAL_SETTLE;
              band_in_use_next = cal_best_band;
            end
          end

        CAL_SETTLE:
          if (ref_lost || restart_request)
            cal_entry = 1'b1;
          else if (timer == 10'(SETTLE_CYCLES - 1)) begin
            state_next  = LOCKING;
            relock_next = 1'b0;
          end

        CAL_FAIL:
          if (restart_request)
            cal_entry = 1'b1;

        LOCKING:
          if (restart_request)
            cal_entry = 1'b1;
          else if (ref_lost) begin
            relock_next = 1'b1;
            hold_timer  = 1'b1;
          end else if (lock)
            state_next = LOCKED;
          else if (timer == (relock ? 10'(RELOCK_CYCLES - 1) : 10'(ACQUIRE_CYCLES - 1)))
            cal_entry = 1'b1;

        LOCKED:
          if (restart_request)
            cal_entry = 1'b1;
          else if (ref_lost || !lock) begin
            state_next  = LOCKING;
            relock_next = 1'b1;
          end

        default:
          state_next = OFF;
      endcase
    end

    // The override skips the search. Its settle lasts the usual 32 cycles, because ir_fast bypasses the I_R
    // filter through CAL and I_R reaches the override band's value within about 200 ns.
    if (cal_entry && band_override) begin
      state_next       = CAL_SETTLE;
      band_in_use_next = override_band;
    end else if (cal_entry)
      state_next = CAL_SEARCH;
  end

  assign loop_closed_next = (state_next == LOCKING || state_next == LOCKED) && !ref_lost;

  // The pumps deliver charge of the wrong sign for up to eight updates after cp_en rises (their mirrors restart
  // from the rails), so they are turned on in CAL_SETTLE, and the detector is released only once they have run
  // PUMP_WARMUP_CYCLES with it held in reset.
  assign pumps_on_next = (state_next == CAL_SETTLE || loop_closed_next) && !ref_lost;

  // state, timer and pins
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= OFF;
      timer            <= '0;
      relock           <= 1'b0;
      band_in_use      <= 2'd0;
      en_hold          <= '0;
      cal_begin        <= 1'b0;
      cal_done_set     <= 1'b0;
      cal_fail_set     <= 1'b0;
      cal_search_start <= 1'b0;
      cal_search_stop  <= 1'b1;
      lockdet_run      <= 1'b0;
      refmon_run       <= 1'b0;
      locked_state     <= 1'b0;
      band             <= 2'd0;
      preset           <= PRESET_OFF;
      en               <= 1'b0;
      cp_en            <= 1'b0;
      out_en           <= 1'b0;
      div_rst          <= 1'b1;
      pfd_rst_request  <= 1'b1;
      pump_warmup      <= '0;
      acquired         <= 1'b0;
      ir_fast          <= 1'b0;
    end else begin
      state       <= state_next;
      relock      <= relock_next;
      band_in_use <= band_in_use_next;

      if (state_next != state || cal_entry || hold_timer)
        timer <= '0;
      else if (state == BIAS || state == CAL_SETTLE || state == LOCKING)
        timer <= timer + 10'd1;

      // en outlasts out_en so that the buffer's retimed gate closes while the ring still runs
      if (state_next != OFF)
        en_hold <= 3'(EN_HOLD_CYCLES);
      else if (en_hold != '0)
        en_hold <= en_hold - 3'd1;
      en <= state_next != OFF || en_hold != '0;

      cal_begin        <= cal_entry;
      cal_search_start <= cal_entry && !band_override;
      cal_search_stop  <= state_next != CAL_SEARCH;
      cal_done_set     <= state == CAL_SEARCH && cal_finished && !cal_entry && enable;
      cal_fail_set     <= state == CAL_SEARCH && state_next == CAL_FAIL;

      lockdet_run  <= loop_closed_next;
      refmon_run   <= state_next != OFF && state_next != BIAS;
      locked_state <= state_next == LOCKED;

      case (state_next)
        OFF:        preset <= PRESET_OFF;
        CAL_SEARCH: preset <= cal_preset;
        LOCKING,
        LOCKED:     preset <= PRESET_OFF;
        default:    preset <= PRESET_MIDDLE;
      endcase
      band            <= state_next == CAL_SEARCH ? cal_band : band_in_use_next;
      cp_en           <= pumps_on_next;
      if (!pumps_on_next)
        pump_warmup <= '0;
      else if (pump_warmup != 4'(PUMP_WARMUP_CYCLES))
        pump_warmup <= pump_warmup + 4'd1;
      pfd_rst_request <= !(loop_closed_next && pump_warmup == 4'(PUMP_WARMUP_CYCLES));
      div_rst         <= state_next == OFF || state_next == BIAS;

      // I_R's filter is bypassed while a preset is on and after it until the loop is near lock, so that I_R
      // follows the band and vc in use and not the last tap of the search. A relock keeps the filter.
      if (state_next != LOCKING && state_next != LOCKED)
        acquired <= 1'b0;
      else if (settled)
        acquired <= 1'b1;
      ir_fast <= state_next != OFF && state_next != LOCKED && !(state_next == LOCKING && (acquired || settled));
      out_en          <= state_next == LOCKED && out_en_request;
    end
  end

  assign pfd_hold   = pfd_rst_request;
  assign in_locking = state == LOCKING;
  assign cal_held   = state == CAL_FAIL;

  // Retimed on the falling edge, so the detector leaves reset half a reference period after the pumps turn on,
  // far from both the reference edge and an fb edge that sits near it.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      pfd_rst <= 1'b1;
    else
      pfd_rst <= pfd_rst_request;
  end

  // monitor runs, one count a request
  typedef enum logic [1:0] {MONITOR_IDLE, MONITOR_CLEAR, MONITOR_RUN, MONITOR_RELEASE} monitor_t;

  monitor_t   monitor;
  logic [6:0] monitor_timer;
  logic       done_meta, done_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done_meta <= 1'b0;
      done_seen <= 1'b0;
    end else begin
      done_meta <= done;
      done_seen <= done_meta;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      monitor         <= MONITOR_IDLE;
      monitor_timer   <= '0;
      mon_rst         <= 1'b1;
      mon_start       <= 1'b0;
      measure_done    <= 1'b0;
      measure_timeout <= 1'b0;
      last_count      <= '0;
    end else begin
      measure_done    <= 1'b0;
      measure_timeout <= 1'b0;

      case (monitor)
        MONITOR_IDLE:
          if (measure_request) begin
            monitor <= MONITOR_CLEAR;
            mon_rst <= 1'b0;
          end

        MONITOR_CLEAR:
          if (!measure_request) begin
            monitor       <= MONITOR_RELEASE;
            monitor_timer <= '0;
            mon_rst       <= 1'b1;
          end else begin
            monitor       <= MONITOR_RUN;
            monitor_timer <= '0;
            mon_start     <= 1'b1;
          end

        MONITOR_RUN:
          // count is read only once done has passed its synchroniser, so it has held still for two cycles
          if (!measure_request || done_seen || monitor_timer == 7'(MONITOR_TIMEOUT - 1)) begin
            monitor       <= MONITOR_RELEASE;
            monitor_timer <= '0;
            mon_start     <= 1'b0;
            mon_rst       <= 1'b1;
            if (measure_request) begin
              measure_done    <= 1'b1;
              measure_timeout <= !done_seen;
              if (done_seen)
                last_count <= count;
            end
          end else
            monitor_timer <= monitor_timer + 7'd1;

        // done clears with mon_rst, but its synchroniser still shows it for two cycles
        MONITOR_RELEASE: begin
          mon_start <= 1'b0;
          mon_rst   <= 1'b1;
          if (monitor_timer == 7'(RELEASE_CYCLES - 1))
            monitor <= MONITOR_IDLE;
          else
            monitor_timer <= monitor_timer + 7'd1;
        end

        default:
          monitor <= MONITOR_IDLE;
      endcase
    end
  end

endmodule
