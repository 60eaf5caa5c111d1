`timescale 1ns/1ps

// Reset test of pll_ctrl: every input moves while rst_n is low, then every output bit must be known and the PLL off
module pll_ctrl_reset_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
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

  // reference at 25 MHz, and an fb unrelated to it
  always #20 ref_clk = ~ref_clk;
  always #6.85 fb = ~fb;

  localparam int OUTPUT_BITS = 26;

  logic [OUTPUT_BITS-1:0] outputs, unknown;
  int off_state_errors = 0;
  bit watching = 1'b0;

  assign outputs = {rdata, ratio, band, preset, en, cp_en, out_en, div_rst, pfd_rst, ir_fast, mon_start, mon_rst, locked};

  // every change of an output after the release, and every half cycle
  task automatic sample();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
  endtask

  always @(outputs) if (watching) sample();
  always @(ref_clk) if (watching) #1 sample();

  task automatic expect_off(input string when);
    if (en !== 1'b0 || cp_en !== 1'b0 || out_en !== 1'b0 || locked !== 1'b0 || preset !== 2'b00 ||
        div_rst !== 1'b1 || pfd_rst !== 1'b1 || ir_fast !== 1'b0 || mon_rst !== 1'b1 || mon_start !== 1'b0) begin
      off_state_errors++;
      $display("reset test: PLL not off %s at %0t ps: en %b cp_en %b out_en %b locked %b preset %b div_rst %b",
               when, $time, en, cp_en, out_en, locked, preset, div_rst,
               " pfd_rst %b ir_fast %b mon_rst %b mon_start %b", pfd_rst, ir_fast, mon_rst, mon_start);
    end
  endtask

  task automatic expect_register(input logic [2:0] address, input logic [7:0] value, input string name);
    addr = address;
    #1;
    if (rdata !== value) begin
      off_state_errors++;
      $display("reset test: %s reads %b after reset, expected %b", name, rdata, value);
    end
  endtask

  // every input toggles and is held while the reset is low
  task automatic drive_inputs(input int step);
    logic [7:0] pattern;
    case (step % 4)
      0: pattern = 8'hff;
      1: pattern = 8'h00;
      2: pattern = 8'h55;
      default: pattern = 8'haa;
    endcase
    addr  = pattern[2:0] ^ 3'(step);
    wr    = pattern[0];
    wdata = pattern;
    near  = pattern[1];
    count = {pattern[1:0], pattern};
    done  = pattern[2];
  endtask

  initial begin
    unknown = '0;

    // asserted before the first reference edge, so only the asynchronous path can clear the flops
    #3 rst_n = 1'b0;
    #10 expect_off("with rst_n low before any clock edge");

    for (int step = 0; step < 16; step++) begin
      drive_inputs(step);
      repeat (3) @(posedge ref_clk);
      #7 expect_off("with rst_n low");
    end

    // released between edges while the inputs hold their last values
    #13.3 rst_n = 1'b1;
    watching = 1'b1;

    repeat (2) @(posedge ref_clk);
    #5 wr = 1'b0;
    repeat (20) @(negedge ref_clk) begin
      near  = ~near;
      done  = ~done;
      count = ~count;
      expect_off("after the release");
    end

    expect_register(3'd0, 8'h00, "CTRL");
    expect_register(3'd1, 8'd24, "RATIO");
    expect_register(3'd2, 8'h00, "BAND");
    expect_register(3'd3, 8'h00, "STATUS");
    expect_register(3'd4, 8'h00, "COUNT[7:0]");
    expect_register(3'd5, 8'h00, "COUNT[9:8]");
    expect_register(3'd6, 8'h00, "TEST");
    expect_register(3'd7, 8'h00, "the unused address");

    // enable it with out_en and let it run through BIAS into the band search with the inputs moving
    @(negedge ref_clk);
    addr  = 3'd0;
    wdata = 8'h11;
    wr    = 1'b1;
    @(negedge ref_clk);
    wr = 1'b0;
    for (int cycle = 0; cycle < 400; cycle++) begin
      @(negedge ref_clk);
      addr  = 3'(cycle);
      near  = cycle[0];
      done  = cycle[5];
      count = 10'(cycle * 7);
      if (out_en !== 1'b0) begin
        off_state_errors++;
        $display("reset test: out_en high outside lock at %0t ps", $time);
      end
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $display("off_state_errors = %0d", off_state_errors);
    $finish(0);
  end

endmodule
