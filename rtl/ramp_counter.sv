`timescale 1ns/1ps
module ramp_counter (
  input  logic        CLK_TEST,
  input  logic        RST_N,
  input  logic        START,
  input  logic [15:0] WINDOW,
  output logic [19:0] COUNT,
  output logic        DONE,
  output logic        OVERFLOW,
  input  logic        SQ
);
  // each CLK_TEST cycle's step must stay below 2^GW, so f_SQ / f_TEST < 4093
  localparam int GW = 12;
  // cycles from a window edge to its reading, the same for both edges
  localparam int RD = 2;

  // sq domain
  logic [1:0] sq_rst_q;
  logic sq_rst_n;

  always_ff @(posedge SQ or negedge RST_N)
    if (!RST_N) sq_rst_q <= '0;
    else sq_rst_q <= {sq_rst_q[0], 1'b1};
  assign sq_rst_n = sq_rst_q[1];

  logic [GW-1:0] gray_q;
  logic [GW-1:0] gray_bin, gray_inc;

  always_comb begin
    for (int i = 0; i < GW; i++) gray_bin[i] = ^(gray_q >> i);
    gray_inc = gray_bin + 1'b1;
  end

  always_ff @(posedge SQ or negedge sq_rst_n)
    if (!sq_rst_n) gray_q <= '0;
    else gray_q <= gray_inc ^ (gray_inc >> 1);

  // clk_test domain
  logic [1:0] rst_q;
  logic rst_n;

  always_ff @(posedge CLK_TEST or negedge RST_N)
    if (!RST_N) rst_q <= '0;
    else rst_q <= {rst_q[0], 1'b1};
  assign rst_n = rst_q[1];

  logic [GW-1:0] sync1_q, sync2_q;
  logic [GW-1:0] read_bin, prev_q, step;

  always_ff @(posedge CLK_TEST or negedge rst_n)
    if (!rst_n) begin
      sync1_q <= '0;
      sync2_q <= '0;
      prev_q <= '0;
    end else begin
      sync1_q <= gray_q;
      sync2_q <= sync1_q;
      prev_q <= read_bin;
    end

  always_comb begin
    for (int i = 0; i < GW; i++) read_bin[i] = ^(sync2_q >> i);
    step = read_bin - prev_q;
  end

  logic start_q, busy_q, win_q, acc_q;
  logic [15:0] left_q;
  logic [RD-1:0] open_q, close_q;
  logic start_rise, win_open, win_close, read_open, read_close;
  logic [20:0] sum;

  assign start_rise = START && !start_q;
  assign win_open = start_rise && !busy_q;
  assign win_close = win_open ? (WINDOW == 16'd0) : (win_q && left_q == 16'd1);
  assign read_open = open_q[RD-1];
  assign read_close = close_q[RD-1];
  assign sum = {1'b0, COUNT} + {9'd0, step};

  always_ff @(posedge CLK_TEST or negedge rst_n)
    if (!rst_n) begin
      start_q <= 1'b0;
      busy_q <= 1'b0;
      win_q <= 1'b0;
      left_q <= '0;
      open_q <= '0;
      close_q <= '0;
      acc_q <= 1'b0;
      COUNT <= '0;
      OVERFLOW <= 1'b0;
      DONE <= 1'b0;
    end else begin
      start_q <= START;
      open_q <= {open_q[RD-2:0], win_open};
      close_q <= {close_q[RD-2:0], win_close};

      if (win_open) begin
        busy_q <= 1'b1;
        win_q <= (WINDOW != 16'd0);
        left_q <= WINDOW;
        COUNT <= '0;
        OVERFLOW <= 1'b0;
        DONE <= 1'b0;
      end else if (win_q) begin
        left_q <= left_q - 1'b1;
        if (left_q == 16'd1) win_q <= 1'b0;
      end

      // steps after the open reading, up to and including the close reading
      if (acc_q) begin
        if (OVERFLOW || sum[20]) begin
          COUNT <= '1;
          OVERFLOW <= 1'b1;
        end else begin
          COUNT <= sum[19:0];
        end
      end

      if (read_close) begin
        acc_q <= 1'b0;
        busy_q <= 1'b0;
        DONE <= 1'b1;
      end else if (read_open) begin
        acc_q <= 1'b1;
      end
    end
endmodule
