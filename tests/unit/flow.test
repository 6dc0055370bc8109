# Unit tests of the flow's report readers in flow/reports.tcl
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. flow reports.tcl]

# routing and antenna counts: the last line counts, whichever is larger

set route_log {[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.}

test route-last-lower {last routing count below an earlier one} -body {
    flowreport::route_violations $route_log
} -result 0

test route-last-higher {last routing count above an earlier one} -body {
    flowreport::route_violations "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO DRT-0199\]   Number of violations = 7."
} -result 7

test route-missing {no routing count: an error} -body {
    flowreport::route_violations "\[INFO DRT-0195\] Start 0th optimization iteration."
} -returnCodes error -match glob -result {no routing violation line*}

test route-garbled {an unreadable routing count: an error} -body {
    flowreport::route_violations "\[INFO DRT-0199\]   Number of violations = 5.\n\[INFO DRT-0199\]   Number of violations = many."
} -returnCodes error -match glob -result {unreadable routing violation line*}

test antenna-last-lower {antenna count after repair below the one before} -body {
    flowreport::antenna_violations $route_log
} -result 0

test antenna-last-higher {antenna count after repair above the one before} -body {
    flowreport::antenna_violations "\[INFO ANT-0002\] Found 0 net violations.\n\[INFO ANT-0002\] Found 3 net violations."
} -result 3

test antenna-missing {no antenna check: an error} -body {
    flowreport::antenna_violations "\[INFO DRT-0199\]   Number of violations = 0."
} -returnCodes error -match glob -result {no antenna violation line*}

test antenna-garbled {an unreadable antenna count: an error} -body {
    flowreport::antenna_violations "\[INFO ANT-0002\] Found -1 net violations."
} -returnCodes error -match glob -result {unreadable antenna violation line*}

# DRC count and report database

test drc-zero {count of zero} -body { flowreport::drc_count "0\n" } -result 0
test drc-many {count of twelve} -body { flowreport::drc_count "12\n" } -result 12
test drc-empty {empty count file: an error} -body {
    flowreport::drc_count ""
} -returnCodes error -match glob -result {unreadable DRC count*}
test drc-garbled {count that is no number: an error} -body {
    flowreport::drc_count "DRC not supported on this platform\n"
} -returnCodes error -match glob -result {unreadable DRC count*}
test drc-two {two numbers: an error} -body {
    flowreport::drc_count "1\n2\n"
} -returnCodes error -match glob -result {unreadable DRC count*}

test database-values {a whole database with two violations} -body {
    flowreport::drc_database "<?xml version=\"1.0\"?>\n<report-database>\n <items>\n  <item>\n   <values>\n    <value>edge-pair: (0,0;1,0)/(0,1;1,1)</value>\n   </values>\n  </item>\n  <item>\n   <values>\n    <value>polygon: (0,0;0,1;1,1)</value>\n   </values>\n  </item>\n </items>\n</report-database>\n"
} -result 2
test database-clean {a whole database with none} -body {
    flowreport::drc_database "<report-database>\n <items>\n </items>\n</report-database>\n"
} -result 0
test database-cut {a database cut short: an error} -body {
    flowreport::drc_database "<report-database>\n <items>\n  <item>\n"
} -returnCodes error -match glob -result {*incomplete*}

test missing-report {a report that is not there: an error} -body {
    flowreport::read_file [file join [temporaryDirectory] no_such_report.rpt]
} -returnCodes error -match glob -result {missing report*}

# slack lines: each corner and check lands under its own name

set cold_hot "slack slow_cold setup 70.5\nslack slow_cold hold 0.9\nslack fast_hot setup 73.2\nslack fast_hot hold 0.31"

test slacks-known {unequal slacks are kept apart by corner and check} -body {
    set slacks [flowreport::slacks "slack fast hold 0.2031\nslack slow setup 71.8301\nnoise\nslack slow hold 0.6692\nslack fast setup -0.0500\n$cold_hot"]
    lmap key {slow,setup slow,hold fast,setup fast,hold slow_cold,setup slow_cold,hold fast_hot,setup fast_hot,hold} {
        dict get $slacks $key
    }
} -result {71.8301 0.6692 -0.0500 0.2031 70.5 0.9 73.2 0.31}

test slacks-order {the same slacks in the other order} -body {
    set slacks [flowreport::slacks "slack fast_hot hold 0.31\nslack fast setup -0.0500\nslack slow_cold hold 0.9\nslack slow hold 0.6692\nslack fast_hot setup 73.2\nslack slow setup 71.8301\nslack fast hold 0.2031\nslack slow_cold setup 70.5"]
    lmap key {slow,setup slow,hold fast,setup fast,hold slow_cold,setup slow_cold,hold fast_hot,setup fast_hot,hold} {
        dict get $slacks $key
    }
} -result {71.8301 0.6692 -0.0500 0.2031 70.5 0.9 73.2 0.31}

test slacks-missing-cold {no setup slack at the cold ss corner: an error} -body {
    flowreport::slacks "slack slow setup 1.0\nslack slow hold 1.0\nslack fast setup 1.0\nslack fast hold 1.0\nslack slow_cold hold 1.0\nslack fast_hot setup 1.0\nslack fast_hot hold 1.0"
} -returnCodes error -match glob -result {no setup slack at slow_cold}

test slacks-missing {no hold slack at fast: an error} -body {
    flowreport::slacks "slack slow setup 1.0\nslack slow hold 1.0\nslack fast setup 1.0"
} -returnCodes error -match glob -result {no hold slack at fast}

test slacks-twice {two setup slacks at slow: an error} -body {
    flowreport::slacks "slack slow setup 1.0\nslack slow setup 2.0\nslack slow hold 1.0\nslack fast setup 1.0\nslack fast hold 1.0"
} -returnCodes error -match glob -result {two setup slacks at slow}

test slacks-unconstrained {an unconstrained slack (1e30): an error} -body {
    flowreport::slacks "slack slow setup 1e+30\nslack slow hold 1.0\nslack fast setup 1.0\nslack fast hold 1.0"
} -returnCodes error -match glob -result {unreadable slack line*}

test slacks-garbled {a slack that is no number: an error} -body {
    flowreport::slacks "slack slow setup INF\nslack slow hold 1.0\nslack fast setup 1.0\nslack fast hold 1.0"
} -returnCodes error -match glob -result {unreadable slack line*}

test slacks-corner {a corner of another name: an error} -body {
    flowreport::slacks "slack typical setup 1.0"
} -returnCodes error -match glob -result {unreadable slack line*}

# design rules

test rules-sum {slew and capacitance counts add up} -body {
    flowreport::design_rules "limits capacitance 1\nlimits slew 4"
} -result 5
test rules-missing {no capacitance line: an error} -body {
    flowreport::design_rules "limits slew 0"
} -returnCodes error -match glob -result {limits lines for 1 of 2*}
test rules-twice {two slew lines: an error} -body {
    flowreport::design_rules "limits slew 0\nlimits slew 0\nlimits capacitance 0"
} -returnCodes error -match glob -result {two slew lines}
test rules-garbled {a count that is no number: an error} -body {
    flowreport::design_rules "limits slew x\nlimits capacitance 0"
} -returnCodes error -match glob -result {unreadable limits line*}

# latches in the Liberty file and in the netlist

set liberty {library ("sky130_fd_sc_hd__ss_100C_1v60") {
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        ff ("IQ","IQ_N") {
            next_state : "D";
        }
    }
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        clock_gating_integrated_cell : "latch_posedge";
        statetable ("CLK GATE","M0") {
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") { function : "(!A)"; }
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        latch ("IQ","IQ_N") {
            data_in : "D";
        }
    }
}}

test latch-cells {the latch and the clock gate, not the flop or the inverter} -body {
    flowreport::latch_cells $liberty
} -result {sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__dlxtp_1}

test latch-none {no cell in the file: an error} -body {
    flowreport::latch_cells "library (x) {\n}"
} -returnCodes error -match glob -result {no cell*}

set netlist {module iw_qualifier (clk, clkraw, en, fire, ready);
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFFE_PN0P_  (.CLK(clknet_1_0__leaf_clkraw),
    .D(_00_),
    .Q(count[0]));
 sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clknet_0_clkraw),
    .GATE(_05_),
    .GCLK(net4));
 sky130_fd_sc_hd__inv_1 _27_ (.A(net1),
    .Y(_06_));
endmodule}

test instances {masters and names from the netlist} -body {
    flowreport::instances $netlist
} -result {{sky130_fd_sc_hd__dfrtp_1 {\count[0]$_DFFE_PN0P_}} {sky130_fd_sc_hd__dlclkp_1 clock_gate} {sky130_fd_sc_hd__inv_1 _27_}}

test instances-none {no cell in the netlist: an error} -body {
    flowreport::instances "module iw_qualifier (clk);\nendmodule"
} -returnCodes error -match glob -result {no kit cell*}

set latches {sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__dlxtp_1}

test gate-one {the clock gate alone} -body {
    flowreport::check_gate [flowreport::instances $netlist] $latches sky130_fd_sc_hd__dlclkp_1
} -result clock_gate

test gate-and-latch {a latch beside the clock gate: an error} -body {
    flowreport::check_gate {{sky130_fd_sc_hd__dlclkp_1 clock_gate} {sky130_fd_sc_hd__dlxtp_1 _30_}} $latches sky130_fd_sc_hd__dlclkp_1
} -returnCodes error -match glob -result {expected one latch*found 2*}

test gate-latch-only {a latch in place of the clock gate: an error} -body {
    flowreport::check_gate {{sky130_fd_sc_hd__dlxtp_1 _30_} {sky130_fd_sc_hd__and2_1 _31_}} $latches sky130_fd_sc_hd__dlclkp_1
} -returnCodes error -match glob -result {expected one latch*found 1*dlxtp*}

test gate-none {no latch at all: an error} -body {
    flowreport::check_gate {{sky130_fd_sc_hd__and2_1 _31_}} $latches sky130_fd_sc_hd__dlclkp_1
} -returnCodes error -match glob -result {expected one latch*found 0*}

test gate-two {two clock gates: an error} -body {
    flowreport::check_gate {{sky130_fd_sc_hd__dlclkp_1 a} {sky130_fd_sc_hd__dlclkp_1 b}} $latches sky130_fd_sc_hd__dlclkp_1
} -returnCodes error -match glob -result {expected one latch*found 2*}

cleanupTests
