`timescale 1ns / 1ps

module reset_test;

  localparam int PERIOD = 1000;           // ns, 1 MHz
  localparam int SYNC_CYCLES = 2;
  localparam int TRIAL_CYCLES = 64;
  localparam int TRIALS = 6;
  localparam int CYCLES_TO_DONE = 387;
  localparam int DONE_LIMIT = 400;
  localparam int CYCLES_AFTER_DONE = 40;

  // CHECKS
  localparam int UNKNOWN = 0;
  localparam int RESET_VALUE = 1;
  localparam int SEQUENCE = 2;
  localparam int DONE_CYCLE = 3;
  localparam int CHECKS = 4;

  logic       clk, rst_n, cmp;
  logic [5:0] code;
  logic       cal, follow, short, strobe, done;
  logic [10:0] outputs;

  // Icarus misreads $isunknown of a concatenation, so the outputs are gathered into one vector.
  assign outputs = {code, cal, follow, short, strobe, done};

  manpd_cal dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .code   (code),
    .cal    (cal),
    .follow (follow),
    .short  (short),
    .strobe (strobe),
    .done   (done)
  );

  string       scenario = "power_up";
  logic [CHECKS-1:0] failed;              // checks already failed in this scenario
  int          failures = 0;
  int          seed = 1;                  // fixed, so every run draws the same cmp
  bit          armed = 0;                 // outputs must be known
  bit          reset_pending = 0;         // rst_n fell, no clock edge yet
  bit          released = 0;
  bit          done_seen = 0;
  bit          cmp_random = 0;
  int          edges = 0;                 // rising edges since the release
  logic [TRIALS-1:0] decisions;           // cmp taken at each strobe, first trial first

  task automatic fail(input int check, input string message);
    if (!failed[check]) begin
      failed[check] = 1'b1;
      failures++;
      $display("FAIL %s at %0t: %s", scenario, $time, message);
    end
  endtask

  function automatic logic [5:0] code_of(input int trials_taken);
    logic [5:0] value = '0;
    for (int trial = 0; trial < trials_taken; trial++)
      value[TRIALS - 1 - trial] = decisions[trial];
    if (trials_taken < TRIALS)
      value[TRIALS - 1 - trials_taken] = 1'b1;
    return value;
  endfunction

  // CLOCK, UNKNOWN UNTIL IT STARTS
  initial begin
    clk = 1'bx;
    #200 clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // COMPARATOR
  // cmp moves between the falling edge and the next rising edge, so every strobe edge sees a settled value.
  always @(negedge clk)
    if (cmp_random) begin
      #(10 + {$random(seed)} % 450);
      if (cmp_random) cmp = $random(seed);
    end

  // UNKNOWN OUTPUTS
  always @(outputs)
    if (armed && $isunknown(outputs))
      fail(UNKNOWN, $sformatf("code %b cal %b follow %b short %b strobe %b done %b",
                              code, cal, follow, short, strobe, done));

  // EXPECTED OUTPUTS AFTER EACH RISING EDGE
  always @(posedge clk) begin
    logic [5:0] want_code;
    logic       want_cal, want_follow, want_short, want_strobe, want_done;
    int         cycle;

    if (reset_pending) begin
      armed = 1;
      reset_pending = 0;
    end

    if (released) begin
      edges++;
      cycle = edges - 1 - SYNC_CYCLES;    // trial cycle that this edge ends
      if (cycle >= 0 && cycle < TRIALS * TRIAL_CYCLES && cycle % TRIAL_CYCLES == TRIAL_CYCLES - 1)
        decisions[cycle / TRIAL_CYCLES] = cmp;
    end

    #1;
    if (armed && $isunknown(outputs))
      fail(UNKNOWN, $sformatf("code %b cal %b follow %b short %b strobe %b done %b",
                              code, cal, follow, short, strobe, done));

    if (!released) begin
      if (armed && rst_n === 1'b0 && outputs !== {6'd32, 5'b11000})
        fail(RESET_VALUE, $sformatf("in reset: code %0d cal %b follow %b short %b strobe %b done %b",
                                    code, cal, follow, short, strobe, done));
    end else begin
      cycle = edges - SYNC_CYCLES;        // trial cycle that starts here
      if (cycle < 0) begin
        want_code = 6'd32;
        {want_cal, want_follow, want_short, want_strobe, want_done} = 5'b11000;
      end else if (cycle < TRIALS * TRIAL_CYCLES) begin
        want_code = code_of(cycle / TRIAL_CYCLES);
        want_cal = 1'b1;
        want_follow = cycle % TRIAL_CYCLES < TRIAL_CYCLES / 2;
        want_short = !want_follow;
        want_strobe = cycle % TRIAL_CYCLES == TRIAL_CYCLES - 1;
        want_done = 1'b0;
      end else begin
        want_code = code_of(TRIALS);
        want_done = edges >= CYCLES_TO_DONE;
        want_cal = !want_done;
        {want_follow, want_short, want_strobe} = 3'b100;
      end
      if (outputs !== {want_code, want_cal, want_follow, want_short, want_strobe, want_done})
        fail(SEQUENCE, $sformatf("edge %0d after release: code %0d cal %b follow %b short %b strobe %b done %b, want %0d %b %b %b %b %b",
                                 edges, code, cal, follow, short, strobe, done,
                                 want_code, want_cal, want_follow, want_short, want_strobe, want_done));

      if (done === 1'b1 && !done_seen) begin
        done_seen = 1;
        $display("%s: done after %0d cycles, code %0d", scenario, edges, code);
        if (edges != CYCLES_TO_DONE)
          fail(DONE_CYCLE, $sformatf("done rose at cycle %0d, not %0d", edges, CYCLES_TO_DONE));
      end
      if (!done_seen && edges == DONE_LIMIT)
        fail(DONE_CYCLE, $sformatf("no done within %0d cycles", DONE_LIMIT));
    end
  end

  // RESET AND RELEASE
  task automatic assert_reset(input string name);
    scenario = name;
    failed = '0;
    $display("%s: rst_n falls at %0t", name, $time);
    rst_n = 1'b0;
    cmp = 1'bx;
    cmp_random = 0;
    released = 0;
    reset_pending = 1;
  endtask

  task automatic release_reset();
    rst_n = 1'b1;
    cmp_random = 1;
    edges = 0;
    done_seen = 0;
    decisions = 'x;
    released = 1;
  endtask

  task automatic run_to_done();
    repeat (CYCLES_TO_DONE + CYCLES_AFTER_DONE) @(posedge clk);
  endtask

  // Every reset edge lies at least 100 ns from a rising clock edge (700 ns + n us), so none races the clock.
  initial begin
    int cycles, offset;

    $timeformat(-9, 0, " ns", 0);

    // POWER-UP, INPUTS AND STATE UNKNOWN
    rst_n = 1'bx;
    cmp = 1'bx;
    #2345 assert_reset("power_up");
    #3210 release_reset();
    run_to_done();

    // RESET AFTER DONE
    #137 assert_reset("after_done");
    #1550 release_reset();

    // RESET IN THE MIDDLE OF A SEARCH
    cycles = 3 + {$random(seed)} % 370;
    offset = 100 + {$random(seed)} % 450;
    repeat (cycles) @(posedge clk);
    #offset assert_reset("mid_search");
    #(2 * PERIOD + 330) release_reset();
    run_to_done();

    // RESET SHORTER THAN A CYCLE
    cycles = 3 + {$random(seed)} % 370;
    repeat (cycles) @(posedge clk);
    #250 assert_reset("short_pulse");
    #300 release_reset();
    run_to_done();

    $display("reset_failures = %0d", failures);
    $finish(0);
  end

endmodule
