`timescale 1ns/1ps

// Built-in self-test. A start while enabled clears the test's flags and waits for lock, then asks the sequencer for
// one monitor count. Only cycles in LOCKING count toward the 512-cycle wait, so a start in the enabling write or
// right after a ratio write lets BIAS and CAL run first. A count outside 16 N +/- 1 % (or no count at all) sets
// freq_fault, no lock in time or any loss of lock before the count arrives sets lock_fault, and a band search that
// ends in cal_fail sets cal_fault. Every test that starts ends with done, except one cut short by disabling the PLL.
module pll_bist (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start,
  input  logic       locked,
  input  logic       in_locking,
  input  logic       cal_held,
  input  logic [4:0] ratio,

  output logic       measure_request,
  input  logic       measure_done,
  input  logic [9:0] measure_count,
  input  logic       measure_timeout,

  output logic       begin_test,
  output logic       done,
  output logic       freq_fault,
  output logic       lock_fault,
  output logic       cal_fault
);

  localparam int LOCK_WAIT_CYCLES = 512;

  typedef enum logic [1:0] {IDLE, WAIT_LOCK, MEASURE} phase_t;

  phase_t     phase;
  logic [8:0] wait_timer;

  // 100 |count - 16 N| <= 16 N, kept in integers as 25 |count - 16 N| <= 4 N
  logic [9:0]  target, error;
  logic [14:0] scaled_error;
  logic [6:0]  allowed;
  logic        in_window;

  assign target       = {1'b0, ratio, 4'b0000};
  assign error        = measure_count > target ? measure_count - target : target - measure_count;
  assign scaled_error = 15'(error) * 15'd25;
  assign allowed      = {ratio, 2'b00};
  assign in_window    = scaled_error <= 15'(allowed);

  assign measure_request = phase == MEASURE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      wait_timer <= '0;
      begin_test <= 1'b0;
      done       <= 1'b0;
      freq_fault <= 1'b0;
      lock_fault <= 1'b0;
      cal_fault  <= 1'b0;
    end else begin
      begin_test <= 1'b0;
      done       <= 1'b0;
      freq_fault <= 1'b0;
      lock_fault <= 1'b0;
      cal_fault  <= 1'b0;

      if (!enable)
        phase <= IDLE;
      else begin
        case (phase)
          IDLE: begin
            if (start) begin
              phase      <= WAIT_LOCK;
              wait_timer <= '0;
              begin_test <= 1'b1;
            end
          end

          WAIT_LOCK: begin
            if (locked)
              phase <= MEASURE;
            else if (cal_held) begin
              phase     <= IDLE;
              done      <= 1'b1;
              cal_fault <= 1'b1;
            end else if (in_locking) begin
              if (wait_timer == 9'(LOCK_WAIT_CYCLES - 1)) begin
                phase      <= IDLE;
                done       <= 1'b1;
                lock_fault <= 1'b1;
              end else
                wait_timer <= wait_timer + 9'd1;
            end
          end

          MEASURE: begin
            if (!locked) begin
              phase      <= IDLE;
              done       <= 1'b1;
              lock_fault <= 1'b1;
            end else if (measure_done) begin
              phase      <= IDLE;
              done       <= 1'b1;
              freq_fault <= measure_timeout || !in_window;
            end
          end

          default: phase <= IDLE;
        endcase
      end
    end
  end

endmodule
