// Self-checking testbench of the fast-settle pulse, fed by set decision patterns and by the chain model.
`timescale 1ns / 1ps

module lw_settle_tb;

  localparam real CLOCK_NS = 10000.0;       // comparator clock, 100 kHz
  localparam real DECISION_NS = 5.0;        // a set decision follows its rising edge by this
  localparam real CARRIER_LAG_NS = 3000.0;  // a carrier edge follows its rising edge by this
  localparam real CARRIER_MV = 20.0;
  localparam int  RUN = 20;
  localparam int  PULSE = 2;
  localparam int  REPEAT = RUN + PULSE;     // clocks between pulses under a steady decision
  localparam int  SYNC_CLOCKS = 2;
  localparam int  HALF_BIT = 5;             // decisions, 10 kb/s Manchester
  localparam int  PREAMBLE_BITS = 100;      // 10 ms, three time constants of the 50 Hz coupling
  localparam int  STEADY_CLOCKS = 250;

  // Every run of equal decisions in these frames is 5 or 10 long, before the skew.
  localparam logic [24:0] FRAMES = 25'b0000_1011_0000_1011_0101_0101_0;
  localparam logic [5:0]  WAKE_FRAME = 6'b00_1011;

  // SIGNALS
  logic clk, rst_n, enable, tmode;
  real carrier_mv, test_mv;
  real out_mv;
  logic model_cmp, pattern, from_model, cmp;
  logic settle;

  lw_chain_bench chain (
      .tmode,
      .carrier_mv,
      .test_mv,
      .clk,
      .cmp(model_cmp),
      .out_mv
  );

  assign cmp = from_model ? model_cmp : pattern;

  lw_settle dut (
      .clk,
      .rst_n,
      .enable,
      .cmp,
      .settle
  );

  // PULSE RECORD
  // clocks numbers the rising edges. A pulse is listed by the edge that raised settle and its length in clocks,
  // both read at the falling edges, half a period away from every change of settle.
  int clocks = 0;
  int rises[$];
  int lengths[$];
  int unknowns = 0;
  logic released = 1'b0, high = 1'b0;

  initial forever begin
    @(posedge clk);
    clocks++;
  end

  // Each output gets its own $isunknown because Icarus 13 reports a concatenation as unknown whatever its bits.
  initial forever begin
    @(negedge clk);
    if (released && $isunknown(settle)) unknowns++;
    if (settle === 1'b1 && !high) rises.push_back(clocks);
    if (settle !== 1'b1 && high) lengths.push_back(clocks - rises[rises.size() - 1]);
    high = settle === 1'b1;
  end

  function automatic int rise(input int index);
    return index < rises.size() ? rises[index] : -1;
  endfunction

  function automatic int length(input int index);
    return index < lengths.size() ? lengths[index] : -1;
  endfunction

  // CHECKS
  int failures = 0, checks = 0;

  task automatic check(input logic passed, input string what);
    checks++;
    if (passed !== 1'b1) begin
      failures++;
      $display("FAIL at %.3f ms: %s (pulses %0d, settle %b, out_mv %.1f)", $realtime / 1.0e6, what, rises.size(),
               settle, out_mv);
    end
  endtask

  task automatic wait_clocks(input int number);
    repeat (number) @(posedge clk);
  endtask

  // Pulses from index first on must come every REPEAT clocks and last PULSE clocks each.
  task automatic regular(input string name, input int first, input int least);
    check(rises.size() - first >= least, $sformatf("%s: %0d pulses, at least %0d", name, rises.size() - first, least));
    for (int index = first + 1; index < rises.size(); index++)
      check(rise(index) - rise(index - 1) == REPEAT,
            $sformatf("%s: pulse at clock %0d follows the last by %0d clocks", name, rise(index),
                      rise(index) - rise(index - 1)));
    for (int index = first; index < lengths.size(); index++)
      check(length(index) == PULSE, $sformatf("%s: pulse at clock %0d lasts %0d clocks", name, rise(index),
                                              length(index)));
  endtask

  // SET DECISIONS
  int decided;  // the rising edge of the latest set decision

  task automatic decide(input logic value, input int count);
    repeat (count) begin
      @(posedge clk);
      #(DECISION_NS) pattern = value;
      decided = clocks;
    end
  endtask

  task automatic alternate(input int count);
    repeat (count / 2) begin
      decide(1'b1, 1);
      decide(1'b0, 1);
    end
  endtask

  // A run of 20 from a change, then changing decisions: one pulse, raised by the edge after the 20th decision.
  task automatic single_run(input logic value);
    int first, expected;
    decide(!value, 1);
    decide(value, RUN);
    expected = decided + 1;
    first = rises.size();
    alternate(10);
    check(rises.size() == first + 1, $sformatf("run of 20 %0bs: %0d pulses, not 1", value, rises.size() - first));
    check(rise(first) == expected, $sformatf("run of 20 %0bs: pulse at clock %0d, not %0d", value, rise(first),
                                             expected));
    check(length(first) == PULSE, $sformatf("run of 20 %0bs: pulse of %0d clocks", value, length(first)));
  endtask

  // Just after enable returns or reset ends, a steady decision fires exactly one pulse, 22 clocks later: two
  // for the synchroniser and 20 for the run.
  task automatic restart(input string name);
    int first, expected;
    first = rises.size();
    expected = decided + SYNC_CLOCKS + RUN;
    decide(1'b0, SYNC_CLOCKS + RUN + 1);
    alternate(10);
    check(rises.size() == first + 1, $sformatf("%s: %0d pulses, not 1", name, rises.size() - first));
    check(rise(first) == expected, $sformatf("%s: pulse at clock %0d, not %0d", name, rise(first), expected));
  endtask

  // MANCHESTER DECISIONS
  // A 1 is sent as ones, then zeros, and every half-bit is five decisions. Each run of ones is lengthened by
  // skew and each run of zeros shortened by it, as an offset and unequal edge delays do. The half-bits are read
  // from the bits in place, because Icarus 13 crashes on size() of a queue declared in an automatic task.
  function automatic logic half_level(input logic [24:0] bits, input int index);
    return bits[$bits(bits) - 1 - index / 2] ^ index[0];
  endfunction

  task automatic manchester(input logic [24:0] bits, input int skew);
    int span;
    logic level;
    span = 0;
    for (int index = 0; index < 2 * $bits(bits); index++) begin
      level = half_level(bits, index);
      span += HALF_BIT;
      if (index == 2 * $bits(bits) - 1 || half_level(bits, index + 1) != level) begin
        decide(level, level ? span + skew : span - skew);
        span = 0;
      end
    end
  endtask

  // CARRIER
  task automatic half_bit(input logic on);
    @(posedge clk);
    #(CARRIER_LAG_NS) carrier_mv = on ? CARRIER_MV : 0.0;
    wait_clocks(HALF_BIT - 1);
  endtask

  task automatic send(input logic bit_value);
    half_bit(bit_value);
    half_bit(!bit_value);
  endtask

  // SEQUENCE
  int first, expected;
  real offset_mv;

  initial begin
    {rst_n, enable, tmode, from_model, pattern} = 5'b01000;
    carrier_mv = 0.0;
    test_mv = 0.0;
    if (!$value$plusargs("offset_mv=%f", offset_mv)) $fatal(1, "the bench needs +offset_mv=");
    if (offset_mv > -0.1 && offset_mv < 0.1) $fatal(1, "+offset_mv= must be at least 0.1 mV either way");

    // Reset release
    wait_clocks(5);
    #(CLOCK_NS / 4) rst_n = 1'b1;
    released = 1'b1;
    wait_clocks(5);
    check(settle === 1'b0, "idle after reset");

    // Runs of 19
    first = rises.size();
    decide(1'b1, 1);
    repeat (3) begin
      decide(1'b0, RUN - 1);
      decide(1'b1, RUN - 1);
    end
    decide(1'b0, 1);
    wait_clocks(PULSE + 2);
    check(rises.size() == first, $sformatf("runs of 19: %0d pulses", rises.size() - first));

    // Runs of exactly 20
    single_run(1'b0);
    single_run(1'b1);

    // Steady decision
    decide(1'b1, 1);
    expected = decided + RUN + 1;
    first = rises.size();
    decide(1'b0, RUN + 3 * REPEAT + 10);
    alternate(10);
    check(rises.size() == first + 4, $sformatf("steady decision: %0d pulses, not 4", rises.size() - first));
    check(rise(first) == expected, $sformatf("steady decision: first pulse at clock %0d, not %0d", rise(first),
                                             expected));
    regular("steady decision", first, 4);

    // Enable low
    // A partial run of 15 is left when enable falls, so a pulse before 20 more decisions would be a kept run.
    decide(1'b1, 1);
    decide(1'b0, 15);
    first = rises.size();
    enable = 1'b0;
    decide(1'b0, 3 * REPEAT);
    check(rises.size() == first && settle === 1'b0, $sformatf("enable low: %0d pulses", rises.size() - first));
    enable = 1'b1;
    restart("enable back");

    // Manchester frames with runs of 10 and 11 of both values
    first = rises.size();
    decide(1'b1, 1);
    for (int skew = -1; skew <= 1; skew++) manchester(FRAMES, skew);
    wait_clocks(PULSE + 2);
    check(rises.size() == first, $sformatf("Manchester frames: %0d pulses", rises.size() - first));

    // CHAIN MODEL
    // Silence: the offset pins the comparator.
    from_model = 1'b1;
    wait_clocks(REPEAT);
    first = rises.size();
    wait_clocks(5 * REPEAT + 1);
    regular("silence", first, 5);

    // 20 mV preamble, then the wake frame from its settled point
    repeat (PREAMBLE_BITS) send(1'b0);
    first = rises.size();
    repeat (PREAMBLE_BITS) send(1'b0);
    for (int index = $bits(WAKE_FRAME) - 1; index >= 0; index--) send(WAKE_FRAME[index]);
    wait_clocks(PULSE + 2);
    check(rises.size() == first, $sformatf("20 mV frame: %0d pulses", rises.size() - first));

    // Steady 20 mV carrier
    // The coupling's 3.2 ms time constant takes the amplifier output from about 130 mV to about 60 mV over the
    // window, which keeps it well above the offset's 30 mV at the comparator.
    @(posedge clk);
    #(CARRIER_LAG_NS) carrier_mv = CARRIER_MV;
    first = rises.size();
    wait_clocks(STEADY_CLOCKS);
    regular("steady 20 mV carrier", first, 10);
    carrier_mv = 0.0;

    // Reset mid-pulse
    from_model = 1'b0;
    decide(1'b1, 1);
    decide(1'b0, RUN);
    wait_clocks(1);
    #(CLOCK_NS / 4);
    check(settle === 1'b1, "pulse before reset");
    rst_n = 1'b0;
    #1;
    check(settle === 1'b0, "reset mid-pulse drops settle at once");
    decide(1'b0, 2 * REPEAT);
    check(settle === 1'b0, "held in reset");
    rst_n = 1'b1;
    restart("after reset");

    chain.report(checks, failures, unknowns);
  end

endmodule
