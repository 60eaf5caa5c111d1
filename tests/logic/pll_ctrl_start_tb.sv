`timescale 1ns/1ps

// Cold start on the override band into LOCKING, with near set ahead of each rising reference edge from a file of
// samples (+samples=FILE +count=N), the first for the edge ahead of LOCKING's. After each edge from that one on it
// prints the sequencer's state, ir_fast, the lock detector's lock and the locked pin.
module pll_ctrl_start_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       fb = 1'b0;
  logic [2:0] addr = 3'd0;
  logic       wr = 1'b0;
  logic [7:0] wdata = 8'd0;
  logic       near = 1'b1;
  logic [9:0] count = 10'd0;
  logic       done = 1'b0;

  logic [7:0] rdata;
  logic [4:0] ratio;
  logic [1:0] band, preset;
  logic       en, cp_en, out_en, div_rst, pfd_rst, ir_fast, mon_start, mon_rst, locked;

  pll_ctrl dut (.*);

  localparam logic [2:0] CAL_SETTLE = 3'd3;
  localparam int SETTLE_CYCLES = 32;

  // reference at 25 MHz, fb at the same rate between its edges, so the reference watch stays quiet
  always #20 ref_clk = ~ref_clk;
  initial begin
    #10;
    forever #20 fb = ~fb;
  end

  logic   samples [0:2047];
  int     total;
  string  path;

  task automatic write(input logic [2:0] address, input logic [7:0] value);
    @(negedge ref_clk);
    addr  = address;
    wdata = value;
    wr    = 1'b1;
    @(negedge ref_clk);
    wr = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("samples=%s", path) || !$value$plusargs("count=%d", total) || total < 1 || total > 2048) begin
      $display("start test: give +samples=FILE and +count=N (1 to 2048)");
      $finish(0);
    end
    $readmemb(path, samples, 0, total - 1);

    #95 rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
    write(3'd2, 8'd1);
    write(3'd0, 8'h09);

    // the settle timer reads 30 in the half period ahead of the edge before LOCKING's
    while (!(dut.seq.state == CAL_SETTLE && dut.seq.timer == 10'(SETTLE_CYCLES - 2)))
      @(negedge ref_clk);

    for (int edge_index = -1; edge_index < total - 1; edge_index++) begin
      near = samples[edge_index + 1];
      @(posedge ref_clk);
      #1;
      $display("edge %0d state %0d ir_fast %b lock %b locked %b", edge_index, dut.seq.state, ir_fast,
               dut.lockdet.lock, locked);
      @(negedge ref_clk);
    end
    $finish(0);
  end

  initial begin
    #200us;
    $display("start test: timed out");
    $finish(0);
  end

endmodule
