package require Tcl 8.6
package require tcltest
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts loopdeck.tcl]
tcltest::configure -verbose {pass error} {*}$argv

# a run with the step at 100 ns: reference edges every 10 ns, the detector clock 1.5 ns after each, the divided
# edge offset from it by skew (s) plus drift (s a cycle)
proc edges {first count step {offset 0} {drift 0}} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$first + $index * $step + $offset + $index * $drift}]
    }
    return $result
}

proc count {args} {
    set options [dict merge {rises {905e-9} falls {} stop 2020e-9 skew 5e-12 drift 0 hold 100} $args]
    dict with options {}
    set reference [edges 10e-9 252 10e-9]
    set clocks [edges 11.5e-9 251 10e-9]
    set divided [edges 11.5e-9 251 10e-9 $skew $drift]
    return [loopdeck::lock_count 100e-9 $stop $rises $falls $reference $divided $clocks 8 $hold]
}

test count-1.1 {lock 80.5 cycles after the step, held and on the right crossing} -body {
    set result [count]
    list [dict get $result lock_cycles] [dict get $result ok] [dict get $result held_cycles] [dict get $result mean_skew_ps]
} -result {81 1 111 5.0}

test count-1.2 {a lock 40 cycles later counts 40 more} -body {
    dict get [count rises {1305e-9} stop 2420e-9] lock_cycles
} -result 121

test count-1.3 {only the last declaration counts, and a loss after it means no lock} -body {
    set held [count rises {305e-9 905e-9} falls {405e-9}]
    set lost [count rises {905e-9} falls {1500e-9}]
    list [dict get $held lock_cycles] [dict get $held losses] [dict get $lost declared] [dict get $lost ok]
} -result {81 1 0 0}

test count-1.4 {a declaration before the step is not counted} -body {
    dict get [count rises {50e-9}] declared
} -result 0

test count-2.1 {the divided edge half a ring period from the detector clock is the wrong crossing} -body {
    set result [count skew 625e-12]
    list [dict get $result right_crossing] [dict get $result ok]
} -result {0 0}

test count-2.2 {the other sign of the wrong crossing fails too} -body {
    set result [count skew -625e-12]
    list [dict get $result right_crossing] [dict get $result ok]
} -result {0 0}

test count-2.3 {a ring that slips through the reference is not locked} -body {
    set result [count drift 2e-12]
    list [dict get $result waveform_locked] [dict get $result ok]
} -result {0 0}

test count-2.4 {fewer held cycles than asked is no lock} -body {
    set result [count stop 1500e-9]
    list [dict get $result held_cycles] [dict get $result ok]
} -result {59 0}

test count-3.1 {a garbled lock edge fails} -body {
    count rises {905e-9x}
} -returnCodes error -match glob -result {lock_count: rises holds *}

test count-3.2 {a run that stops before its step fails} -body {
    count stop 50e-9
} -returnCodes error -match glob -result {lock_count: the run stops at *}

test count-3.3 {no detector clock in the held cycles fails} -body {
    loopdeck::lock_count 100e-9 2020e-9 {905e-9} {} [edges 10e-9 202 10e-9] [edges 11.5e-9 201 10e-9] {} 8 100
} -returnCodes error -match glob -result {*}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
flush stdout
exit [expr {$failed > 0}]
