`timescale 1ns / 1ps

// Power-up, search, done and range changes of manpd_cal, printed for the timing diagram.
module timing_tb;

  localparam real PERIOD = 1000.0;  // ns, 1 MHz
  localparam int TARGET = 33;       // code at which out crosses vref

  logic       clk = 0, rst_n = 0, range = 0, running = 1;
  logic [5:0] code;
  logic       cal, follow, short, strobe, done;
  logic       cmp;
  int         edges = 0;            // rising edges since the reset release

  // cmp is 1 while out lies above vref, and a higher code lowers out.
  assign cmp = code <= TARGET;

  manpd_cal dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .range(range), .code(code), .cal(cal),
                 .follow(follow), .short(short), .strobe(strobe), .done(done));

  // CLOCK
  // Rising edges at (k + 1/2) us, as the d_osc clock of the cal bench.
  initial begin
    #(PERIOD / 2);
    forever begin
      if (running) clk = 1;
      #(PERIOD / 2) clk = 0;
      #(PERIOD / 2);
    end
  end

  always @(posedge clk) if (rst_n) edges <= edges + 1;

  // TRACE
  always @(rst_n or range or running or code or cal or follow or short or strobe or done)
    $display("trace %0.1f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", $realtime, edges, rst_n, range, running,
             code, cal, follow, short, strobe, done);

  task automatic wait_edges(int count);
    repeat (count) @(posedge clk);
    #(PERIOD / 4);
  endtask

  initial begin
    // POWER-UP AND SEARCH
    #5000 rst_n = 1;
    wait (done);
    $display("event done %0d", edges);

    // RANGE CHANGE AFTER DONE
    wait_edges(12);
    range = 1;
    $display("event range_rise %0d", edges);
    wait_edges(12);

    // CLOCK STOPPED AFTER DONE
    running = 0;
    $display("event clock_stop %0d", edges);
    #8000 range = 0;
    $display("event range_fall_stopped %0d", edges);
    #8000 running = 1;
    $display("event clock_start %0d", edges);
    wait_edges(12);
    $display("event held %0d code %0d done %0d", edges, code, done);

    // RANGE CHANGE DURING THE SEARCH
    rst_n = 0;
    #(PERIOD) rst_n = 1;
    edges = 0;
    wait_edges(100);
    range = 1;
    $display("event restart_change %0d", edges);
    wait (done);
    $display("event restart_done %0d code %0d", edges, code);
    $finish;
  end

endmodule
