current_design nq_sleep

# lane clock, 100 MHz
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# lane drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.025 [all_outputs]

# The lane launches rst_n and burst 300 ps after its rising edge at the clk pin.
set_input_delay -clock clk 0.3 [get_ports {rst_n burst}]

# fs and ready are taken on the next rising edge; pd through the macro's inverter
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The clock gate (gclk = clk | sleep) passes no edge only while sleep changes with clk high at the gate, so
# sleep must settle before the falling edge and change after the rising edge that launched it. OpenSTA infers
# both checks at the gate but takes the hold one against the rising edge a cycle before the launch: move it
# back onto the launching edge.
set gate [get_cells -of_objects [get_pins -of_objects [get_nets gclk] -filter "direction == output"]]
if {[llength $gate] != 1} {
  error "no single driver of gclk"
}
set gate_sleep {}
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
  if {[get_full_name [get_nets -of_objects $pin]] ne "clk"} {
    lappend gate_sleep $pin
  }
}
if {[llength $gate_sleep] != 1} {
  error "the gclk gate has no single input besides clk"
}
set_multicycle_path -hold -1 -through $gate_sleep
