// Self-checking testbench of nq_sleep against a reference model of the pd, fs and ready protocol
`timescale 1ns / 1ps
module nq_sleep_tb;
  parameter int WAKE_CYCLES = 24;
  parameter int FAST_CYCLES = 7;
  parameter int SEED = 20240611;
  parameter int RANDOM_CYCLES = 4000;

  localparam real PERIOD = 10.0;
  localparam real LAUNCH = 0.3;
  localparam int MAX_REPORTS = 20;

  logic clk = 1'b0;
  logic rst_n, burst;
  logic pd, fs, ready;

  int checks = 0;
  int failures = 0;
  int seed = SEED;
  int start_seed;
  string phase = "start";

  nq_sleep #(.WAKE_CYCLES(WAKE_CYCLES), .FAST_CYCLES(FAST_CYCLES)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Reference model: the macro is awake while rst_n and burst are both high, and the count is of the rising
  // clock edges seen since it woke. fs is high for the first FAST_CYCLES of them, ready from the
  // WAKE_CYCLES-th edge on.
  bit awake = 1'b0;
  int edges_awake = 0;

  // coverage of the model
  int wakes = 0;
  int readies = 0;

  always @(posedge clk) begin
    if (awake) edges_awake <= edges_awake + 1;
    if (awake && edges_awake + 1 == WAKE_CYCLES) readies++;
  end

  always @(rst_n, burst) begin
    if (rst_n === 1'b1 && burst === 1'b1) begin
      if (!awake) begin
        edges_awake = 0;
        wakes++;
      end
      awake = 1'b1;
    end else begin
      awake = 1'b0;
      edges_awake = 0;
    end
  end

  function automatic logic [2:0] expected();
    return {!awake, awake && edges_awake < FAST_CYCLES, awake && edges_awake >= WAKE_CYCLES};
  endfunction

  task automatic check(input string when);
    logic [2:0] want, got;
    want = expected();
    got = {pd, fs, ready};
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= MAX_REPORTS)
        $display("FAIL %0.1f ns %s, %s: pd fs ready = %b %b %b, expected %b %b %b (edges awake %0d)",
                 $realtime, phase, when, got[2], got[1], got[0], want[2], want[1], want[0], edges_awake);
    end
  endtask

  // fixed-seed draws for the random section
  function automatic int draw(input int n);
    return $unsigned($random(seed)) % n;
  endfunction

  task automatic observe(input string when);
    check(when);
  endtask

`include "nq_sleep_drive.svh"

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = SEED;
    start_seed = seed;

    // Inputs leave X after time zero, so that the counter's clear sees a rising sleep.
    #1 rst_n = 1'b0;
    burst = 1'b0;

    // reset, then idle
    phase = "reset";
    hold(4, 1'b0, 1'b0);
    phase = "idle";
    hold(4, 1'b1, 1'b0);

    // first burst to the end of the count and beyond
    phase = "first burst";
    hold(WAKE_CYCLES + 6, 1'b1, 1'b1);
    phase = "first burst falls";
    hold(3, 1'b1, 1'b0);

    // burst high through reset
    phase = "burst high through reset";
    hold(3, 1'b0, 1'b0);
    hold(5, 1'b0, 1'b1);
    phase = "reset released under burst";
    hold(WAKE_CYCLES + 4, 1'b1, 1'b1);
    hold(2, 1'b1, 1'b0);

    // bursts shorter than the count, then a long one
    for (int length = 1; length < WAKE_CYCLES; length += (length < 3 || length > WAKE_CYCLES - 4) ? 1 : 5) begin
      phase = $sformatf("short burst of %0d clocks", length);
      hold(length, 1'b1, 1'b1);
      hold(1, 1'b1, 1'b0);
    end
    phase = "long burst after short ones";
    hold(WAKE_CYCLES + 3, 1'b1, 1'b1);
    hold(2, 1'b1, 1'b0);

    // burst toggling every clock
    phase = "burst toggling every clock";
    for (int k = 0; k < 2 * WAKE_CYCLES; k++) cycle(1'b1, k[0]);
    hold(2, 1'b1, 1'b0);

    // reset in the middle of a wake, during fs and after it
    phase = "reset during fs";
    hold(FAST_CYCLES / 2 + 1, 1'b1, 1'b1);
    hold(2, 1'b0, 1'b1);
    phase = "wake after reset during fs";
    hold(FAST_CYCLES + 3, 1'b1, 1'b1);
    phase = "reset before ready";
    hold(WAKE_CYCLES - FAST_CYCLES - 4, 1'b1, 1'b1);
    hold(1, 1'b0, 1'b1);
    phase = "wake after reset before ready";
    hold(WAKE_CYCLES + 2, 1'b1, 1'b1);
    phase = "reset while ready";
    hold(2, 1'b0, 1'b1);
    hold(2, 1'b0, 1'b0);

    // random bursts and resets, fixed seed; runs of a few clocks to well past the count
    phase = "random";
    for (int done = 0; done < RANDOM_CYCLES;) begin
      int length;
      logic next_rst_n, next_burst;
      next_rst_n = draw(8) != 0;
      next_burst = draw(2);
      case (draw(4))
        0: length = 1;
        1: length = 1 + draw(4);
        2: length = WAKE_CYCLES - 2 + draw(5);
        default: length = 1 + draw(2 * WAKE_CYCLES);
      endcase
      hold(length, next_rst_n, next_burst);
      done += length;
    end

    $display("nq_sleep_tb WAKE_CYCLES=%0d FAST_CYCLES=%0d seed=%0d wakes=%0d readies=%0d checks=%0d failures=%0d",
             WAKE_CYCLES, FAST_CYCLES, start_seed, wakes, readies, checks, failures);
    $finish;
  end

  // A bench that stalls ends without its summary line.
  initial begin
    #(PERIOD * (RANDOM_CYCLES + 60 * WAKE_CYCLES + 1000));
    $display("nq_sleep_tb stalled at %0.1f ns in %s", $realtime, phase);
    $finish;
  end
endmodule
