`timescale 1ns/1ps
module reset_tb;
  localparam int N_OUT = 22;

  logic clk_test = 1'bx;
  logic sq = 1'bx;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic [15:0] window = 'x;
  logic [19:0] count;
  logic done, overflow;

  ramp_counter dut (
    .CLK_TEST(clk_test), .RST_N(rst_n), .START(start), .WINDOW(window),
    .COUNT(count), .DONE(done), .OVERFLOW(overflow), .SQ(sq)
  );

  // outputs in order: COUNT[0..19], DONE, OVERFLOW; each counts once
  bit unknown[N_OUT];
  int seed = 7;

  task automatic sample();
    logic [N_OUT-1:0] outs;
    outs = {overflow, done, count};
    for (int i = 0; i < N_OUT; i++) if ($isunknown(outs[i])) unknown[i] = 1'b1;
  endtask

  task automatic cycle(input bit random_inputs);
    if (random_inputs) begin
      start = $random(seed);
      window = $random(seed);
    end
    #250 clk_test = 1'b1;
    #137 sq = ~sq;
    #113 clk_test = 1'b0;
    #90 sq = ~sq;
    #160 sample();
  endtask

  string names;
  int n;

  initial begin
    // reset asserted with every other input unknown
    #10 rst_n = 1'b0;
    #40 sample();
    clk_test = 1'b0;
    sq = 1'b0;
    repeat (16) cycle(1'b1);
    window = $random(seed);
    start = 1'b0;
    #30 rst_n = 1'b1;
    repeat (20) cycle(1'b0);
    window = 16'd5;
    start = 1'b1;
    repeat (12) cycle(1'b0);
    start = 1'b0;
    repeat (8) cycle(1'b0);
    $display("DONE after the measurement that follows reset: %b", done);

    n = 0;
    for (int i = 0; i < N_OUT; i++)
      if (unknown[i]) begin
        n++;
        if (i < 20) names = {names, $sformatf(" COUNT[%0d]", i)};
        else if (i == 20) names = {names, " DONE"};
        else names = {names, " OVERFLOW"};
      end
    if (n == 0) names = " none";
    $display("unknown after reset:%s", names);
    $display("unknown_outputs = %0d", n);
    $finish;
  end
endmodule
