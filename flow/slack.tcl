# Worst setup and hold slack of the routed qualifier at each corner, for openroad -exit -no_init.
# The flow's own reports give the worst over both corners only, so the final views are read again
# with one Liberty for each corner. The flow repairs at slow and fast only; the cold ss and hot ff
# files, nearest the sign-off's own slow and fast corners, are read here as well.
if {[catch {
    foreach name {FINAL_ODB FINAL_SDC FINAL_SPEF SLOW_LIB FAST_LIB SLOW_COLD_LIB FAST_HOT_LIB} {
        if {![info exists ::env($name)] || ![file readable $::env($name)]} { error "$name is unset or unreadable" }
    }
    read_db $::env(FINAL_ODB)
    define_corners slow fast slow_cold fast_hot
    read_liberty -corner slow $::env(SLOW_LIB)
    read_liberty -corner fast $::env(FAST_LIB)
    read_liberty -corner slow_cold $::env(SLOW_COLD_LIB)
    read_liberty -corner fast_hot $::env(FAST_HOT_LIB)
    read_sdc $::env(FINAL_SDC)
    foreach corner {slow fast slow_cold fast_hot} {
        read_spef -corner $corner $::env(FINAL_SPEF)
    }

    foreach corner {slow fast slow_cold fast_hot} {
        puts "slack $corner setup [format %.4f [worst_slack -corner $corner -max]]"
        puts "slack $corner hold [format %.4f [worst_slack -corner $corner -min]]"
    }

    # Design rules over every corner. The fanout count crashes this OpenROAD (signal 11 in
    # CheckFanouts), and the kit's cells set no fanout limit, so only slew and capacitance are read.
    puts "limits slew [sta::max_slew_violation_count]"
    puts "limits capacitance [sta::max_capacitance_violation_count]"
} message]} {
    puts "slack: $message"
    exit 1
}
exit 0
