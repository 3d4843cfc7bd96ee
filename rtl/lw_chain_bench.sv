// Chain model and its clocks, as the logic testbenches drive them.
`timescale 1ns / 1ps

module lw_chain_bench (
    input  logic tmode,
    input  real  carrier_mv,
    input  real  test_mv,
    output logic clk,
    output logic cmp,
    output real  out_mv
);

  localparam real SAMPLE_NS = 1000.0;  // model step, 1 MHz
  localparam real CLOCK_NS = 10000.0;  // comparator clock, 100 kHz

  logic sample;

  lw_model chain (
      .sample,
      .clk,
      .tmode,
      .carrier_mv,
      .test_mv,
      .cmp,
      .out_mv
  );

  // CLOCKS
  // The comparator clock rises 250 ns after a model step, so that a decision never shares a time with one.
  initial begin
    sample = 1'b0;
    forever #(SAMPLE_NS / 2) sample = ~sample;
  end

  initial begin
    clk = 1'b0;
    #250;
    forever begin
      clk = 1'b1;
      #(CLOCK_NS / 2) clk = 1'b0;
      #(CLOCK_NS / 2);
    end
  end

  // FIGURES
  // benches/controller_tb.py reads these figures.
  task automatic report(input int checks, input int failures, input int unknowns);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_after_reset = %0d", unknowns);
    $finish;
  endtask

  // WATCHDOG
  initial begin
    #100_000_000;
    $fatal(1, "the sequence did not end within 100 ms");
  end

endmodule
