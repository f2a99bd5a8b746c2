// Successive-approximation offset search for the manpd trim DAC.
module manpd_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       range,
  output logic [5:0] code,
  output logic       cal,
  output logic       follow,
  output logic       short,
  output logic       strobe,
  output logic       done
);

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // RANGE SYNCHRONISER AND EDGE DETECTOR
  logic [1:0] range_sync;
  logic       range_seen;  // synchronised level of the running search
  logic       range_edge;
  logic       range_quiet; // no change in the second stage at the next edge

  // While the sequencer is held in reset, range_seen loads the first stage rather than the second,
  // so the level present at reset release is not taken for an edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      range_sync <= 2'b00;
      range_seen <= 1'b0;
    end else begin
      range_sync <= {range_sync[0], range};
      range_seen <= reset_n ? range_sync[1] : range_sync[0];
    end

  // range_quiet reads the first stage, which may go metastable. It holds back done alone, and it has
  // the whole clock period to settle before done's flop and the second stage sample it together.
  assign range_edge  = range_sync[1] ^ range_seen;
  assign range_quiet = range_sync[1] == range_sync[0];

  // TRIAL SEQUENCER
  logic [5:0] phase;       // cycle within the trial
  logic [5:0] trial_bit;   // one-hot, bit under test
  logic [5:0] phase_next;
  logic       restart;

  assign phase_next = phase + 6'd1;

  // done waits while the two range stages differ, so a change taken before the edge that would
  // raise done restarts the search. Once done is high the code is held until reset, because a range
  // change is made under light and a new search would take the photocurrent for offset.
  assign restart = range_edge && !done;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase     <= 6'd0;
      trial_bit <= 6'b100000;
      code      <= 6'b100000;
      cal       <= 1'b1;
      follow    <= 1'b1;
      short     <= 1'b0;
      strobe    <= 1'b0;
      done      <= 1'b0;
    end else if (restart) begin
      // The restart takes effect at the third rising edge after the change, and done follows at the 388th.
      phase     <= 6'd0;
      trial_bit <= 6'b100000;
      code      <= 6'b100000;
      cal       <= 1'b1;
      follow    <= 1'b1;
      short     <= 1'b0;
      strobe    <= 1'b0;
      done      <= 1'b0;
    end else if (!done) begin
      if (trial_bit == 6'd0) begin
        if (range_quiet) begin
          cal  <= 1'b0;
          done <= 1'b1;
        end
      end else begin
        phase  <= phase_next;
        follow <= ~phase_next[5];
        short  <= phase_next[5];
        strobe <= &phase_next;

        // cmp is held by the latch's SR stage through the strobe cycle, so it is taken without a synchroniser.
        if (&phase) begin
          code      <= (cmp ? code : code & ~trial_bit) | (trial_bit >> 1);
          trial_bit <= trial_bit >> 1;
        end
      end
    end

endmodule
