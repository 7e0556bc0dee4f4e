# usher-wave dcalc-check: report_dcalc of one instance's arcs at each external load on its output port
# run_dcalc_check.tcl sets liberty, netlist, top, instance, input_transition, loads, to_pin and from_pins, then sources this

proc report_arcs {instance from_pins to_pin} {
    foreach from_pin $from_pins {
        report_dcalc -from [get_pins $instance/$from_pin] -to [get_pins $instance/$to_pin] -digits 6
    }
}

puts "usher-wave sta [sta::version]"
read_liberty $liberty
read_verilog $netlist
link_design $top
set_input_transition $input_transition [all_inputs]

foreach load $loads {
    set_load $load [get_ports $to_pin]
    puts "usher-wave load $load"
    report_arcs $instance $from_pins $to_pin
}
puts "usher-wave done"
