// Self-checking bench of the trim search against a behavioural comparator.
`timescale 1ns / 1ps

module gdr_sar_tb;

  localparam int SETTLE = 10;
  localparam realtime PERIOD = 5000.0;  // the tester's 200 kHz
  localparam realtime LAG = 37_500.0;  // the comparator answers wrongly this long after a code change
  localparam int SEARCH_CLOCKS = 6 * SETTLE + 8;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic tml = 1'b0;
  logic start = 1'b0;
  logic cmp;
  logic [5:0] code;
  logic done;

  int checks = 0;
  int failures = 0;

  gdr_sar #(.SETTLE(SETTLE)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // BEHAVIOURAL COMPARATOR
  // The output rises with the code; VTRIM sits between codes (in LSB). For LAG after every
  // code change it gives the wrong answer, so a decision taken early shows in the result.
  real vtrim = 31.5;
  int forced = -1;  // 0 or 1 holds cmp there
  realtime changed = 0.0;

  always @(code) changed = $realtime;

  // a 97 ns step keeps cmp's edges off the clock's
  initial cmp = 1'b0;
  always #97 begin
    if (forced >= 0) cmp = forced[0];
    else if ($realtime - changed < LAG) cmp = !(real'(code) > vtrim);
    else cmp = real'(code) > vtrim;
  end

  // TRIAL MONITOR
  int trials = 0;
  realtime trial_start;
  int short_trials = 0;

  always @(code) begin
    if (dut.busy && trials > 0 && $realtime - trial_start < SETTLE * PERIOD - 1.0) short_trials++;
    trial_start = $realtime;
    trials++;
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0d us: %s", $time / 1000, what);
    end
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk);
    @(negedge clk) start = 1'b0;
  endtask

  int waited;

  task automatic wait_done(input int clocks, output bit seen);
    seen = 1'b0;
    for (waited = 0; waited < clocks && !seen; waited++) begin
      @(posedge clk);
      #1 seen = done;
    end
  endtask

  function automatic int expected(input real threshold);
    int best = 0;
    for (int c = 0; c < 64; c++) if (real'(c) < threshold) best = c;
    return best;
  endfunction

  task automatic search(input real threshold, input string label);
    bit seen;
    int want = expected(threshold);
    vtrim = threshold;
    short_trials = 0;
    pulse_start();
    trials = 0;
    wait_done(SEARCH_CLOCKS, seen);
    check(seen, $sformatf("%s: done never rose", label));
    check(waited == 6 * SETTLE + 1, $sformatf("%s: done after %0d clocks", label, waited));
    check(code == 6'(want), $sformatf("%s: ended on %0d, target %0d", label, code, want));
    check(short_trials == 0, $sformatf("%s: %0d trials held under %0d clocks", label, short_trials, SETTLE));
    repeat (50) @(posedge clk);
    check(done && code == 6'(want), $sformatf("%s: code or done did not hold", label));
  endtask

  initial begin
    bit seen;
    logic [5:0] held;

    // TM LOW AT POWER-UP
    #(3.2 * PERIOD);
    check(code == 6'b100000 && !done, "reset: not mid code");
    rst_n = 1'b1;
    repeat (5) @(posedge clk);
    pulse_start();
    repeat (SEARCH_CLOCKS) @(posedge clk);
    check(code == 6'b100000 && !done, "start with TM low moved the code");
    tml = 1'b1;
    repeat (5) @(posedge clk);
    check(code == 6'b100000 && !done, "TM rising moved the code");

    // EVERY TARGET AND THE EDGES
    search(-0.5, "VTRIM below code 0");
    for (int t = 0; t < 64; t++) search(real'(t) + 0.5, $sformatf("target %0d", t));
    search(70.0, "VTRIM above code 63");
    search(63.5, "target 63 from a finished search");

    // COMPARATOR HELD
    forced = 1;
    search(0.0, "cmp held high");
    check(code == 6'b000000, "cmp held high: not 000000");
    forced = 0;
    search(63.5, "cmp held low");
    check(code == 6'b111111, "cmp held low: not 111111");
    forced = -1;

    // SETTLING COUNT
    // the first trial's bit must not fall before SETTLE clocks, whatever the comparator says
    vtrim = 10.5;
    pulse_start();
    wait (code == 6'b100000 && !done);
    repeat (SETTLE - 3) @(posedge clk);
    #1 check(code == 6'b100000, "first trial decided early");
    wait_done(SEARCH_CLOCKS, seen);
    check(seen && code == 6'd10, "settling search: wrong end");

    // RESET IN MID-SEARCH
    vtrim = 20.5;
    pulse_start();
    repeat (5 * SETTLE / 2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b0;
    #1 check(code == 6'b100000 && !done, "reset mid-search: code not back at once");
    #(2.5 * PERIOD) rst_n = 1'b1;
    repeat (SEARCH_CLOCKS) @(posedge clk);
    check(code == 6'b100000 && !done, "after reset: search ran on");
    search(20.5, "search after reset");

    // RESET AFTER DONE
    @(negedge clk) rst_n = 1'b0;
    #1 check(code == 6'b100000 && !done, "reset after done: not mid code");
    @(negedge clk) rst_n = 1'b1;

    // START IN MID-SEARCH
    vtrim = 50.5;
    pulse_start();
    repeat (13 * SETTLE / 4) @(posedge clk);
    search(7.5, "restart mid-search");

    // TM FALLING MID-SEARCH AND RISING AGAIN
    vtrim = 44.5;
    pulse_start();
    repeat (9 * SETTLE / 4) @(posedge clk);
    #(PERIOD / 4) tml = 1'b0;
    #1 check(code == 6'b100000 && !done, "TM falling mid-search: code not back at once");
    repeat (20) @(posedge clk);
    pulse_start();
    repeat (20) @(posedge clk);
    check(code == 6'b100000 && !done, "TM low: start moved the code");
    #(PERIOD / 3) tml = 1'b1;
    repeat (SEARCH_CLOCKS) @(posedge clk);
    check(code == 6'b100000 && !done, "TM rising again: code left mid code");
    search(44.5, "search after TM rising again");

    // TM FALLING AFTER DONE
    held = code;
    #(PERIOD / 4) tml = 1'b0;
    #1 check(code == 6'b100000 && !done, "TM falling after done: not mid code");
    #(PERIOD) tml = 1'b1;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(200 * SEARCH_CLOCKS * PERIOD);
    $display("FAIL: bench timed out");
    $fatal(1);
  end

endmodule
