// Sleep controller of the multiplier: holds the analog core powered down (pd) while rst_n or burst is low,
// and on a burst counts lane clocks to raise fs for the first FAST_CYCLES and ready after WAKE_CYCLES.
// The counter's clock passes one OR gate with the sleep state, and rst_n and burst are launched on the rising
// clock edge, so the sleep state changes only while clk is high and no flop sees a clock edge while asleep.
// Sleep also clears the counter asynchronously, so a burst that falls sets pd and clears ready at once.
module nq_sleep #(
    parameter int WAKE_CYCLES = 24,
    parameter int FAST_CYCLES = 7
) (
    input  logic clk,
    input  logic rst_n,
    input  logic burst,
    output logic pd,
    output logic fs,
    output logic ready
);

  localparam int CW = $clog2(WAKE_CYCLES + 1);
  localparam logic [CW-1:0] WAKE = CW'(WAKE_CYCLES);
  localparam logic [CW-1:0] FAST = CW'(FAST_CYCLES);

  if (WAKE_CYCLES < 20) begin : g_wake_check
    $error("WAKE_CYCLES must be at least 20");
  end
  if (FAST_CYCLES < 0 || FAST_CYCLES >= WAKE_CYCLES) begin : g_fast_check
    $error("FAST_CYCLES must lie in 0 to WAKE_CYCLES - 1");
  end

  logic sleep, gclk;
  logic [CW-1:0] cnt;

  assign sleep = !(rst_n && burst);
  assign gclk  = clk | sleep;

  // wake counter, saturating at WAKE
  always_ff @(posedge gclk or posedge sleep) begin
    if (sleep) cnt <= '0;
    else if (cnt != WAKE) cnt <= cnt + 1'b1;
  end

  assign pd    = sleep;
  assign fs    = !sleep && (cnt < FAST);
  assign ready = !sleep && (cnt == WAKE);

endmodule
