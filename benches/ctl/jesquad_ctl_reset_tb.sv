// Reset test of the range controller: no unknown output from the moment reset asserts.
`timescale 1ns/1ps
module jesquad_ctl_reset_tb;

  localparam real HALF_PERIOD_NS = 15258.789;
  localparam real PERIOD_NS = 2.0 * HALF_PERIOD_NS;
  localparam int unsigned SEED = 32'd4099;
  localparam real SAMPLE_NS = 1.0e3;

  // Reset and request start undriven, as at power-up.
  logic clk = 1'b0;
  logic run_clock = 1'b1;
  logic rst_n = 1'bx;
  logic range_req = 1'bx;
  wire range, ready;
  int unsigned seed = SEED;

  // Short counts keep the test brief; reset does not depend on them.
  jesquad_ctl #(.START_COUNT(40), .SETTLE_L(30), .SETTLE_H(6)) dut (
    .clk(clk), .rst_n(rst_n), .range_req(range_req), .range(range), .ready(ready));

  always #(HALF_PERIOD_NS) if (run_clock) clk = ~clk;

  // UNKNOWN OUTPUTS after the first reset asserts
  int x_outputs = 0;
  bit armed = 0;
  int samples = 0;

  task automatic look(input string when);
    samples++;
    if (armed && ($isunknown(range) || $isunknown(ready))) begin
      x_outputs++;
      if (x_outputs <= 20)
        $display("ctl_reset: unknown output at %0.3f us %s: range %b, ready %b", $realtime * 1e-3, when, range, ready);
    end
  endtask

  always @(negedge rst_n) begin
    #1 armed = 1;
    look("after reset asserted");
  end
  always @(range or ready) #0 look("on an output change");
  always @(posedge clk) #1 look("after a clock edge");
  always #(SAMPLE_NS) look("between edges");

  task automatic pause_cycles(input real cycles);
    #(cycles * PERIOD_NS);
  endtask

  task automatic requests(input int count);
    for (int index = 0; index < count; index++) begin
      range_req = ~range_req;
      pause_cycles(0.31 + ($urandom(seed) % 60));
      if ($urandom(seed) % 3 == 0) begin
        range_req = ~range_req;
        pause_cycles(0.2 + 0.7 * ($urandom(seed) % 100) / 100.0);
        range_req = ~range_req;
      end
    end
  endtask

  initial begin
    // power-up: clock running, reset and request unknown
    pause_cycles(3.4);
    rst_n = 1'b0;
    pause_cycles(2.3);
    range_req = 1'b0;
    pause_cycles(2.0);
    rst_n = 1'b1;
    requests(12);

    // reset in the middle of a settle count, clock running
    range_req = ~range_req;
    pause_cycles(4.6);
    rst_n = 1'b0;
    pause_cycles(3.1);
    rst_n = 1'b1;
    requests(8);

    // reset with the clock stopped, released before it starts again
    run_clock = 1'b0;
    pause_cycles(1.7);
    rst_n = 1'b0;
    pause_cycles(2.2);
    rst_n = 1'b1;
    pause_cycles(1.4);
    run_clock = 1'b1;
    requests(8);

    // reset pulse shorter than a clock period
    rst_n = 1'b0;
    #(0.1 * PERIOD_NS);
    rst_n = 1'b1;
    requests(4);

    if (!armed || samples < 1000) begin
      $display("ctl_reset: the outputs were not watched");
      x_outputs++;
    end
    $display("ctl_reset: %0d samples, ended at %0.2f ms", samples, $realtime * 1e-6);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule
