current_design sar

set period 250.0
create_clock -name clk -period $period [get_ports clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clk]
}

# window and strobe clocks for the master and the comparator
create_generated_clock -name win_s -source [get_ports clk] -combinational [get_ports win_s]
create_generated_clock -name win_c -source [get_ports clk] -combinational -invert [get_ports win_c]
create_generated_clock -name strobe -source [get_ports clk] -combinational [get_ports strobe]
create_generated_clock -name park -source [get_ports clk] -combinational [get_ports park]

# inputs
# comp comes from the comparator's latch, which is set by the strobe half a period before it is read
set_input_delay -clock clk -max 125.0 [get_ports comp]
set_input_delay -clock clk -min 0.0 [get_ports comp]
set_input_delay -clock clk -max 50.0 [get_ports {rst_n cal_en code_in[*] range2}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n cal_en code_in[*] range2}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# outputs to the kit buffers of the analog blocks
set data_outputs [get_ports {code[*] done en_cal sel_pos sel_neg pre bank_on bank_slow}]
set_output_delay -clock clk -max 50.0 $data_outputs
set_output_delay -clock clk -min 0.0 $data_outputs
set_load 0.02 [all_outputs]

# clock gates of the windows and the strobe
proc sar_driver {net} {
  foreach pin [get_pins -quiet -of_objects $net] {
    if { [get_property $pin direction] == "output" } { return $pin }
  }
  return ""
}

proc sar_inputs {cell} {
  set inputs {}
  foreach pin [get_pins -of_objects $cell] {
    if { [get_property $pin direction] == "input" } { lappend inputs $pin }
  }
  return $inputs
}

# the first cell with more than one input, walking back through buffers
proc sar_source {net} {
  while { 1 } {
    set driver [sar_driver $net]
    if { $driver == "" } { return "" }
    set cell [get_cells -of_objects $driver]
    set inputs [sar_inputs $cell]
    if { [llength $inputs] != 1 } { return $cell }
    set net [get_nets -of_objects [lindex $inputs 0]]
  }
}

# OpenSTA infers no clock gating check on these gates, so each enable gets a data check against the
# clock pin of its gate: it must change after the edge that closes the gate (hold, on the same edge,
# hence -hold -1) and settle before the edge that opens it (setup, on the next edge).
if { [llength [get_cells -quiet *]] > 0 } {
  foreach {port closing opening} {win_s fall rise strobe fall rise win_c rise fall} {
    set gate [sar_source [get_nets $port]]
    set clock_pin ""
    set enable_pin ""
    foreach pin [sar_inputs $gate] {
      set source [sar_source [get_nets -of_objects $pin]]
      if { $source == "" } { set clock_pin $pin } else { set enable_pin $pin }
    }
    if { $clock_pin == "" || $enable_pin == "" } {
      error "no clock gate found behind $port"
    }
    set_data_check -${closing}_from $clock_pin -to $enable_pin -hold 0.0
    set_data_check -${opening}_from $clock_pin -to $enable_pin -setup 0.0
    set_multicycle_path 1 -setup -to $enable_pin
    set_multicycle_path -1 -hold -to $enable_pin
  }
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05
