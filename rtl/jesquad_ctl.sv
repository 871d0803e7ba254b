// Range controller of the jesquad filter: drives RANGE from a synchronised request and holds ready low while the filter settles.
module jesquad_ctl #(
  // COUNTS, in cycles of the 32.768 kHz clock (30.52 us)
  // Start-up: the startup row's limit of 100 ms; LP is within 1 % of the input amplitude of its
  // steady response 64 ms after the supply ramp at ss_cold, the slowest corner (mode bench).
  parameter int unsigned START_COUNT = 3277,
  // Into range L: ten envelope time constants, 10/(0.707*2*pi*fo), at the lowest fo_L that the
  // lp_fo_L row allows (28 Hz), 80.4 ms; twice the measured change (LP 16.6 ms, ISET 11.2 ms at
  // ss_cold) is shorter.
  parameter int unsigned SETTLE_L = 2635,
  // Into range H: twice the measured change, LP settled 6.5 ms after the pin at ss_cold (ISET
  // 6.1 ms), 13 ms; ten envelope time constants at the lowest fo_H allowed (224 Hz) are 10.05 ms.
  parameter int unsigned SETTLE_H = 426
) (
  input  logic clk,        // 32.768 kHz, 1.8 V domain
  input  logic rst_n,      // asynchronous, active low
  input  logic range_req,  // 0 = L, 1 = H, from the system, asynchronous
  output logic range,      // to the filter's RANGE pin
  output logic ready
);

  localparam int unsigned MAX_COUNT = (START_COUNT > SETTLE_L) ?
      ((START_COUNT > SETTLE_H) ? START_COUNT : SETTLE_H) :
      ((SETTLE_L > SETTLE_H) ? SETTLE_L : SETTLE_H);
  localparam int WIDTH = $clog2(MAX_COUNT + 1);

  logic [1:0] release_sync;
  logic reset_n;
  logic [1:0] sync;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] settle;

  // RESET SYNCHRONISER
  // Reset asserts at once but is released on a clock edge, so that no bit of the count leaves reset
  // a cycle apart from the others and wakes with a shorter start-up wait.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign reset_n = release_sync[1];

  // REQUEST SYNCHRONISER
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) sync <= 2'b00;
    else        sync <= {sync[0], range_req};

  // A change in the middle of a count keeps the longer of the two waits.
  assign settle = sync[1] ? WIDTH'(SETTLE_H) : WIDTH'(SETTLE_L);

  // RANGE AND SETTLE COUNT
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      range <= 1'b0;
      count <= WIDTH'(START_COUNT);
    end else if (sync[1] != range) begin
      range <= sync[1];
      count <= (count > settle) ? count : settle;
    end else if (count != '0) begin
      count <= count - 1'b1;
    end

  // READY
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) ready <= 1'b0;
    else        ready <= (count == '0) && (sync[1] == range);

endmodule
