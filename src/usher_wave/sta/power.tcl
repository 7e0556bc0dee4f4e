# usher-wave sta: OpenSTA's power of a mapped design whose long nets are in a SPEF
# run.tcl sets liberty, netlist, top, period_ns, inputs_tcl, spef and the line drivers' arcs, then sources this

proc report_drivers {arcs} {
    foreach arc $arcs {
        lassign $arc instance from_pin to_pin
        puts "usher-wave dcalc $instance $from_pin $to_pin"
        report_dcalc -from [get_pins $instance/$from_pin] -to [get_pins $instance/$to_pin] -digits 6
    }
}

read_liberty $liberty
read_verilog $netlist
link_design $top

create_clock -name clock -period $period_ns
source $inputs_tcl
read_spef $spef

puts "usher-wave report_power"
report_power -digits 6
puts "usher-wave report_power -instances"
report_power -instances [get_cells *] -digits 6
report_drivers $driver_arcs
puts "usher-wave done"
