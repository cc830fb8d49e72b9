# Sequencer constraints for the OpenROAD flow (scripts/flow.py)

set clock_period 20000000
create_clock -name clk -period $clock_period [get_ports clk]

# Kit corners are taken from the flow, each with 5% on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {div8 vd q}]
set_load 0.005 [all_outputs]
set_output_delay 0 -clock clk [all_outputs]

# DIV8 and the release of VD each pass two flip-flops on CLK, so neither is timed from its port.
# VD's assertion is an asynchronous clear with no clock to time it against.
set_false_path -from [get_ports {div8 vd}]

# Q comes from the window latch with no relation to CLK and reaches ON through one gate.
# We bound it well under the comparators' microsecond delays.
set_max_delay 1000 -from [get_ports q] -to [get_ports on]

# Ordering loop
# The gate that drives P1 reads P2 and the gate that drives P2 reads P1, a loop kept on purpose
# so that P2 rises only after P1 has fallen. We disable the P2 input of the P1 gate, which
# leaves the paths from the P1 register through both gates timed. Buffers on either output
# are looked through, because synthesis may put one on a port.
proc driver_pin {net} {
  foreach pin [get_pins -quiet -of_objects $net] {
    if {[get_property $pin direction] == "output"} {
      return $pin
    }
  }
  error "nothing drives [get_full_name $net]"
}

proc source_gate {net} {
  while 1 {
    set cell [get_cells -of_objects [driver_pin $net]]
    if {![string match "sg13g2_buf_*" [get_property $cell ref_name]]} {
      return $cell
    }
    set net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
  }
}

proc ordering_loop_pin {} {
  set p1_gate [source_gate [get_nets p1]]
  set p2_gate [get_full_name [source_gate [get_nets p2]]]
  foreach pin [get_pins -of_objects $p1_gate -filter "direction == input"] {
    set net [get_nets -quiet -of_objects $pin]
    if {$net != "" && [get_full_name [source_gate $net]] == $p2_gate} {
      return $pin
    }
  }
  error "the gate driving p1 reads nothing from the gate driving p2"
}

set_disable_timing [ordering_loop_pin]
