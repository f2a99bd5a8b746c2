`timescale 1ns / 1ps

module reset_test;

  localparam int PERIOD = 1000;           // ns, 1 MHz
  localparam int SYNC_CYCLES = 2;
  localparam int RANGE_SYNC_CYCLES = 2;   // from the edge that first sees a range change to the restart
  localparam int TRIAL_CYCLES = 64;
  localparam int TRIALS = 6;
  localparam int SEARCH_CYCLES = TRIALS * TRIAL_CYCLES + 1;
  localparam int CYCLES_TO_DONE = SYNC_CYCLES + SEARCH_CYCLES;
  localparam int RANGE_TO_DONE = 1 + RANGE_SYNC_CYCLES + SEARCH_CYCLES;
  localparam int DONE_LIMIT = 400;
  localparam int CYCLES_AFTER_DONE = 40;

  // CHECKS
  localparam int UNKNOWN = 0;
  localparam int RESET_VALUE = 1;
  localparam int SEQUENCE = 2;
  localparam int DONE_CYCLE = 3;
  localparam int DONE_HELD = 4;
  localparam int CHECKS = 5;

  logic       clk, rst_n, cmp, range;
  logic [5:0] code;
  logic       cal, follow, short, strobe, done;
  logic [10:0] outputs;

  // Icarus misreads $isunknown of a concatenation, so the outputs are gathered into one vector.
  assign outputs = {code, cal, follow, short, strobe, done};

  manpd_cal dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .range  (range),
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
  int          seed = 1;                  // fixed, so every run draws the same cmp and range edges
  bit          armed = 0;                 // outputs must be known
  bit          reset_pending = 0;         // rst_n fell, no clock edge yet
  bit          released = 0;
  bit          done_seen = 0;
  bit          done_risen = 0;            // done rose since rst_n last fell
  bit          cmp_random = 0;
  int          edges = 0;                 // rising edges since the release
  int          start_edge;                // edge that starts trial cycle 0 of the running search
  int          change_edge;               // edge that first saw the last restarting change, 0 for none
  logic        range_sampled;             // range at the previous rising edge
  logic [RANGE_SYNC_CYCLES-1:0] changes;  // restarting changes seen at the last edges, latest in bit 0
  logic        model_done = 0;            // expected done after the previous edge
  int          ignored = 0;               // range changes ignored since the release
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

  // DONE HELD UNTIL RESET
  always @(posedge done)
    if (rst_n === 1'b1) done_risen = 1;

  always @(negedge done)
    if (done_risen && rst_n === 1'b1)
      fail(DONE_HELD, $sformatf("done fell at edge %0d after release with rst_n high", edges));

  // EXPECTED OUTPUTS AFTER EACH RISING EDGE
  always @(posedge clk) begin
    logic [5:0] want_code;
    logic       want_cal, want_follow, want_short, want_strobe, want_done;
    bit         done_next;                // done after this edge
    int         cycle;

    if (reset_pending) begin
      armed = 1;
      reset_pending = 0;
    end

    // The level that the first edge after the release sees is no change. Done rises at the end of
    // a search unless a change was taken at the previous edge, because its restart is on the way.
    // A change restarts the search when done is still low after this edge, and is held otherwise.
    done_next = model_done;
    if (released) begin
      bit changed, restarting;
      edges++;
      changed = edges > 1 && range !== range_sampled;
      if (changes[RANGE_SYNC_CYCLES - 1]) begin
        start_edge = edges;
        done_seen = 0;
        decisions = 'x;
      end
      done_next = model_done || (edges - start_edge >= SEARCH_CYCLES && !changes[0]);
      restarting = changed && !done_next;
      changes = {changes[RANGE_SYNC_CYCLES - 2:0], restarting};
      if (restarting)
        change_edge = edges;
      if (changed && !restarting) begin
        ignored++;
        $display("%s: range change ignored at edge %0d, done high", scenario, edges);
      end
      range_sampled = range;

      cycle = edges - 1 - start_edge;     // trial cycle that this edge ends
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
      cycle = edges - start_edge;         // trial cycle that starts here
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
        want_done = done_next;
        want_cal = !want_done;
        {want_follow, want_short, want_strobe} = 3'b100;
      end
      model_done = want_done;
      if (outputs !== {want_code, want_cal, want_follow, want_short, want_strobe, want_done})
        fail(SEQUENCE, $sformatf("edge %0d after release: code %0d cal %b follow %b short %b strobe %b done %b, want %0d %b %b %b %b %b",
                                 edges, code, cal, follow, short, strobe, done,
                                 want_code, want_cal, want_follow, want_short, want_strobe, want_done));

      if (done === 1'b1 && !done_seen) begin
        done_seen = 1;
        if (start_edge == SYNC_CYCLES) begin
          $display("%s: done after %0d cycles, code %0d", scenario, edges, code);
          if (edges != CYCLES_TO_DONE)
            fail(DONE_CYCLE, $sformatf("done rose at cycle %0d, not %0d", edges, CYCLES_TO_DONE));
        end else begin
          $display("%s: done %0d cycles after the range change, code %0d", scenario, edges - change_edge + 1, code);
          if (edges - change_edge + 1 != RANGE_TO_DONE)
            fail(DONE_CYCLE, $sformatf("done rose %0d cycles after the range change, not %0d",
                                       edges - change_edge + 1, RANGE_TO_DONE));
        end
      end
      if (!done_seen && edges - start_edge == DONE_LIMIT - SYNC_CYCLES)
        fail(DONE_CYCLE, $sformatf("no done within %0d cycles", DONE_LIMIT));
    end
  end

  // RESET AND RELEASE
  // range is unknown in reset unless a level is given, which tests that the synchroniser is held too.
  task automatic assert_reset(input string name, input logic level = 1'bx);
    scenario = name;
    failed = '0;
    $display("%s: rst_n falls at %0t", name, $time);
    rst_n = 1'b0;
    cmp = 1'bx;
    range = level;
    cmp_random = 0;
    released = 0;
    reset_pending = 1;
    ignored = 0;
    done_risen = 0;
  endtask

  task automatic release_reset(input logic level);
    rst_n = 1'b1;
    range = level;
    cmp_random = 1;
    edges = 0;
    start_edge = SYNC_CYCLES;
    change_edge = 0;
    changes = '0;
    model_done = 0;
    done_seen = 0;
    decisions = 'x;
    released = 1;
  endtask

  task automatic check_ignored(input int count);
    if (ignored != count)
      fail(SEQUENCE, $sformatf("%0d range changes ignored since the release, not %0d", ignored, count));
  endtask

  task automatic run_to_done();
    repeat (CYCLES_TO_DONE + CYCLES_AFTER_DONE) @(posedge clk);
  endtask

  // range moves between a falling edge and the next rising edge, away from both.
  task automatic change_range(input string name, input int cycles);
    repeat (cycles) @(posedge clk);
    @(negedge clk);
    #(10 + {$random(seed)} % 450);
    scenario = name;
    failed = '0;
    range = !range;
    $display("%s: range goes to %b at %0t", name, range, $time);
  endtask

  // A reset with range low, a change after `first` edges and, unless `gap` is negative, its return
  // `gap` edges later. `held` is the number of the two changes that the logic must ignore.
  task automatic change_about_done(input string name, input int first, input int gap, input int held);
    #137 assert_reset(name, 1'b0);
    #1550 release_reset(1'b0);
    change_range(name, first);
    if (gap >= 0) change_range(name, gap);
    repeat (RANGE_TO_DONE + CYCLES_AFTER_DONE) @(posedge clk);
    check_ignored(held);
  endtask

  // Every reset edge lies at least 100 ns from a rising clock edge (700 ns + n us), so none races the clock.
  initial begin
    int cycles, offset;

    $timeformat(-9, 0, " ns", 0);

    // POWER-UP, INPUTS AND STATE UNKNOWN
    rst_n = 1'bx;
    cmp = 1'bx;
    range = 1'bx;
    #2345 assert_reset("power_up_high");
    #3210 release_reset(1'b1);
    run_to_done();

    // RANGE EDGES AND A ONE-CYCLE PULSE AFTER DONE, CODE HELD
    change_range("range_fall_after_done", 0);
    repeat (CYCLES_AFTER_DONE) @(posedge clk);
    change_range("range_rise_after_done", 0);
    repeat (CYCLES_AFTER_DONE) @(posedge clk);
    change_range("range_pulse_after_done", 0);
    change_range("range_pulse_after_done", 0);
    repeat (RANGE_TO_DONE + CYCLES_AFTER_DONE) @(posedge clk);
    check_ignored(4);

    // RESET AFTER DONE, THEN IN THE MIDDLE OF A SEARCH, RANGE LOW
    #137 assert_reset("after_done_low");
    #1550 release_reset(1'b0);
    cycles = 3 + {$random(seed)} % 370;
    offset = 100 + {$random(seed)} % 450;
    repeat (cycles) @(posedge clk);
    #offset assert_reset("mid_search_low");
    #(2 * PERIOD + 330) release_reset(1'b0);
    change_range("range_rise_mid_search", 3 + {$random(seed)} % 370);
    repeat (RANGE_TO_DONE + CYCLES_AFTER_DONE) @(posedge clk);
    check_ignored(0);

    // ONE-CYCLE PULSE IN THE MIDDLE OF A SEARCH, TWO RESTARTS
    #137 assert_reset("pulse_mid_search", 1'b1);
    #1550 release_reset(1'b1);
    change_range("range_pulse_mid_search", 3 + {$random(seed)} % 370);
    change_range("range_pulse_mid_search", 0);
    repeat (RANGE_TO_DONE + CYCLES_AFTER_DONE) @(posedge clk);
    check_ignored(0);

    // RANGE EDGES ABOUT DONE
    // Edge 386 takes the change, so done waits for the restart at edge 388.
    change_about_done("range_before_done", CYCLES_TO_DONE - 2, -1, 0);

    // Edge 387 takes the change and raises done, so the code is held, and one edge later too.
    change_about_done("range_on_done", CYCLES_TO_DONE - 1, -1, 1);
    change_about_done("range_after_done_edge", CYCLES_TO_DONE, -1, 1);

    // A pulse that starts one cycle earlier restarts twice, and done waits for the second restart.
    change_about_done("range_pulse_before_done", CYCLES_TO_DONE - 2, 0, 0);

    // Both edges of a pulse that starts on done are held, one or two cycles wide.
    change_about_done("range_pulse_on_done", CYCLES_TO_DONE - 1, 0, 2);
    change_about_done("range_pulse_2_on_done", CYCLES_TO_DONE - 1, 2, 2);

    // RANGE EDGE BETWEEN THE FIRST TWO EDGES AFTER THE RELEASE
    #137 assert_reset("range_at_release", 1'b1);
    #1550 release_reset(1'b1);
    change_range("range_at_release", 0);
    repeat (RANGE_TO_DONE + CYCLES_AFTER_DONE) @(posedge clk);

    // RESET SHORTER THAN A CYCLE, RANGE LOW
    cycles = 3 + {$random(seed)} % 370;
    repeat (cycles) @(posedge clk);
    #250 assert_reset("short_pulse_low", 1'b0);
    #300 release_reset(1'b0);
    run_to_done();

    $display("reset_failures = %0d", failures);
    $finish(0);
  end

endmodule
