// Self-checking testbench of the test-mode controller, fed by the chain model as the tester drives it.
`timescale 1ns / 1ps

module lw_ctrl_tb;

  localparam real CLOCK_NS = 10000.0;       // comparator clock, 100 kHz
  localparam real SQUARE_HALF_NS = 500000.0;  // tester square, 1 kHz
  localparam real SQUARE_MV = 5.0;
  localparam int  CLOCKS = 200;
  localparam int  START_CLOCKS = 3;         // two synchroniser flops and the edge detector
  localparam int  TIMEOUT_CLOCKS = 220;

  // The 200 counted clocks span exactly two periods of the square, so the count is 100. Each of the
  // window's four crossings can move one decision by a clock, which gives 96 to 104.
  localparam int  SQUARE_LOW = 96;
  localparam int  SQUARE_HIGH = 104;

  // SIGNALS
  logic clk, rst_n, tmode, phase;
  real carrier_mv, test_mv;
  real out_mv;
  logic cmp;
  logic [7:0] count;
  logic done;

  lw_chain_bench chain (
      .tmode,
      .carrier_mv,
      .test_mv,
      .clk,
      .cmp,
      .out_mv
  );

  lw_ctrl dut (
      .clk,
      .rst_n,
      .tmode,
      .phase,
      .cmp,
      .count,
      .done
  );

  // TESTER SQUARE
  // Its edges fall 3 us after a clock edge, so out_mv crosses zero well away from a decision.
  logic square_on, square_high;

  initial begin
    square_high = 1'b1;
    #3300;
    forever #(SQUARE_HALF_NS) square_high = ~square_high;
  end

  always @* test_mv = square_on ? (square_high ? SQUARE_MV : -SQUARE_MV) : 0.0;

  // CHECKS
  int failures = 0, checks = 0;
  int unknowns;
  logic released;
  real offset_mv;

  task automatic check(input logic passed, input string what);
    checks++;
    if (passed !== 1'b1) begin
      failures++;
      $display("FAIL at %.3f ms: %s (count %0d, done %b, out_mv %.1f)", $realtime / 1.0e6, what, count, done, out_mv);
    end
  endtask

  // Every clock after the first release of reset is sampled for unknown outputs. Each output gets its own
  // $isunknown because Icarus 13 reports a concatenation as unknown whatever its bits.
  initial begin
    unknowns = 0;
    forever begin
      @(negedge clk);
      if (released && ($isunknown(count) || $isunknown(done))) unknowns++;
    end
  end

  task automatic wait_clocks(input int number);
    repeat (number) @(negedge clk);
  endtask

  // MEASUREMENT
  // Raises phase at a falling clk edge, checks the clear at the start, and waits for done.
  task automatic measure(input string name, output int result);
    int taken;
    phase = 1'b1;
    wait_clocks(START_CLOCKS);
    check(count === 8'd0 && done === 1'b0, $sformatf("%s: count cleared and done low at the start", name));
    taken = START_CLOCKS;
    while (done !== 1'b1 && taken < TIMEOUT_CLOCKS) begin
      wait_clocks(1);
      taken++;
    end
    check(taken == START_CLOCKS + CLOCKS, $sformatf("%s: done after %0d clocks", name, taken));
    check(!$isunknown(count), $sformatf("%s: count known", name));
    result = int'(count);
    $display("%s: count %0d after %0d clocks", name, result, taken);
  endtask

  task automatic drop_phase();
    phase = 1'b0;
    wait_clocks(START_CLOCKS + 1);
  endtask

  // SEQUENCE
  int result, held;

  initial begin
    {rst_n, tmode, phase, square_on, released} = 5'b01000;
    carrier_mv = 0.0;
    if (!$value$plusargs("offset_mv=%f", offset_mv)) $fatal(1, "the bench needs +offset_mv=");
    if (offset_mv > -0.1 && offset_mv < 0.1) $fatal(1, "+offset_mv= must be at least 0.1 mV either way");

    // Reset release
    wait_clocks(5);
    rst_n = 1'b1;
    released = 1'b1;
    wait_clocks(5);
    check(count === 8'd0 && done === 1'b0, "idle after reset");

    // No input, offset alone
    // It runs first, while the amplifier's coupling is still settled at zero input.
    measure("no input", result);
    if (offset_mv > 0.0) check(result == 0, $sformatf("no input, offset %.2f mV: count %0d", offset_mv, result));
    else check(result == CLOCKS, $sformatf("no input, offset %.2f mV: count %0d", offset_mv, result));

    // Count held with phase high, then low
    held = int'(count);
    wait_clocks(20);
    check(int'(count) == held && done === 1'b1, "held while phase stays high");
    drop_phase();
    wait_clocks(20);
    check(int'(count) == held && done === 1'b1, "held after phase falls");

    // Square far above the threshold
    square_on = 1'b1;
    wait_clocks(100);
    measure("square", result);
    check(result >= SQUARE_LOW && result <= SQUARE_HIGH, $sformatf("square: count %0d", result));
    drop_phase();

    // Second measurement
    measure("second square", result);
    check(result >= SQUARE_LOW && result <= SQUARE_HIGH, $sformatf("second square: count %0d", result));
    drop_phase();

    // Phase falling mid-count
    phase = 1'b1;
    wait_clocks(80);
    check(count > 0 && done === 1'b0, "counting before phase falls");
    phase = 1'b0;
    wait_clocks(START_CLOCKS);
    check(count === 8'd0 && done === 1'b0, "phase fell mid-count: count abandoned");
    wait_clocks(CLOCKS);
    check(count === 8'd0 && done === 1'b0, "phase fell mid-count: no late done");

    // Reset mid-count
    phase = 1'b1;
    wait_clocks(80);
    check(count > 0 && done === 1'b0, "counting before reset");
    #(CLOCK_NS / 4) rst_n = 1'b0;
    #1;
    check(count === 8'd0 && done === 1'b0, "reset mid-count clears at once");
    wait_clocks(2);
    phase = 1'b0;
    wait_clocks(2);
    rst_n = 1'b1;
    wait_clocks(CLOCKS + 10);
    check(count === 8'd0 && done === 1'b0, "after reset: idle with phase low");

    // Test mode low
    measure("before test mode falls", result);
    check(result >= SQUARE_LOW && result <= SQUARE_HIGH, $sformatf("before test mode falls: count %0d", result));
    tmode = 1'b0;
    wait_clocks(1);
    check(count === 8'd0 && done === 1'b0, "test mode low clears the result");
    drop_phase();
    phase = 1'b1;
    wait_clocks(CLOCKS + 10);
    check(count === 8'd0 && done === 1'b0, "phase rise outside test mode is ignored");
    tmode = 1'b1;
    wait_clocks(CLOCKS + 10);
    check(count === 8'd0 && done === 1'b0, "test mode rising under a high phase starts nothing");
    drop_phase();
    measure("back in test mode", result);
    check(result >= SQUARE_LOW && result <= SQUARE_HIGH, $sformatf("back in test mode: count %0d", result));
    drop_phase();

    chain.report(checks, failures, unknowns);
  end

endmodule
