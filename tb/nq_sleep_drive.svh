// Drive of the nq_sleep testbenches: each clock, the outputs are observed after the rising edge, after the lane's
// launch of rst_n and burst (300 ps after the edge) and in the low half. The including bench defines observe().
task automatic cycle(input logic next_rst_n, input logic next_burst);
  @(posedge clk);
  #0.2 observe("after the rising edge");
  #(LAUNCH - 0.2) rst_n = next_rst_n;
  burst = next_burst;
  #0.2 observe("after the launch");
  #(PERIOD / 2) observe("in the low half");
endtask

task automatic hold(input int cycles, input logic next_rst_n, input logic next_burst);
  repeat (cycles) cycle(next_rst_n, next_burst);
endtask
