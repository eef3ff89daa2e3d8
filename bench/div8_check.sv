`timescale 1ps / 1ps

module div8_check;

  localparam int HALF_PERIOD = 1250;
  localparam int PERIOD = 2 * HALF_PERIOD;
  localparam int ENTRY_LIMIT = 5;
  localparam int FOLLOW_CYCLES = 24;
  localparam int RATIO_PERIODS = 4000;
  localparam int RESETS = 500;
  localparam int RELEASE_GUARD = 100;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic fb;
  logic [3:0] forced;
  int phase = 0;
  int failures = 0;
  int checks = 0;
  int seed = 1;
  int first_seed;
  longint asserted_at = 0;

  div8 dut (.clk(clk), .rst_n(rst_n), .fb(fb));

  always #HALF_PERIOD clk = ~clk;

  // model of the count
  function automatic logic [3:0] code(int step);
    return step < 5 ? 4'((1 << step) - 1) : 4'(4'b1111 << (step - 4));
  endfunction

  function automatic int position(logic [3:0] state);
    for (int step = 0; step < 8; step++)
      if (state === code(step))
        return step;
    return -1;
  endfunction

  function automatic int draw(int range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic mismatch(string what);
    failures++;
    $display("mismatch: %s at %0d ps", what, $time);
  endtask

  task automatic compare(string where);
    logic [3:0] want;
    want = code(phase);
    checks++;
    if (dut.stage !== want || fb !== want[3])
      mismatch($sformatf("%s, stage %b fb %b where the model has %b fb %b", where, dut.stage, fb, want, want[3]));
  endtask

  task automatic advance(int clocks);
    repeat (clocks) begin
      @(posedge clk);
      phase = (phase + 1) % 8;
      @(negedge clk);
      compare("count");
    end
  endtask

  // fb low during reset
  always @(clk or fb)
    if (rst_n === 1'b0 && $time > asserted_at) begin
      checks++;
      if (fb !== 1'b0)
        mismatch($sformatf("fb is %b during reset", fb));
    end

  // reset pulses
  function automatic bit near_rising_edge(longint at);
    longint since;
    since = (at - HALF_PERIOD) % PERIOD;
    return since < RELEASE_GUARD || since > PERIOD - RELEASE_GUARD;
  endfunction

  // Called at a falling edge. The release is kept 100 ps clear of a rising
  // edge, because a release on the edge is a recovery race that the RTL
  // resolves by event order alone.
  task automatic pulse_reset(int assert_after, int hold);
    longint release_at;
    if (assert_after > HALF_PERIOD) begin
      @(posedge clk);
      phase = (phase + 1) % 8;
      #(assert_after - HALF_PERIOD);
    end else
      #(assert_after);
    rst_n = 1'b0;
    asserted_at = $time;
    phase = 0;
    #1;
    compare("reset asserted");

    release_at = asserted_at + (hold < 2 ? 2 : hold);
    while (near_rising_edge(release_at))
      release_at += RELEASE_GUARD;
    #(release_at - $time);
    rst_n = 1'b1;
    #1;
    compare("reset released");
  endtask

  // forced states
  int slowest_entry = 0;
  logic [3:0] slowest_state = '0;
  int outside = 0;

  task automatic force_state(logic [3:0] state);
    int clocks;
    @(negedge clk);
    forced = state;
    force dut.stage = forced;
    #1;
    release dut.stage;
    #1;
    checks++;
    if (dut.stage !== state) begin
      mismatch($sformatf("state %b was forced but reads %b", state, dut.stage));
      return;
    end

    clocks = 0;
    while (position(dut.stage) < 0 && clocks < ENTRY_LIMIT) begin
      @(posedge clk);
      @(negedge clk);
      clocks++;
    end
    checks++;
    if (position(dut.stage) < 0) begin
      mismatch($sformatf("state %b is still outside the count %0d clocks after it was forced, reading %b",
                         state, ENTRY_LIMIT, dut.stage));
      outside++;
      return;
    end
    if (clocks > slowest_entry) begin
      slowest_entry = clocks;
      slowest_state = state;
    end
    phase = position(dut.stage);
    advance(FOLLOW_CYCLES);
  endtask

  // ratio and duty of fb
  task automatic measure_ratio();
    logic previous;
    int run = 0;
    int clocks = 0;
    int last_rise = -1;
    int periods = 0;
    bit seen_edge = 0;
    previous = fb;
    repeat ((RATIO_PERIODS + 1) * 8) begin
      @(negedge clk);
      clocks++;
      checks++;
      if (fb !== 1'b0 && fb !== 1'b1)
        mismatch($sformatf("fb is %b", fb));
      else if (fb === previous)
        run++;
      else begin
        if (seen_edge && run != 4)
          mismatch($sformatf("fb %s for %0d clocks, not 4", previous ? "high" : "low", run));
        if (fb) begin
          if (last_rise >= 0) begin
            periods++;
            if (clocks - last_rise != 8)
              mismatch($sformatf("fb period of %0d clocks, not 8", clocks - last_rise));
          end
          last_rise = clocks;
        end
        seen_edge = 1;
        previous = fb;
        run = 1;
      end
    end
    checks++;
    if (periods < RATIO_PERIODS)
      mismatch($sformatf("%0d fb periods in %0d clocks, not %0d", periods, clocks, RATIO_PERIODS));
    $display("note: %0d fb periods of 8 clocks, 4 high and 4 low, measured over %0d clocks", periods, clocks);
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed))
      $display("note: no +seed given, seed %0d", seed);
    first_seed = seed;

    // count from reset
    @(negedge clk);
    pulse_reset(HALF_PERIOD / 2, 3 * PERIOD);
    advance(FOLLOW_CYCLES);

    for (int state = 0; state < 16; state++)
      force_state(4'(state));
    if (outside == 0)
      $display("note: every forced state entered the count within %0d clocks, the slowest from %b",
               slowest_entry, slowest_state);
    else
      $display("note: %0d forced states stayed outside the count", outside);

    @(negedge clk);
    pulse_reset(HALF_PERIOD / 2, 2 * PERIOD);
    measure_ratio();

    // random asynchronous resets, the first on a rising edge
    advance(3);
    pulse_reset(HALF_PERIOD, 2);
    advance(FOLLOW_CYCLES);
    for (int trial = 0; trial < RESETS; trial++) begin
      pulse_reset(draw(PERIOD), draw(5 * PERIOD));
      advance(1 + draw(40));
    end
    $display("note: %0d reset pulses at random points from seed %0d", RESETS, first_seed);

    $display("checks %0d", checks);
    $display("failures %0d", failures);
    $finish(0);
  end

endmodule
