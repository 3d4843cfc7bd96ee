// Fast-settle pulse: pulses settle when the comparator's decisions stay equal for longer than a wake frame allows.
`timescale 1ns / 1ps

module lw_settle (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic cmp,
    output logic settle
);

  localparam logic [4:0] RUN = 5'd20;   // equal decisions that fire a pulse
  localparam logic [1:0] PULSE = 2'd2;  // clocks

  // ENABLE SYNCHRONISER
  logic enable_meta, enable_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {enable_meta, enable_sync} <= '0;
    else {enable_meta, enable_sync} <= {enable, enable_meta};

  // COMPARATOR SAMPLE
  // cmp changes a few ns after the rising edge, so it is taken mid-period.
  logic cmp_sample;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) cmp_sample <= 1'b0;
    else cmp_sample <= cmp;

  // RUN OF EQUAL DECISIONS
  // A run of 0 means that no decision has been counted since reset, enable or the last pulse, so the next
  // decision starts a run whatever its value.
  logic       last;
  logic [4:0] run, next_run;
  logic [1:0] held;

  assign next_run = (run != 5'd0 && cmp_sample == last) ? run + 5'd1 : 5'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last   <= 1'b0;
      run    <= '0;
      held   <= '0;
      settle <= 1'b0;
    end else if (!enable_sync) begin
      run    <= '0;
      held   <= '0;
      settle <= 1'b0;
    end else if (settle) begin
      held <= held + 2'd1;
      if (held == PULSE - 2'd1) settle <= 1'b0;
    end else begin
      last <= cmp_sample;
      if (next_run == RUN) begin
        run    <= '0;
        held   <= '0;
        settle <= 1'b1;
      end else begin
        run <= next_run;
      end
    end

endmodule
