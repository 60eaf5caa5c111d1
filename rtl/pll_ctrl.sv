`timescale 1ns/1ps

// Controller of the fabric clock PLL. Everything runs on the 25 MHz reference except the watch inside pll_refmon,
// which runs on fb. The reset is asserted asynchronously and released on the reference. The reference monitor's
// own flop gates cp_en and locked here, because with the reference stopped nothing on the reference side can act.
module pll_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic [2:0] addr,
  input  logic       wr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  input  logic       near,
  input  logic [9:0] count,
  input  logic       done,
  output logic [4:0] ratio,
  output logic [1:0] band,
  output logic [1:0] preset,
  output logic       en,
  output logic       cp_en,
  output logic       out_en,
  output logic       div_rst,
  output logic       pfd_rst,
  output logic       ir_fast,
  output logic       mon_start,
  output logic       mon_rst,
  output logic       locked
);

  // reset release
  logic [1:0] reset_sync;
  logic       ref_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign ref_rst_n = reset_sync[1];

  // registers
  logic       enable, band_override, out_en_request, cal_start, bist_start, ratio_changed;
  logic [1:0] override_band;
  logic       cal_begin, cal_done_set, cal_fail_set;
  logic       bist_begin, bist_done_set, freq_fault_set, lock_fault_set, cal_fault_set;
  logic [9:0] last_count;
  logic       locked_state, ref_lost;

  pll_regs regs (
    .clk            (ref_clk),
    .rst_n          (ref_rst_n),
    .addr           (addr),
    .wr             (wr),
    .wdata          (wdata),
    .rdata          (rdata),
    .enable         (enable),
    .band_override  (band_override),
    .out_en_request (out_en_request),
    .override_band  (override_band),
    .ratio          (ratio),
    .cal_start      (cal_start),
    .bist_start     (bist_start),
    .ratio_changed  (ratio_changed),
    .locked         (locked_state),
    .band_in_use    (band),
    .last_count     (last_count),
    .cal_begin      (cal_begin),
    .cal_done_set   (cal_done_set),
    .cal_fail_set   (cal_fail_set),
    .bist_begin     (bist_begin),
    .bist_done_set  (bist_done_set),
    .freq_fault_set (freq_fault_set),
    .lock_fault_set (lock_fault_set),
    .cal_fault_set  (cal_fault_set),
    .ref_lost       (ref_lost)
  );

  // sequencer
  logic       lock, settled, lockdet_run, refmon_run, pfd_hold, in_locking, cal_held;
  logic       cal_search_start, cal_search_stop, cal_finished, cal_failed;
  logic [1:0] cal_best_band, cal_band, cal_preset;
  logic       cal_measure_request, bist_measure_request;
  logic       measure_done, measure_timeout;
  logic       cp_en_loop;

  pll_seq seq (
    .clk              (ref_clk),
    .rst_n            (ref_rst_n),
    .enable           (enable),
    .band_override    (band_override),
    .override_band    (override_band),
    .out_en_request   (out_en_request),
    .cal_start        (cal_start),
    .ratio_changed    (ratio_changed),
    .cal_begin        (cal_begin),
    .cal_done_set     (cal_done_set),
    .cal_fail_set     (cal_fail_set),
    .last_count       (last_count),
    .lock             (lock),
    .settled          (settled),
    .ref_lost         (ref_lost),
    .lockdet_run      (lockdet_run),
    .refmon_run       (refmon_run),
    .locked_state     (locked_state),
    .pfd_hold         (pfd_hold),
    .in_locking       (in_locking),
    .cal_held         (cal_held),
    .cal_search_start (cal_search_start),
    .cal_search_stop  (cal_search_stop),
    .cal_finished     (cal_finished),
    .cal_failed       (cal_failed),
    .cal_best_band    (cal_best_band),
    .cal_band         (cal_band),
    .cal_preset       (cal_preset),
    .measure_request  (cal_measure_request || bist_measure_request),
    .measure_done     (measure_done),
    .measure_timeout  (measure_timeout),
    .count            (count),
    .done             (done),
    .band             (band),
    .preset           (preset),
    .en               (en),
    .cp_en            (cp_en_loop),
    .out_en           (out_en),
    .div_rst          (div_rst),
    .pfd_rst          (pfd_rst),
    .ir_fast          (ir_fast),
    .mon_start        (mon_start),
    .mon_rst          (mon_rst)
  );

  // band search
  pll_bandcal bandcal (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .start           (cal_search_start),
    .stop            (cal_search_stop),
    .ratio           (ratio),
    .measure_request (cal_measure_request),
    .measure_done    (measure_done),
    .measure_count   (last_count),
    .measure_timeout (measure_timeout),
    .band            (cal_band),
    .preset          (cal_preset),
    .finished        (cal_finished),
    .fail            (cal_failed),
    .best_band       (cal_best_band)
  );

  // lock detector
  pll_lockdet lockdet (
    .clk      (ref_clk),
    .rst_n    (ref_rst_n),
    .run      (lockdet_run),
    .pfd_hold (pfd_hold),
    .near     (near),
    .lock     (lock),
    .settled  (settled)
  );

  // reference monitor
  logic lost_fb;

  pll_refmon refmon (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .fb        (fb),
    .run       (refmon_run),
    .in_locked (locked_state),
    .lost_fb   (lost_fb),
    .lost      (ref_lost)
  );

  // self-test
  pll_bist bist (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .enable          (enable),
    .start           (bist_start),
    .locked          (locked_state),
    .in_locking      (in_locking),
    .cal_held        (cal_held),
    .ratio           (ratio),
    .measure_request (bist_measure_request),
    .measure_done    (measure_done),
    .measure_count   (last_count),
    .measure_timeout (measure_timeout),
    .begin_test      (bist_begin),
    .done            (bist_done_set),
    .freq_fault      (freq_fault_set),
    .lock_fault      (lock_fault_set),
    .cal_fault       (cal_fault_set)
  );

  // pumps and lock flag, dropped by the fb side at once
  assign cp_en  = cp_en_loop && !lost_fb;
  assign locked = locked_state && !lost_fb;

endmodule
