# Worst setup and hold slack of the routed qualifier at each corner, for openroad -exit -no_init.
# The flow's own reports give the worst over both corners only, so the final views are read again
# with one Liberty for each corner.
if {[catch {
    foreach name {FINAL_ODB FINAL_SDC FINAL_SPEF SLOW_LIB FAST_LIB} {
        if {![info exists ::env($name)] || ![file readable $::env($name)]} { error "$name is unset or unreadable" }
    }
    read_db $::env(FINAL_ODB)
    define_corners slow fast
    read_liberty -corner slow $::env(SLOW_LIB)
    read_liberty -corner fast $::env(FAST_LIB)
    read_sdc $::env(FINAL_SDC)
    read_spef -corner slow $::env(FINAL_SPEF)
    read_spef -corner fast $::env(FINAL_SPEF)

    foreach corner {slow fast} {
        puts "slack $corner setup [format %.4f [worst_slack -corner $corner -max]]"
        puts "slack $corner hold [format %.4f [worst_slack -corner $corner -min]]"
    }

    # Design rules over both corners. The fanout count crashes this OpenROAD (signal 11 in
    # CheckFanouts), and the kit's cells set no fanout limit, so only slew and capacitance are read.
    puts "limits slew [sta::max_slew_violation_count]"
    puts "limits capacitance [sta::max_capacitance_violation_count]"
} message]} {
    puts "slack: $message"
    exit 1
}
exit 0
