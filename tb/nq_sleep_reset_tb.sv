// Reset test of nq_sleep: from power-up with unknown inputs and flops, no output may be x or z once reset is low
`timescale 1ns / 1ps
module nq_sleep_reset_tb;
  parameter int WAKE_CYCLES = 24;
  parameter int FAST_CYCLES = 7;

  localparam real PERIOD = 10.0;
  localparam real LAUNCH = 0.3;
  localparam int MAX_REPORTS = 20;

  logic clk = 1'b0;
  logic rst_n, burst;
  logic pd, fs, ready;

  bit after_reset = 1'b0;
  int samples = 0;
  int unknown_outputs = 0;
  string phase = "power-up";

  nq_sleep #(.WAKE_CYCLES(WAKE_CYCLES), .FAST_CYCLES(FAST_CYCLES)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // every output, three times a clock, from the first edge after reset on
  task automatic sample(input string when);
    logic [2:0] outputs;
    if (!after_reset) return;
    outputs = {pd, fs, ready};
    samples++;
    if ($isunknown(outputs)) begin
      if (unknown_outputs < MAX_REPORTS)
        $display("UNKNOWN %0.1f ns %s, %s: pd fs ready = %b %b %b", $realtime, phase, when, pd, fs, ready);
      for (int k = 0; k < 3; k++) unknown_outputs += $isunknown(outputs[k]);
    end
  endtask

  task automatic observe(input string when);
    sample(when);
  endtask

`include "nq_sleep_drive.svh"

  initial begin
    // Inputs and flops start unknown; the lane asserts reset before it drives burst.
    #1 rst_n = 1'b0;
    @(posedge clk);
    after_reset = 1'b1;

    phase = "reset, burst unknown";
    hold(3, 1'b0, 1'bx);
    phase = "reset, burst floating";
    hold(2, 1'b0, 1'bz);
    phase = "reset, burst toggling";
    for (int k = 0; k < 4; k++) cycle(1'b0, k[0]);

    phase = "idle";
    hold(3, 1'b1, 1'b0);
    phase = "first burst";
    hold(WAKE_CYCLES + 4, 1'b1, 1'b1);
    phase = "burst falls";
    hold(2, 1'b1, 1'b0);

    phase = "reset during a wake, burst unknown";
    hold(FAST_CYCLES + 2, 1'b1, 1'b1);
    hold(3, 1'b0, 1'bx);
    phase = "reset released under burst";
    hold(WAKE_CYCLES + 2, 1'b1, 1'b1);
    phase = "reset while ready";
    hold(3, 1'b0, 1'b1);
    hold(2, 1'b1, 1'b0);

    $display("nq_sleep_reset_tb WAKE_CYCLES=%0d FAST_CYCLES=%0d samples=%0d unknown_outputs=%0d", WAKE_CYCLES,
             FAST_CYCLES, samples, unknown_outputs);
    $finish;
  end

  // A test that stalls ends without its summary line.
  initial begin
    #(PERIOD * (10 * WAKE_CYCLES + 200));
    $display("nq_sleep_reset_tb stalled at %0.1f ns in %s", $realtime, phase);
    $finish;
  end
endmodule
