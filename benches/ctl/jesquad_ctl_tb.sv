// Self-checking testbench of the range controller driving the filter's real-number model.
`timescale 1ns/1ps
module jesquad_ctl_tb;

  // SETTINGS
  localparam real HALF_PERIOD_NS = 15258.789;   // 32.768 kHz, on the 1 ps grid
  localparam real PERIOD_NS = 2.0 * HALF_PERIOD_NS;
  localparam int unsigned SEED = 32'd7031;
  localparam int EVENTS = 48;
  localparam real VCM = 0.3;
  localparam real AMPLITUDE_V = 0.04;           // 80 mVpp about mid-supply
  localparam real SINE_HZ = 20.0;               // passed by both ranges, LP phases 38 deg apart
  localparam real INPUT_STEP_NS = 10.0e3;
  localparam real CHECK_STEP_NS = 20.0e3;
  localparam real TOLERANCE_V = 0.01 * AMPLITUDE_V;
  localparam int LATENCY = 2;                   // request to RANGE, clock edges
  localparam int RELEASE_EDGES = 2;             // reset leaves the controller through two flops
  localparam int SLACK = 3;                     // clock edges allowed past a count
  localparam real EDGE_GUARD_NS = 5.0;          // stimulus keeps off the clock edges

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic range_req = 1'b0;
  wire range, ready;
  real in = VCM;
  real lp, bp, hp, lp_l, bp_l, hp_l, lp_h, bp_h, hp_h;

  // DEVICES: the controlled filter, and one filter held in each range from the start
  jesquad_ctl dut (.clk(clk), .rst_n(rst_n), .range_req(range_req), .range(range), .ready(ready));
  jesquad_model filter (.in(in), .range(range), .lp(lp), .bp(bp), .hp(hp));
  jesquad_model held_l (.in(in), .range(1'b0), .lp(lp_l), .bp(bp_l), .hp(hp_l));
  jesquad_model held_h (.in(in), .range(1'b1), .lp(lp_h), .bp(bp_h), .hp(hp_h));

  always #(HALF_PERIOD_NS) clk = ~clk;
  always #(INPUT_STEP_NS) in = VCM + AMPLITUDE_V * $sin(2.0 * 3.14159265358979 * SINE_HZ * $realtime * 1e-9);

  int failures = 0;
  int unsigned seed = SEED;

  task automatic fail(input string what);
    failures++;
    if (failures <= 40) $display("ctl: FAIL at %0.3f ms: %s", $realtime * 1e-6, what);
  endtask

  function automatic int unsigned count_of(input logic target);
    count_of = target ? dut.SETTLE_H : dut.SETTLE_L;
  endfunction

  // RANGE FOLLOWS THE SYNCHRONISED REQUEST
  logic [LATENCY:0] samples = '0;
  realtime last_edge = 0;
  int release_edges = 0;

  always @(posedge clk) begin
    last_edge = $realtime;
    if (rst_n === 1'b1 && release_edges < RELEASE_EDGES) begin
      samples = {samples[LATENCY-1:0], 1'b0};
      release_edges++;
    end else if (rst_n === 1'b1) samples = {samples[LATENCY-1:0], range_req};
    #1;
    if (rst_n === 1'b1 && range !== samples[LATENCY])
      fail($sformatf("RANGE is %b, the request %0d edges before was %b", range, LATENCY, samples[LATENCY]));
  end

  // RESET STATE
  realtime released = 0;
  realtime earliest = 0;            // ready may rise from here
  realtime deadline = 0;            // and must have risen by here
  bit waiting = 0;
  bit in_reset = 0;

  always @(negedge rst_n) begin
    in_reset = 1;
    waiting = 0;
    samples = '0;
    #1;
    if (range !== 1'b0 || ready !== 1'b0) fail("outputs not at their reset values in reset");
  end

  always @(posedge rst_n) begin
    in_reset = 0;
    released = $realtime;
    release_edges = 0;
    earliest = $realtime + dut.START_COUNT * PERIOD_NS;
    deadline = $realtime + (dut.START_COUNT + RELEASE_EDGES + SLACK) * PERIOD_NS;
    waiting = 1;
  end

  // SETTLE WINDOWS: each change of RANGE opens one
  realtime changed = 0;
  int changes = 0;

  always @(range) if (!in_reset && !$isunknown(range)) begin
    realtime next_earliest, next_deadline;
    changed = $realtime;
    changes++;
    next_earliest = $realtime + count_of(range) * PERIOD_NS;
    next_deadline = $realtime + (count_of(range) + SLACK) * PERIOD_NS;
    earliest = (waiting && earliest > next_earliest) ? earliest : next_earliest;
    deadline = (waiting && deadline > next_deadline) ? deadline : next_deadline;
    waiting = 1;
    #1;
    if (ready !== 1'b0) fail("ready still high after RANGE changed");
  end

  // LP AGAINST THE FILTER HELD IN THE SAME RANGE
  real error_v;
  realtime settled = -1.0;          // LP within tolerance since
  bit flagged = 0;
  real settle_l_ms = 0.0, settle_h_ms = 0.0, spare_l_ms = 1.0e9, spare_h_ms = 1.0e9;
  int rises_l = 0, rises_h = 0;

  function automatic real lp_error();
    lp_error = (range === 1'b1) ? lp - lp_h : lp - lp_l;
    if (lp_error < 0.0) lp_error = -lp_error;
  endfunction

  always #(CHECK_STEP_NS) begin
    if (!in_reset && ($isunknown(range) || $isunknown(ready)) && released > 0)
      fail("unknown output");
    if (rst_n === 1'b0 && (range !== 1'b0 || ready !== 1'b0))
      fail("outputs left their reset values in reset");
    error_v = lp_error();
    if (error_v >= TOLERANCE_V) settled = -1.0;
    else if (settled < 0.0) settled = $realtime;
    if (ready === 1'b1 && error_v >= TOLERANCE_V && !flagged) begin
      fail($sformatf("ready high with LP %0.3f mV from the held filter", error_v * 1e3));
      flagged = 1;
    end
    if (waiting && ready !== 1'b1 && $realtime > deadline) begin
      fail($sformatf("ready still low %0.2f ms after the change", ($realtime - changed) * 1e-6));
      waiting = 0;
    end
  end

  always @(posedge ready) if (!in_reset) begin
    real settle_ms, spare_ms;
    flagged = 0;
    if (!waiting) fail("ready rose with no wait pending");
    else if ($realtime < earliest - 1.0)
      fail($sformatf("ready rose %0.2f ms before its count ended", (earliest - $realtime) * 1e-6));
    waiting = 0;
    error_v = lp_error();
    if (error_v >= TOLERANCE_V || settled < 0.0) begin
      fail($sformatf("ready rose with LP %0.3f mV from the held filter", error_v * 1e3));
      flagged = 1;
    end else if (changes > 0 && changed > released) begin
      settle_ms = (settled - changed) * 1e-6;
      spare_ms = ($realtime - settled) * 1e-6;
      if (range) begin
        rises_h++;
        if (settle_ms > settle_h_ms) settle_h_ms = settle_ms;
        if (spare_ms < spare_h_ms) spare_h_ms = spare_ms;
      end else begin
        rises_l++;
        if (settle_ms > settle_l_ms) settle_l_ms = settle_ms;
        if (spare_ms < spare_l_ms) spare_l_ms = spare_ms;
      end
    end
  end

  // STIMULUS
  int glitches = 0, during_settling = 0, during_startup = 0, resets = 0;

  // Keeps a stimulus time clear of the next rising edge.
  task automatic pause_ns(input real delay);
    realtime target;
    real phase;
    target = $realtime + delay;
    phase = target - last_edge;
    while (phase >= PERIOD_NS) phase = phase - PERIOD_NS;
    if (phase < EDGE_GUARD_NS || phase > PERIOD_NS - EDGE_GUARD_NS) target = target + 2.0 * EDGE_GUARD_NS;
    #(target - $realtime);
  endtask

  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * ($urandom(seed) % 1000001) / 1.0e6;
  endfunction

  task automatic toggle();
    if (rst_n === 1'b1 && $realtime < released + dut.START_COUNT * PERIOD_NS) during_startup++;
    else if (ready === 1'b0 && rst_n === 1'b1) during_settling++;
    range_req = ~range_req;
  endtask

  task automatic glitch();
    toggle();
    glitches++;
    pause_ns(uniform(0.05, 0.9) * PERIOD_NS);
    range_req = ~range_req;
  endtask

  task automatic hold_until_ready();
    realtime limit;
    limit = $realtime + (dut.MAX_COUNT + 50) * PERIOD_NS;
    while (ready !== 1'b1 && $realtime < limit) pause_ns(PERIOD_NS);
    pause_ns(uniform(1.0, 400.0) * PERIOD_NS);
  endtask

  task automatic reset_pulse();
    resets++;
    rst_n = 1'b0;
    pause_ns(uniform(1.2, 20.0) * PERIOD_NS);
    rst_n = 1'b1;
  endtask

  int kind;

  initial begin
    $display("ctl: seed %0d, counts start %0d, L %0d, H %0d", SEED, dut.START_COUNT, dut.SETTLE_L, dut.SETTLE_H);
    pause_ns(0.3 * PERIOD_NS);
    reset_pulse();

    // requests during start-up
    pause_ns(uniform(10.0, 0.4 * dut.START_COUNT) * PERIOD_NS);
    toggle();
    pause_ns(uniform(2.0, 0.3 * dut.START_COUNT) * PERIOD_NS);
    glitch();
    pause_ns(uniform(2.0, 0.2 * dut.START_COUNT) * PERIOD_NS);
    toggle();
    hold_until_ready();

    for (int event_index = 0; event_index < EVENTS; event_index++) begin
      kind = $urandom(seed) % 10;
      if (event_index == EVENTS / 2) begin
        reset_pulse();
        hold_until_ready();
      end else if (kind < 2) begin
        glitch();
        pause_ns(uniform(1.0, 8.0) * PERIOD_NS);
      end else if (kind < 5) begin
        toggle();
        pause_ns(uniform(LATENCY + 1.0, 0.9 * count_of(range_req)) * PERIOD_NS);
      end else begin
        toggle();
        hold_until_ready();
      end
    end
    if (range_req !== range || ready !== 1'b1) begin
      toggle();
      hold_until_ready();
    end

    // COVERAGE of the stimulus
    if (glitches == 0) fail("no glitch was applied");
    if (during_settling == 0) fail("no request came during settling");
    if (during_startup == 0) fail("no request came during start-up");
    if (rises_l == 0 || rises_h == 0) fail("ready rose after a change in only one range");
    if (resets < 2) fail("no reset in operation");

    $display("ctl: %0d changes, %0d glitches, %0d requests during settling, %0d during start-up, %0d resets",
             changes, glitches, during_settling, during_startup, resets);
    $display("ctl: ready after a settled change: %0d into L, %0d into H", rises_l, rises_h);
    $display("ctl: longest LP settling %0.2f ms into L, %0.2f ms into H", settle_l_ms, settle_h_ms);
    $display("ctl: least wait after settling %0.2f ms into L, %0.2f ms into H", spare_l_ms, spare_h_ms);
    $display("ctl: ended at %0.1f ms", $realtime * 1e-6);
    $display("settle_l_ms = %0.3f", settle_l_ms);
    $display("settle_h_ms = %0.3f", settle_h_ms);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
