#!/usr/bin/env tclsh
# iw_qualifier through the kit's stock ORFS flow (sky130hd), then violations and slack per corner.
# usage: tclsh flow/flow.tcl   (from the project's root; a signoff command bench)

source [file join [file dirname [info script]] reports.tcl]

namespace eval flow {
    variable gate sky130_fd_sc_hd__dlclkp_1
    variable threads 2
}

proc flow::env {name default} {
    expr {[info exists ::env($name)] && $::env($name) ne "" ? $::env($name) : $default}
}

proc flow::main {} {
    variable gate
    variable threads
    set root [file normalize [file join [file dirname [info script]] ..]]
    set flow_home [env FLOW_HOME ""]
    if {$flow_home eq "" || ![file isdirectory $flow_home]} { error "FLOW_HOME is unset or missing" }
    set pdk_root [env PDK_ROOT /opt/pdk]
    set ::env(PDK_ROOT) $pdk_root
    set lib [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib]
    set slow_lib [file join $lib sky130_fd_sc_hd__ss_100C_1v60.lib]
    set fast_lib [file join $lib sky130_fd_sc_hd__ff_n40C_1v95.lib]
    set slow_cold_lib [file join $lib sky130_fd_sc_hd__ss_n40C_1v60.lib]
    set fast_hot_lib [file join $lib sky130_fd_sc_hd__ff_100C_1v95.lib]

    # a fresh work folder, so no report of an earlier run is read
    set build [file join $root build flow]
    set work [file join $build work]
    file delete -force $work
    file mkdir $build

    # The kit's DRC deck asks KLayout for four threads; a run-time copy asks for one.
    set deck [flowreport::read_file [file join $flow_home platforms sky130hd drc sky130hd.lydrc]]
    if {[regsub -all -line {^threads\(4\)$} $deck {threads(1)} deck] != 1} {
        error "the kit's DRC deck does not set four threads on one line"
    }
    set drc_deck [file join $build sky130hd.lydrc]
    set handle [open $drc_deck w]
    puts -nonewline $handle $deck
    close $handle

    # stock flow to the final views, then DRC
    set log [file join $build flow.log]
    set make [list make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
        NUM_CORES=$threads KLAYOUT_DRC_FILE=$drc_deck finish drc]
    if {[catch {exec {*}$make >& $log}]} {
        error "the flow failed, see $log"
    }

    set results [file join $work results sky130hd iw_qualifier base]
    set reports [file join $work reports sky130hd iw_qualifier base]
    set logs [file join $work logs sky130hd iw_qualifier base]

    # violations
    set route_log [flowreport::read_file [file join $logs 5_2_route.log]]
    set routing [flowreport::route_violations $route_log]
    set antenna [flowreport::antenna_violations $route_log]
    set drc [flowreport::drc_count [flowreport::read_file [file join $reports 6_drc_count.rpt]]]
    set database [flowreport::drc_database [flowreport::read_file [file join $reports 6_drc.lyrdb]]]
    if {$database != $drc} { error "6_drc_count.rpt says $drc, the report database holds $database" }

    # the clock gate
    set latches [flowreport::latch_cells [flowreport::read_file $slow_lib]]
    set netlist [flowreport::instances [flowreport::read_file [file join $results 6_final.v]]]
    set instance [flowreport::check_gate $netlist $latches $gate]

    # slack at each corner from the final views
    foreach name {odb sdc spef} {
        set path [file join $results 6_final.$name]
        if {![file readable $path]} { error "missing $path" }
        set ::env(FINAL_[string toupper $name]) $path
    }
    set ::env(SLOW_LIB) $slow_lib
    set ::env(FAST_LIB) $fast_lib
    set ::env(SLOW_COLD_LIB) $slow_cold_lib
    set ::env(FAST_HOT_LIB) $fast_hot_lib
    set slack_log [file join $build slack.log]
    if {[catch {exec openroad -exit -no_init -threads $threads [file join $root flow slack.tcl] >& $slack_log}]} {
        error "the slack readout failed, see $slack_log"
    }
    set text [flowreport::read_file $slack_log]
    set slacks [flowreport::slacks $text]
    set limits [flowreport::design_rules $text]

    puts "clock gate: $instance ($gate), the only latch"
    puts "routing = $routing"
    puts "antenna = $antenna"
    puts "drc = $drc"
    puts "design_rules = $limits"
    puts "violations = [expr {$routing + $antenna + $drc}]"
    foreach corner {slow fast slow_cold fast_hot} {
        foreach check {setup hold} {
            puts [format "%s_%s_ns = %.3f" $check $corner [dict get $slacks $corner,$check]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
    exit 0
}
