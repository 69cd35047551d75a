# Angus lane logic constraints
# Times in ps and loads in fF, as the kit's Liberty gives them.
current_design lane_logic

# clocks
create_clock -name clk_2g -period 500 [get_ports clk_2g]

# Root the word clock at the first inverter after the divider, where it has the
# polarity of the clk_1g port, because a generated clock on a register's own pin
# stops the tree builder. The walk follows buffers and inverters and passes over
# every other load, the divider's own feedback among them.
proc word_clock_root {divider_name} {
  set divider [get_cells $divider_name]
  set pin [get_pins -of_objects $divider -filter "direction==output"]
  for {set depth 0} {$depth < 4} {incr depth} {
    set gates {}
    foreach load [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction==input"] {
      set gate [get_cells -of_objects $load]
      set master [get_property $gate ref_name]
      if {[string match {BUF*} $master] || [string match {*INV*} $master]} {
        lappend gates $gate
      }
    }
    if {[llength $gates] != 1} {
      error "clk_1g: [get_full_name $pin] drives [llength $gates] buffers and inverters, not one"
    }
    set gate [lindex $gates 0]
    set pin [get_pins -of_objects $gate -filter "direction==output"]
    if {[string match {*INV*} [get_property $gate ref_name]]} {
      return $pin
    }
  }
  error "clk_1g: no inverter within four buffers of the divider"
}
create_generated_clock -name clk_1g -source [get_ports clk_2g] -divide_by 2 \
  [word_clock_root {deser.clk_1g$_DFF_PN0_}]
set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs]
set_load 2 [all_outputs]

# dout changes after the falling edge of clk_2g, by the demux bench's least
# and largest delay over every corner (17.64 ps at ff_cold, 39.97 ps at ss_hot)
set dout_ports [get_ports {dout[*]}]
set_input_delay -clock clk_2g -clock_fall -min 17.64 $dout_ports
set_input_delay -clock clk_2g -clock_fall -max 39.97 $dout_ports

# register bus and word outputs, a fifth of the word period outside, counted from
# the clk_1g port that clocks the logic outside
set word_port [get_ports clk_1g]
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock clk_1g -reference_pin $word_port -min 0 $bus_inputs
set_input_delay -clock clk_1g -reference_pin $word_port -max 200 $bus_inputs
set word_outputs [get_ports {word[*] prbs_word[*] ctle_code[*] trim_even[*] trim_odd[*] trim_range path_code[*] mute zero idle_req scan ready fail prdata[*] pready}]
set_output_delay -clock clk_1g -reference_pin $word_port -min 0 $word_outputs
set_output_delay -clock clk_1g -reference_pin $word_port -max 200 $word_outputs

# Every signal that clk_1g registers take from clk_2g registers changes half a word away from
# a rising edge of clk_1g: the pair changes only on the clk_2g edge at which clk_1g falls, and
# the reset is released while the divider holds clk_1g low, a clk_2g cycle before its first
# rising edge. The hold and removal checks therefore count from the next clk_2g edge.
set_multicycle_path 1 -hold -start -from [get_clocks clk_2g] -to [get_clocks clk_1g]

# rst_n is asynchronous to every clock; the deserialiser releases it through two clk_2g stages
set_false_path -from [get_ports rst_n]
