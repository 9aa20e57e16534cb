`timescale 1ns/1ps
module counter_tb;
  localparam real T_REF = 312.5;
  localparam real T_MAIN = 1201.0;
  localparam real T_SLOW = 20011.0;
  localparam int MAX_CYCLES = 60000;
  localparam real FULL = 1048576.0;

  logic en = 1'b0;
  logic clk_ref = 1'b0;
  logic ref_run = 1'b1;
  logic [6:0] code = 7'd16;
  real tri_p, tri_n;
  logic sq;

  cicada_ramp model (
    .VDD(1.8), .VSS(0.0), .EN(en), .CLK_REF(clk_ref), .CODE(code),
    .V_REF(0.3), .V_SW(0.3), .V_CM(0.9), .TRI_P(tri_p), .TRI_N(tri_n), .SQ(sq)
  );

  logic clk_test = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic [15:0] window = '0;
  logic [19:0] count;
  logic done, overflow;
  real t_test = T_MAIN;

  ramp_counter dut (
    .CLK_TEST(clk_test), .RST_N(rst_n), .START(start), .WINDOW(window),
    .COUNT(count), .DONE(done), .OVERFLOW(overflow), .SQ(sq)
  );

  always #(T_REF / 2) if (ref_run) clk_ref = ~clk_ref;
  always #(t_test / 2) clk_test = ~clk_test;

  int cycles = 0;
  always @(posedge clk_test) begin
    cycles++;
    if (cycles > MAX_CYCLES) $fatal(1, "time-out: more than %0d CLK_TEST cycles", MAX_CYCLES);
  end

  // sq rising edges of the running case
  real edges[$];
  always @(posedge sq) edges.push_back($realtime);

  int failures = 0;
  int case_fail;
  string notes;

  function automatic string verdict();
    if (case_fail == 0) return "pass";
    return {"FAIL", notes};
  endfunction

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      case_fail++;
      notes = {notes, " ", what};
    end
  endtask

  // mean frequency of the edges in [lo, hi], 0 with fewer than two
  function automatic real freq(input real lo, input real hi);
    int n = 0;
    real first = 0.0, last = 0.0;
    foreach (edges[i])
      if (edges[i] >= lo && edges[i] <= hi) begin
        if (n == 0) first = edges[i];
        last = edges[i];
        n++;
      end
    return n < 2 ? 0.0 : (n - 1) / (last - first) * 1e9;
  endfunction

  function automatic int edges_in(input real lo, input real hi);
    int n = 0;
    foreach (edges[i]) if (edges[i] >= lo && edges[i] <= hi) n++;
    return n;
  endfunction

  real t_open;
  int open_cycle;
  int done_after;

  // start one measurement; t_open is the CLK_TEST edge that sees START rise
  task automatic launch(input int win);
    @(negedge clk_test);
    window = win;
    start = 1'b1;
    @(posedge clk_test);
    t_open = $realtime;
    #1;
    open_cycle = cycles;
    @(negedge clk_test);
    check(done === 1'b0, "done_not_low");
  endtask

  // a fresh case: clear its record, wait, and start one measurement
  task automatic new_case(input int win);
    case_fail = 0;
    notes = "";
    edges.delete();
    #5000;
    launch(win);
    start = 1'b0;
  endtask

  task automatic wait_done(input int win);
    while (done !== 1'b1 && cycles - open_cycle < win + 20) begin
      @(posedge clk_test);
      #1;
    end
    done_after = cycles - open_cycle;
    check(done === 1'b1, "no_done");
    check(done_after >= win && done_after <= win + 8, "done_late");
  endtask

  task automatic finish_case(input string name, input int win, input real f, input real expected,
                             input bit exact);
    if (expected >= FULL + 1.0) begin
      check(overflow === 1'b1, "overflow_low");
      check(count === '1, "count_not_full");
    end else if (expected <= FULL - 2.0) begin
      check(overflow === 1'b0, "overflow_high");
      if (exact) check(count === 20'(int'(expected)), "count");
      else check(!$isunknown(count) && count >= expected - 1.0 && count <= expected + 1.0, "count");
    end
    $display("case %-18s code %3d window %5d t_test %8.1f ns f_sq %7.4f MHz expected %10.2f count %7d overflow %0d done after %5d cycles: %s",
             name, code, win, t_test, f * 1e-6, expected, count, overflow, done_after, verdict());
  endtask

  // count against f_sq * WINDOW * T_TEST, f_sq from the edges over the window, widened to 10 us
  task automatic measure(input string name, input int win);
    real t_close, mid, half, f, expected;
    new_case(win);
    wait_done(win);
    #5000;
    t_close = t_open + win * t_test;
    mid = (t_open + t_close) / 2;
    half = (t_close - t_open) / 2 < 5000.0 ? 5000.0 : (t_close - t_open) / 2;
    f = freq(mid - half, mid + half);
    expected = f * win * t_test * 1e-9;
    finish_case(name, win, f, expected, edges_in(mid - half, mid + half) == 0);
  endtask

  // a second START mid-window with another WINDOW, held high past DONE
  task automatic busy_start(input string name, input int win, input int win2);
    real t_close, f, expected;
    new_case(win);
    repeat (win / 3) @(negedge clk_test);
    window = win2;
    start = 1'b1;
    repeat (2) @(negedge clk_test);
    check(done === 1'b0, "done_rose_early");
    wait_done(win);
    repeat (win2 + 20) @(negedge clk_test);
    check(done === 1'b1, "second_start_taken");
    start = 1'b0;
    t_close = t_open + win * t_test;
    f = freq(t_open, t_close);
    expected = f * win * t_test * 1e-9;
    finish_case(name, win, f, expected, 1'b0);
  endtask

  // EN falls mid-window: DONE must still rise, and COUNT holds the edges before the stop
  task automatic stop_mid(input string name, input int win);
    real t_stop;
    int lo, hi;
    new_case(win);
    repeat (win / 2) @(negedge clk_test);
    en = 1'b0;
    t_stop = $realtime;
    wait_done(win);
    lo = edges_in(t_open + 10 * t_test, t_stop);
    hi = edges_in(t_open, t_stop + 1000.0);
    check(!$isunknown(count) && count >= lo && count <= hi, "count");
    check(overflow === 1'b0, "overflow_high");
    $display("case %-18s code %3d window %5d t_test %8.1f ns edges %0d to %0d count %7d overflow %0d done after %5d cycles: %s",
             name, code, win, t_test, lo, hi, count, overflow, done_after,
             verdict());
    #20000;
    en = 1'b1;
  endtask

  string params;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=PATH given");
    // an initial value gives no negedge, so reset is driven low here, before SQ runs
    #1 rst_n = 1'b0;
    en = 1'b1;
    repeat (4) @(negedge clk_test);
    rst_n = 1'b1;
    #40000;
    if (edges.size() == 0) $fatal(1, "the model gives no SQ edge 40 us after EN");
    if (count !== '0 || done !== 1'b0 || overflow !== 1'b0) $fatal(1, "outputs not 0 after reset");

    measure("code16_w100", 100);
    measure("code16_w2000", 2000);
    code = 7'd64;
    #30000;
    measure("code64_w100", 100);
    measure("code64_w2000", 2000);
    measure("window_0", 0);
    measure("window_1", 1);
    code = 7'd16;
    #30000;
    measure("window_1_code16", 1);
    busy_start("start_while_busy", 300, 40);
    stop_mid("sq_stops_mid", 200);
    en = 1'b0;
    #20000;
    measure("en_low", 100);
    en = 1'b1;
    ref_run = 1'b0;
    #20000;
    measure("clk_ref_stopped", 100);
    ref_run = 1'b1;
    #30000;
    measure("after_restart", 100);
    @(negedge clk_test);
    t_test = T_SLOW;
    @(negedge clk_test);
    measure("overflow", 16000);

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
