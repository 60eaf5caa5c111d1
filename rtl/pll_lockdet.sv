`timescale 1ns/1ps

// Lock detector on the reference clock. near comes from the detector's own flop and is treated as asynchronous,
// so it passes two flops before it is counted. Lock is asserted after 64 consecutive compared cycles with near high
// and dropped after 4 consecutive cycles without it, and everything clears while run is low. settled marks the
// loop near lock, from 16 consecutive such cycles, for the sequencer's I_R filter bypass.
module pll_lockdet (
  input  logic clk,
  input  logic rst_n,
  input  logic run,
  input  logic pfd_hold,
  input  logic near,
  output logic lock,
  output logic settled
);

  localparam int LOCK_CYCLES = 64;
  localparam int MISS_CYCLES = 4;
  localparam int SETTLED_CYCLES = 16;

  logic       near_meta, near_seen;
  logic [2:0] compared;
  logic       near_valid;
  logic [5:0] hits;
  logic [1:0] misses;

  // near synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      near_meta <= 1'b0;
      near_seen <= 1'b0;
    end else begin
      near_meta <= near;
      near_seen <= near_meta;
    end
  end

  // The PFD holds near high while it is in reset, so a sample counts only if the reference edge ahead of it found
  // the PFD released. compared[0] marks the edge just taken, and compared[2] lines up with near_seen. Counting from
  // the fall of pfd_rst alone would still take two samples from before the first comparison.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      compared <= '0;
    else
      compared <= {compared[1:0], !pfd_hold};
  end

  assign near_valid = near_seen && compared[2];

  // count in and out of lock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hits   <= '0;
      misses <= '0;
      lock   <= 1'b0;
    end else if (!run) begin
      hits   <= '0;
      misses <= '0;
      lock   <= 1'b0;
    end else if (!lock) begin
      if (!near_valid)
        hits <= '0;
      else if (hits == 6'(LOCK_CYCLES - 1))
        lock <= 1'b1;
      else
        hits <= hits + 6'd1;
    end else begin
      if (near_valid)
        misses <= '0;
      else if (misses == 2'(MISS_CYCLES - 1)) begin
        lock   <= 1'b0;
        hits   <= '0;
        misses <= '0;
      end else
        misses <= misses + 2'd1;
    end
  end

  assign settled = lock || hits >= 6'(SETTLED_CYCLES);

endmodule
