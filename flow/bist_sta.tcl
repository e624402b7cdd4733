# One Liberty corner on the routed engine with its extracted parasitics
if {[catch {
    read_liberty $::env(BIST_LIB)
    read_db $::env(BIST_ODB)
    read_spef $::env(BIST_SPEF)
    set ::clock_tree_built 1
    read_sdc $::env(BIST_SDC)
    set_propagated_clock [all_clocks]

    if {$::env(BIST_MODE) eq "timing"} {
        puts "== constraints"
        check_setup -verbose
        report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
        puts "== setup"
        report_worst_slack -max -digits 4
        report_checks -path_delay max -fields {slew cap input_pins} -digits 4
        puts "== hold"
        report_worst_slack -min -digits 4
        report_checks -path_delay min -fields {slew cap input_pins} -digits 4
    } else {
        # Engine idle: the clock runs, every other input stays still and start is low.
        set_power_activity -input_ports [all_inputs -no_clocks] -activity 0
        set_power_activity -input_ports [get_ports start] -activity 0 -duty 0

        # The timer can't know the registers' state, and from its default guess it would
        # open the clock gate. While idle, every register that feeds the gate's enable
        # (busy and start_seen) holds 0, so we state that on their outputs and let the
        # timer find the enable and the gated clock from the netlist.
        set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" *]
        if {[llength $gates] != 1} { error "expected one clock gate, found [llength $gates]" }
        set enable [get_pins -of_objects $gates -filter "name == GATE"]
        foreach source [get_fanin -to $enable -startpoints_only -flat] {
            if {[get_ports -quiet [get_full_name $source]] ne ""} {
                if {[get_full_name $source] ne "start"} {
                    error "the clock gate's enable depends on the port [get_full_name $source]"
                }
                continue
            }
            set register [get_cells -of_objects $source]
            if {![regexp {^(busy|start_seen)\$} [get_full_name $register]]} {
                error "the clock gate's enable depends on [get_full_name $register], which has no idle value here"
            }
            foreach output [get_pins -of_objects $register -filter "direction == output"] {
                switch [get_property $output lib_pin_name] {
                    Q { set_power_activity -pins $output -activity 0 -duty 0 }
                    Q_N { set_power_activity -pins $output -activity 0 -duty 1 }
                    default { error "can't set the idle value of [get_full_name $output]" }
                }
            }
        }

        puts "== gate"
        foreach pin [get_pins -of_objects $gates] {
            puts "[get_full_name $pin] [get_property $pin activity]"
        }
        puts "== power"
        report_power -digits 6
    }
} message]} {
    puts stderr "bist_sta: $message"
    exit 1
}
