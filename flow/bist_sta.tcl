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
        # Engine idle: the clock runs and every other input stays still.
        set_power_activity -input_ports [all_inputs -no_clocks] -activity 0
        puts "== power"
        report_power -digits 6
    }
} message]} {
    puts stderr "bist_sta: $message"
    exit 1
}
