`timescale 1ns/1ps

// ir_fast through a cold start, a relock, a ratio change and a disable, with near driven by hand
module pll_ctrl_ir_fast_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       fb = 1'b0;
  logic [2:0] addr = 3'd0;
  logic       wr = 1'b0;
  logic [7:0] wdata = 8'd0;
  logic       near = 1'b0;
  logic [9:0] count = 10'd0;
  logic       done = 1'b0;

  logic [7:0] rdata;
  logic [4:0] ratio;
  logic [1:0] band, preset;
  logic       en, cp_en, out_en, div_rst, pfd_rst, ir_fast, mon_start, mon_rst, locked;

  pll_ctrl dut (.*);

  // reference at 25 MHz, fb at the same rate between its edges
  always #20 ref_clk = ~ref_clk;
  initial begin
    #10;
    forever #20 fb = ~fb;
  end

  localparam logic [2:0] OFF = 3'd0, BIAS = 3'd1, CAL_SEARCH = 3'd2, CAL_SETTLE = 3'd3, CAL_FAIL = 3'd4,
                         LOCKING = 3'd5, LOCKED = 3'd6;

  int errors = 0;
  int checks = 0;
  logic [2:0] state;

  assign state = dut.seq.state;

  task automatic fail(input string what);
    errors++;
    $display("ir_fast test: %s at %0t ps (state %0d, ir_fast %b)", what, $time, state, ir_fast);
  endtask

  // the bypass is on in BIAS and every CAL state and off in OFF and LOCKED, whatever happens in LOCKING
  always @(negedge ref_clk) if (rst_n) begin
    checks++;
    if ((state == BIAS || state == CAL_SEARCH || state == CAL_SETTLE || state == CAL_FAIL) && ir_fast !== 1'b1)
      fail("bypass off before LOCKING");
    if ((state == OFF || state == LOCKED) && ir_fast !== 1'b0)
      fail("bypass on in OFF or LOCKED");
  end

  task automatic write(input logic [2:0] address, input logic [7:0] value);
    @(negedge ref_clk);
    addr  = address;
    wdata = value;
    wr    = 1'b1;
    @(negedge ref_clk);
    wr = 1'b0;
  endtask

  task automatic wait_state(input logic [2:0] wanted, input int limit, input string what);
    int cycles = 0;
    while (state != wanted && cycles < limit) begin
      @(negedge ref_clk);
      cycles++;
    end
    if (state != wanted)
      fail({"never reached ", what});
  endtask

  // near high from now on; the bypass must open within the lock detector's count of 16, its synchroniser and the
  // sequencer's flop, and stay open
  task automatic acquire(input string what);
    int opened = -1;
    near = 1'b1;
    for (int cycle = 1; cycle <= 80 && state != LOCKED; cycle++) begin
      @(negedge ref_clk);
      if (opened < 0 && ir_fast === 1'b0)
        opened = cycle;
      else if (opened >= 0 && ir_fast !== 1'b0)
        fail({"bypass closed again during ", what});
    end
    if (opened < 16 || opened > 20)
      fail($sformatf("bypass opened %0d cycles after near rose in %s, not 16 to 20", opened, what));
    wait_state(LOCKED, 20, {"LOCKED after ", what});
  endtask

  initial begin
    #95 rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
    if (ir_fast !== 1'b0)
      fail("bypass on after reset");

    // cold start on the override band, which skips the search and settles for 32 cycles
    write(3'd2, 8'd1);
    write(3'd0, 8'h09);
    wait_state(LOCKING, 500, "LOCKING");

    // no near for 100 cycles, then a run of 10 that is too short: the bypass stays on
    repeat (100) begin
      @(negedge ref_clk);
      if (ir_fast !== 1'b1)
        fail("bypass off in LOCKING without near");
    end
    near = 1'b1;
    repeat (10) @(negedge ref_clk);
    near = 1'b0;
    repeat (8) begin
      @(negedge ref_clk);
      if (ir_fast !== 1'b1)
        fail("bypass off after 10 cycles of near");
    end
    acquire("the cold start");

    // loss of lock and relock keep the filter
    near = 1'b0;
    wait_state(LOCKING, 10, "LOCKING on loss of lock");
    repeat (20) begin
      @(negedge ref_clk);
      if (ir_fast !== 1'b0)
        fail("bypass on during a relock");
    end
    near = 1'b1;
    wait_state(LOCKED, 80, "LOCKED after the relock");

    // a new ratio runs CAL again, and the bypass with it until the loop is near lock
    near = 1'b0;
    write(3'd1, 8'd20);
    wait_state(CAL_SETTLE, 10, "CAL after a new ratio");
    wait_state(LOCKING, 500, "LOCKING after a new ratio");
    repeat (5) @(negedge ref_clk);
    acquire("the new ratio");

    // a long spell in lock keeps the filter
    repeat (600) @(negedge ref_clk);

    // disable
    write(3'd0, 8'h00);
    wait_state(OFF, 10, "OFF");
    repeat (4) @(negedge ref_clk);

    $display("ir_fast_checks = %0d", checks);
    $display("ir_fast_errors = %0d", errors);
    $finish(0);
  end

  initial begin
    #200us;
    $display("ir_fast test: timed out");
    $finish(0);
  end

endmodule
