# Unit tests of benches/refloop.tcl
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. benches refloop.tcl]

set folder [makeDirectory refloop_cases]
set pi [expr {acos(-1)}]

proc write_file {name text} {
    set path [file join $::folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# two-pole loop T0 / ((1 + jf/p1)(1 + jf/p2)) on a log sweep
proc two_pole {t0 p1 p2} {
    set freqs {}
    set gains {}
    for {set k 0} {$k <= 200} {incr k} {
        set f [expr {10 ** (1 + 8.0 * $k / 200)}]
        lappend freqs $f
        lappend gains [refloop::cdiv [list $t0 0] [refloop::cmul [list 1 [expr {$f / $p1}]] [list 1 [expr {$f / $p2}]]]]
    }
    return [list $freqs $gains]
}

# exact margin of that loop: |T| = 1 found by bisection in log frequency
proc two_pole_margin {t0 p1 p2} {
    set low 1.0
    set high 1e12
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$t0 / hypot(1, $f / $p1) / hypot(1, $f / $p2)}]
        if {$magnitude > 1} { set low $f } else { set high $f }
    }
    return [expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / $::pi}]
}

test phase-margin-known {two poles: T0 1e6, 1 Hz and 1 MHz give 51.8 deg} -body {
    lassign [two_pole 1e6 1.0 1e6] freqs gains
    set margin [refloop::phase_margin $freqs $gains]
    list [expr {abs($margin - [two_pole_margin 1e6 1.0 1e6]) < 0.5}] [expr {abs($margin - 51.83) < 0.5}]
} -result {1 1}

test phase-margin-second-pole {a second pole at half the frequency lowers the margin by more than 10 deg} -body {
    lassign [two_pole 1e6 1.0 5e5] freqs gains
    expr {[refloop::phase_margin $freqs $gains] < 41.0}
} -result 1

test phase-margin-positive-feedback {a loop with T near -T0 at low frequency is refused} -body {
    lassign [two_pole -1e6 1.0 1e6] freqs gains
    refloop::phase_margin $freqs $gains
} -returnCodes error -match glob -result {*not negative feedback*}

test phase-margin-no-gain {a loop under one from the start is refused} -body {
    lassign [two_pole 0.5 1.0 1e6] freqs gains
    refloop::phase_margin $freqs $gains
} -returnCodes error -match glob -result {*under one*}

test phase-margin-no-crossing {a loop still above one at the end of the sweep is refused} -body {
    lassign [two_pole 1e12 1e6 1e9] freqs gains
    refloop::phase_margin $freqs $gains
} -returnCodes error -match glob -result {*stays above one*}

# Middlebrook's combination against the return ratio of a driver A with source impedance Zs
# into a load ZL: T = A ZL / (ZL + Zs); Tv = A + Zs/ZL and Ti = (1 + A) ZL / Zs
test loop-gain-combination {Tv and Ti combine to A ZL / (ZL + Zs), not to Tv} -body {
    set a {30 -12}
    set zs {2000 -500}
    set zl {100 -3000}
    set tv [refloop::cadd $a [refloop::cdiv $zs $zl]]
    set ti [refloop::cdiv [refloop::cmul [refloop::cadd {1 0} $a] $zl] $zs]
    set expected [refloop::cdiv [refloop::cmul $a $zl] [refloop::cadd $zl $zs]]
    lassign [refloop::loop_gain $tv $ti] re im
    lassign $expected want_re want_im
    list [expr {abs($re - $want_re) < 1e-9 * hypot($want_re, $want_im)}] \
        [expr {abs($im - $want_im) < 1e-9 * hypot($want_re, $want_im)}] \
        [expr {abs($re - [lindex $tv 0]) > 1}]
} -result {1 1 1}

# netlists for the break search: the master diode pgate drives three pfets, amp drives two
set diode "XMP3 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=8 nf=4"
set mirror "XMP1 emit pgate VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=8\nXMP4 IPTAT pgate VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=8"
set sink "XMN3 pgate cgate VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=2\n+ nf=1"
set amp "XMP5 amp amp VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=8\nXMP6 cgate amp VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=8"
set other "XMN1 amp emit tail VSS sky130_fd_pr__nfet_01v8 l=4 w=16 nf=2"

test find-break {the sink of the pfet diode with the largest fan-out is found, continuation joined} -body {
    set lines [split ".subckt ref VDD VSS\n$amp\n$other\n$diode\n$mirror\n$sink\n.ends" \n]
    lassign [refloop::find_break $lines] cell index gate
    list $cell $gate [lindex [regexp -all -inline {\S+} [lindex $lines $index]] 0]
} -result {ref cgate XMN3}

test find-break-order {the master is found whichever diode comes first} -body {
    set lines [split ".subckt ref VDD VSS\n$diode\n$mirror\n$sink\n$amp\n$other\n.ends" \n]
    lindex [refloop::find_break $lines] 2
} -result cgate

test splice {the break device's gate moves to loop_load and the probe sits between} -body {
    set lines [split ".subckt ref VDD VSS\n$amp\n$other\n$diode\n$mirror\n$sink\n.ends" \n]
    lassign [refloop::splice [split [join $lines \n] \n]] spliced
    lsearch -all -inline -regexp $spliced {loop}
} -match glob -result {{XMN3 pgate loop_load VSS VSS *} {vloop_probe loop_load cgate dc 0 ac 0} {iloop_probe 0 cgate dc 0 ac 0}}

test find-break-none {no nfet into the master: no break, an error} -body {
    refloop::find_break [split ".subckt ref VDD VSS\n$diode\n$mirror\n$amp\n$other\n.ends" \n]
} -returnCodes error -match glob -result {*found 0*}

test find-break-two {two nfets into the master: an error} -body {
    set second "XMN9 pgate cgate VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1"
    refloop::find_break [split ".subckt ref VDD VSS\n$diode\n$mirror\n$sink\n$second\n.ends" \n]
} -returnCodes error -match glob -result {*found 2*}

test find-break-units {a master drawn as four parallel units is one diode} -body {
    set units "XMP3a pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2\nXMP3b pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2\nXMP3c pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2\nXMP3d pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2"
    set lines [split ".subckt ref VDD VSS\n$amp\n$other\n$units\n$mirror\n$sink\n.ends" \n]
    lassign [refloop::find_break $lines] cell index gate
    list $cell $gate [lindex [regexp -all -inline {\S+} [lindex $lines $index]] 0]
} -result {ref cgate XMN3}

test find-break-tie {two diodes of equal fan-out: an error} -body {
    set one "XMP1 emit pgate VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=8"
    refloop::find_break [split ".subckt ref VDD VSS\n$diode\n$one\n$amp\n$sink\n.ends" \n]
} -returnCodes error -match glob -result {no single mirror master*}

test netlist-missing {a missing netlist fails} -body {
    netlist::read_netlist [file join $folder none.spice]
} -returnCodes error -match glob -result {no netlist*}

test netlist-garbled {a netlist with no subcircuit fails} -body {
    netlist::read_netlist [write_file garbled.spice "XMN3 a b c d sky130_fd_pr__nfet_01v8\n"]
} -returnCodes error -match glob -result {*no subcircuit*}

test pairs-garbled {a sweep row with a word in it fails} -body {
    refloop::read_pairs [write_file garbled.txt "1e1 1 0\n1e2 one 0\n"] {probe}
} -returnCodes error -match glob -result {*not a number*}

test pairs-short {a sweep row with a field missing fails} -body {
    refloop::read_pairs [write_file short.txt "1e1 1 0\n1e2 1\n"] {probe}
} -returnCodes error -match glob -result {*fields*}

test pairs-missing {a missing sweep fails} -body {
    refloop::read_pairs [file join $folder none.txt] {probe}
} -returnCodes error -match glob -result {no sweep*}

# The probe in ngspice on a loop of ideal elements: gm1 Ra || Ca, then gm2 into Ro || Co at the
# break, and CL on the load side. T = gm1 gm2 Za (Ro || 1/s(Co + CL)): 1e4, poles at 1 kHz and
# 10 MHz, margin 51.8 deg. Voltage injection alone would miss CL.
proc ideal_loop {cl} {
    set lines [list "* ideal loop" \
        "G1 a 0 loop_load 0 1m" "RA a 0 1Meg" "CA a 0 159.155p" \
        "G2 0 x a 0 1m" "RO x 0 10k" "CO x 0 0.795775p" "CL loop_load 0 $cl" \
        "vloop_probe loop_load x dc 0 ac 0" "iloop_probe 0 x dc 0 ac 0" \
        ".control" "set wr_singlescale" "op"]
    lappend lines {*}[refloop::probe_control "" x] ".endc" ".end"
    return [join $lines \n]
}

proc run_ideal {cl} {
    set work [makeDirectory refloop_ngspice_$cl]
    set deck [file join $work loop.sp]
    set handle [open $deck w]
    puts $handle [ideal_loop $cl]
    close $handle
    set here [pwd]
    cd $work
    catch {exec ngspice -b $deck -o loop.log}
    cd $here
    set voltage [refloop::read_pairs [file join $work voltage.txt] {load return}]
    set current [refloop::read_pairs [file join $work current.txt] {probe}]
    lassign [refloop::sweep_gains $voltage $current] freqs gains
    return [refloop::phase_margin $freqs $gains]
}

test ngspice-probe {the spliced probe in ngspice gives the ideal loop's margin} -body {
    set margin [run_ideal 0.795775p]
    list [expr {abs($margin - [two_pole_margin 1e4 1e3 1e7]) < 1.0}] [format %.0f $margin]
} -result {1 52}

test ngspice-probe-load {twice the load capacitance lowers the margin by more than 8 deg} -body {
    expr {[run_ideal 2.387325p] < 44.0}
} -result 1

cleanupTests
