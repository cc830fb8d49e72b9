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

# Ripple counter stages
# A stage clocked through an inverter from the stage below gets a clock of half that stage's
# frequency, generated on its own clock pin. Generated on the lower stage's Q, such clocks made
# OpenSTA hang in a test here. Generated on the inverter, they also reach the lower
# stage's D pin and the decode as data, launched on a falling edge that lies hundreds of
# milliseconds into the common period, where OpenSTA's single-precision times are coarser than
# 10 ns. Only toggle stages (D from an inverter of the stage's own Q) are accepted, because
# nothing else divides by 2.
proc net_source {net} {
  while 1 {
    set port [get_ports -quiet -of_objects $net]
    if {$port != ""} {
      return $port
    }
    set pin [driver_pin $net]
    set cell [get_cells -of_objects $pin]
    if {![string match "sg13g2_buf_*" [get_property $cell ref_name]]} {
      return $pin
    }
    set net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
  }
}

proc input_source {cell} {
  net_source [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
}

proc register_pin {register name} {
  set pin [get_pins -quiet [get_full_name $register]/$name]
  if {$pin == ""} {
    error "[get_full_name $register] has no pin $name"
  }
  return $pin
}

proc is_inverter {cell} {
  string match "sg13g2_inv_*" [get_property $cell ref_name]
}

proc toggles {register} {
  set source [net_source [get_nets -of_objects [register_pin $register D]]]
  if {[get_property $source direction] == "input"} {
    return 0
  }
  set gate [get_cells -of_objects $source]
  return [expr {[is_inverter $gate]
                && [get_full_name [input_source $gate]] == [get_full_name [register_pin $register Q]]}]
}

proc ripple_clocks {} {
  set clock_port [get_full_name [get_ports clk]]
  set stages {}
  foreach register [all_registers -edge_triggered] {
    set clock_pin [register_pin $register CLK]
    set source [net_source [get_nets -of_objects $clock_pin]]
    if {[get_property $source direction] == "input"} {
      if {[get_full_name $source] != $clock_port} {
        error "[get_full_name $register] is clocked from port [get_full_name $source]"
      }
      set clock_of([get_full_name $clock_pin]) clk
      continue
    }

    set gate [get_cells -of_objects $source]
    if {![is_inverter $gate]} {
      error "[get_full_name $register] is clocked through [get_property $gate ref_name]"
    }
    set lower_q [input_source $gate]
    if {[get_property $lower_q direction] == "input"} {
      error "[get_full_name $register] is clocked through an inverter from a port"
    }
    set lower [get_cells -of_objects $lower_q]
    if {![toggles $lower]} {
      error "[get_full_name $register] is clocked from [get_full_name $lower], which does not toggle"
    }
    lappend stages [list $clock_pin [register_pin $lower CLK]]
  }

  set ratio(clk) 1
  set reset_pins {}
  while {[llength $stages] > 0} {
    set waiting {}
    foreach stage $stages {
      lassign $stage clock_pin lower_clock_pin
      set lower_name [get_full_name $lower_clock_pin]
      if {![info exists clock_of($lower_name)]} {
        lappend waiting $stage
        continue
      }
      set master $clock_of($lower_name)
      set name clk_div[expr {$ratio($master) * 2}]
      if {[info exists ratio($name)]} {
        set name [get_full_name [get_cells -of_objects $clock_pin]]_clk
      }
      create_generated_clock -name $name -source $lower_clock_pin -master_clock $master \
        -divide_by 2 $clock_pin
      set ratio($name) [expr {$ratio($master) * 2}]
      set clock_of([get_full_name $clock_pin]) $name
      lappend reset_pins {*}[get_pins -quiet [get_full_name [get_cells -of_objects $clock_pin]]/RESET_B]
    }
    if {[llength $waiting] == [llength $stages]} {
      error "ripple stages with no clock below them: [lmap stage $waiting {get_full_name [lindex $stage 0]}]"
    }
    set stages $waiting
  }
  return $reset_pins
}

# The stages' resets are released by ready and short_period, which change only at clock edges
# where count bit 0 stays low or rises. No stage above bit 0 is clocked at such an edge, so
# their removal checks against the rippled clocks are false. Recovery is still checked.
set ripple_resets [ripple_clocks]
if {[llength $ripple_resets] > 0} {
  set reset_sources {}
  foreach name {ready short_period} {
    set net [get_nets -quiet $name]
    if {$net == ""} {
      error "no net $name to release the ripple stages"
    }
    lappend reset_sources [get_cells -of_objects [driver_pin $net]]
  }
  set_false_path -hold -from $reset_sources -to $ripple_resets
}
