// Short self-check of nq_sleep in Icarus: levels while asleep, fs and ready counts, a falling burst,
// a short burst, a burst toggling every clock, a burst held through reset, and no clock edge while asleep.
`timescale 1ns / 1ps
module cosim_sleep_check;
  parameter int WAKE = 24;
  parameter int FAST = 4;

  logic clk = 1'b0, rst_n, burst;
  logic pd, fs, ready;
  int errors = 0, edges_asleep = 0;
  bit armed = 1'b0;

  nq_sleep #(.WAKE_CYCLES(WAKE), .FAST_CYCLES(FAST)) dut (.*);

  always #5 clk = ~clk;

  // counted once the inputs leave X at the start
  always @(posedge dut.gclk) if (armed && dut.sleep) edges_asleep++;

  task automatic expect_out(input logic e_pd, e_fs, e_ready, input string what);
    if (pd !== e_pd || fs !== e_fs || ready !== e_ready) begin
      errors++;
      $display("FAIL %0t %s: pd=%b fs=%b ready=%b, expected %b %b %b", $time, what, pd, fs, ready,
               e_pd, e_fs, e_ready);
    end
  endtask

  // launch on the rising edge, as the lane does
  task automatic launch(input logic r, b);
    @(posedge clk);
    #0.3 rst_n = r;
    burst = b;
    #0.1;
  endtask

  task automatic wake_and_count(input string what);
    expect_out(1'b0, FAST > 0, 1'b0, {what, " at wake"});
    for (int k = 1; k <= WAKE + 3; k++) begin
      @(posedge clk);
      #0.1 expect_out(1'b0, k < FAST, k >= WAKE, $sformatf("%s clock %0d", what, k));
      @(negedge clk);
      #0.1 expect_out(1'b0, k < FAST, k >= WAKE, $sformatf("%s clock %0d, low half", what, k));
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    burst = 1'b0;
    #1 armed = 1'b1;
    repeat (3) @(posedge clk);
    #0.1 expect_out(1'b1, 1'b0, 1'b0, "reset");

    launch(1'b1, 1'b0);
    repeat (2) @(posedge clk);
    #0.1 expect_out(1'b1, 1'b0, 1'b0, "idle");

    launch(1'b1, 1'b1);
    wake_and_count("first burst");

    launch(1'b1, 1'b0);
    expect_out(1'b1, 1'b0, 1'b0, "burst fall");
    if (dut.cnt !== '0) begin
      errors++;
      $display("FAIL %0t counter not cleared", $time);
    end

    // short burst, then a long one counts from zero
    launch(1'b1, 1'b1);
    repeat (3) @(posedge clk);
    launch(1'b1, 1'b0);
    expect_out(1'b1, 1'b0, 1'b0, "short burst fall");
    launch(1'b1, 1'b1);
    wake_and_count("long burst");

    // burst toggling every clock never reaches ready
    for (int k = 0; k < 12; k++) begin
      launch(1'b1, k[0]);
      expect_out(!k[0], k[0] && FAST > 0, 1'b0, "toggling burst");
    end

    // burst held high through reset
    launch(1'b0, 1'b1);
    repeat (4) @(posedge clk);
    #0.1 expect_out(1'b1, 1'b0, 1'b0, "burst held through reset");
    launch(1'b1, 1'b1);
    wake_and_count("release with burst high");

    launch(1'b0, 1'b1);
    expect_out(1'b1, 1'b0, 1'b0, "reset during burst");
    repeat (5) @(posedge clk);

    $display("nq_sleep_check WAKE=%0d FAST=%0d errors=%0d edges_asleep=%0d", WAKE, FAST, errors,
             edges_asleep);
    $finish;
  end
endmodule
