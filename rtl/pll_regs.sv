`timescale 1ns/1ps

// Register block on the reference clock. Writes take effect at the rising edge with wr high, and rdata is a
// plain multiplexer of the addressed register, so it can be read in the same cycle. cal_start and bist_start
// are one-cycle strobes and read back as zero. STATUS bits 1 to 7 and TEST bit 0 (cal_fault, a self-test ended by
// a failed band search) are sticky and cleared by writing 1, and a new calibration or self-test also clears its own
// flags when it begins.
module pll_regs (
  input  logic       clk,
  input  logic       rst_n,

  input  logic [2:0] addr,
  input  logic       wr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,

  output logic       enable,
  output logic       band_override,
  output logic       out_en_request,
  output logic [1:0] override_band,
  output logic [4:0] ratio,
  output logic       cal_start,
  output logic       bist_start,
  output logic       ratio_changed,

  input  logic       locked,
  input  logic [1:0] band_in_use,
  input  logic [9:0] last_count,
  input  logic       cal_begin,
  input  logic       cal_done_set,
  input  logic       cal_fail_set,
  input  logic       bist_begin,
  input  logic       bist_done_set,
  input  logic       freq_fault_set,
  input  logic       lock_fault_set,
  input  logic       cal_fault_set,
  input  logic       ref_lost
);

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_RATIO  = 3'd1;
  localparam logic [2:0] ADDR_BAND   = 3'd2;
  localparam logic [2:0] ADDR_STATUS = 3'd3;
  localparam logic [2:0] ADDR_COUNT  = 3'd4;
  localparam logic [2:0] ADDR_COUNT_HIGH = 3'd5;
  localparam logic [2:0] ADDR_TEST   = 3'd6;

  localparam logic [7:0] RATIO_MIN = 8'd12;
  localparam logic [7:0] RATIO_MAX = 8'd24;

  logic write_ctrl, write_ratio, write_band, write_status, write_test;
  logic ratio_valid;
  logic cal_done, cal_fail, bist_done, freq_fault, lock_fault, ratio_error, ref_lost_flag, cal_fault;
  logic [7:0] count_low, count_high, status, test;

  assign write_ctrl   = wr && addr == ADDR_CTRL;
  assign write_ratio  = wr && addr == ADDR_RATIO;
  assign write_band   = wr && addr == ADDR_BAND;
  assign write_status = wr && addr == ADDR_STATUS;
  assign write_test   = wr && addr == ADDR_TEST;

  // the whole byte is the ratio, so 0x2c is refused and not read as 12
  assign ratio_valid = wdata >= RATIO_MIN && wdata <= RATIO_MAX;

  // CTRL, RATIO and BAND
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b0;
      band_override  <= 1'b0;
      out_en_request <= 1'b0;
      override_band  <= 2'd0;
      ratio          <= 5'd24;
      cal_start      <= 1'b0;
      bist_start     <= 1'b0;
      ratio_changed  <= 1'b0;
    end else begin
      cal_start     <= write_ctrl && wdata[1];
      bist_start    <= write_ctrl && wdata[2];
      ratio_changed <= write_ratio && ratio_valid && wdata[4:0] != ratio;

      if (write_ctrl) begin
        enable         <= wdata[0];
        band_override  <= wdata[3];
        out_en_request <= wdata[4];
      end

      if (write_ratio && ratio_valid)
        ratio <= wdata[4:0];

      if (write_band)
        override_band <= wdata[1:0];
    end
  end

  // STATUS flags, a set wins over a clear in the same cycle
  function automatic logic flag_next(input logic flag, input logic set, input logic clear);
    return set || (flag && !clear);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
      bist_done     <= 1'b0;
      freq_fault    <= 1'b0;
      lock_fault    <= 1'b0;
      ratio_error   <= 1'b0;
      ref_lost_flag <= 1'b0;
      cal_fault     <= 1'b0;
    end else begin
      cal_done      <= flag_next(cal_done, cal_done_set, cal_begin || (write_status && wdata[1]));
      cal_fail      <= flag_next(cal_fail, cal_fail_set, cal_begin || (write_status && wdata[2]));
      bist_done     <= flag_next(bist_done, bist_done_set, bist_begin || (write_status && wdata[3]));
      freq_fault    <= flag_next(freq_fault, freq_fault_set, bist_begin || (write_status && wdata[4]));
      lock_fault    <= flag_next(lock_fault, lock_fault_set, bist_begin || (write_status && wdata[5]));
      ratio_error   <= flag_next(ratio_error, write_ratio && !ratio_valid, write_status && wdata[6]);
      ref_lost_flag <= flag_next(ref_lost_flag, ref_lost, write_status && wdata[7]);
      cal_fault     <= flag_next(cal_fault, cal_fault_set, bist_begin || (write_test && wdata[0]));
    end
  end

  // read
  assign count_low  = last_count[7:0];
  assign count_high = {6'd0, last_count[9:8]};
  assign status     = {ref_lost_flag, ratio_error, lock_fault, freq_fault, bist_done, cal_fail, cal_done, locked};
  assign test       = {7'd0, cal_fault};

  always_comb begin
    case (addr)
      ADDR_CTRL:       rdata = {3'b000, out_en_request, band_override, 2'b00, enable};
      ADDR_RATIO:      rdata = {3'b000, ratio};
      ADDR_BAND:       rdata = {6'd0, band_in_use};
      ADDR_STATUS:     rdata = status;
      ADDR_COUNT:      rdata = count_low;
      ADDR_COUNT_HIGH: rdata = count_high;
      ADDR_TEST:       rdata = test;
      default:         rdata = 8'd0;
    endcase
  end

endmodule
