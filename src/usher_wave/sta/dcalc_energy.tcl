# usher-wave dcalc-check: report_power of one instance with its data pin toggling, at each external load on its output port
# run_dcalc_energy.tcl sets liberty, netlist, top, instance, input_transition, loads, to_pin, period, activity, data_pin and enable_pin, then sources this

read_liberty $liberty
read_verilog $netlist
link_design $top
set_input_transition $input_transition [all_inputs]
create_clock -name clock -period $period
set_power_activity -input_ports [get_ports $enable_pin] -activity 0 -duty 0

foreach load $loads {
    set_load $load [get_ports $to_pin]
    # report_power keeps its last result until an activity changes, so the data pin's is set again at each load
    set_power_activity -input_ports [get_ports $data_pin] -activity $activity -duty 0.5
    puts "usher-wave power $load"
    report_power -instances [get_cells $instance] -digits 6
}
puts "usher-wave done"
