foreach lib $env(POWER_LIB_FILES) { read_liberty $lib }
read_verilog $env(RESULTS_DIR)/6_final.v
link_design sequencer
read_spef $env(RESULTS_DIR)/6_final.spef
read_sdc $env(RESULTS_DIR)/6_final.sdc

# ACTIVITY FROM THE LOGIC BENCH
# OpenSTA's read_vcd matches ports alone, so every bit of the bench's VCD is
# put on the driver of the net of that name, and the logic between registers
# takes its activity from them.
set period [get_property [get_clocks CLK] period]
set annotated 0
set missing {}
set table [open $env(ACTIVITY)]
while {[gets $table line] >= 0} {
    if {[string match "#*" $line]} continue
    lassign $line name per_ns duty
    set activity [expr {$per_ns * $period}]
    set port [get_ports -quiet $name]
    if {$port ne "" && [get_property $port direction] eq "input"} {
        if {$name ne "CLK"} {
            set_power_activity -input_ports $port -activity $activity -duty $duty
        }
        incr annotated
        continue
    }
    set net [get_nets -quiet $name]
    set driver {}
    if {$net ne ""} {
        set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
    }
    if {[llength $driver] == 1} {
        set_power_activity -pins $driver -activity $activity -duty $duty
        incr annotated
    } else {
        lappend missing $name
    }
}
close $table
puts "activity annotated $annotated"
puts "activity not in the netlist: [join $missing]"

report_power -digits 6
