package require Tcl 8.6
package require tcltest
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set osc_deck [file join $here .. benches osc.sp]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] osc_test_[pid]]
file mkdir $scratch
tcltest::configure -verbose {pass error} -tmpdir $scratch {*}$argv

# the osc deck's own lines from its half-cycle read label up to the store
proc half_cycle_read {deck} {
    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle
    set first [lsearch -exact $lines "* half-cycle read"]
    set last [lsearch -exact $lines "* store"]
    if {$first < 0 || $last < $first} {
        error "half_cycle_read: $deck has no half-cycle read between \"* half-cycle read\" and \"* store\""
    }
    return [lrange $lines $first [expr {$last - 1}]]
}

# A ring stand-in from tests/cases through the read, which the deck expects near fe MHz within unc and runs
# over run_end half cycles (3 for a fine read, 2.5 for a coarse one). Each case has its own ngspice process, so no
# measure keeps a value from an earlier run.
proc read_signal {name signal fe unc run_end {deck ""}} {
    global cases osc_deck
    if {$deck eq ""} {
        set deck $osc_deck
    }
    set handle [open [file join $cases $signal]]
    set circuit [string trimright [read $handle]]
    close $handle
    set lines [list $circuit ".control" "set num_threads=1" "let fe = $fe" "let unc = $unc" "let run_steps = 100" \
                   "let run_end = $run_end" "let t_a = 0" "let t_b = 0" {*}[half_cycle_read $deck]]
    foreach vector {fm tries t_a t_b rise_count fall_count} {
        lappend lines "echo \"$vector = \$&$vector\""
    }
    lappend lines ".endc" ".end"

    set folder [tcltest::makeDirectory $name]
    set path [file join $folder read.cir]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    if {[catch {exec ngspice -b $path > [file join $folder read.log] 2>@1} message]} {
        error "read_signal: ngspice failed on $name: $message"
    }

    set handle [open [file join $folder read.log]]
    set log [read $handle]
    close $handle
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^(fm|tries|t_a|t_b|rise_count|fall_count) = (\S+)$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "read_signal: $name printed $key = $value"
            }
            dict set values $key $value
        }
    }
    foreach key {fm tries t_a t_b} {
        if {![dict exists $values $key]} {
            error "read_signal: $name printed no $key"
        }
    }
    return $values
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# The stand-in runs at 800 MHz with s1p high from 0.25 to 0.75 ns of each 1.25 ns. A fine read times fall 2 to
# rise 3 (2.0 to 2.75 ns), so it gives 0.5 / 0.75 ns = 666.67 MHz, and a coarse read times rise 2 to fall 2 (1.5
# to 2.0 ns) and gives 1000 MHz. The unequal halves tell a swapped edge from the right one.

test read-1.1 {fine read: fall 2 to rise 3, first span} -body {
    set values [read_signal fine osc_pulse.cir 800 0.05 3]
    list [near [dict get $values fm] 666.667 0.05] [dict get $values tries] \
        [near [dict get $values t_a] 2.0e-9 1e-13] [near [dict get $values t_b] 2.75e-9 1e-13]
} -result {1 0 1 1}

test read-1.2 {coarse read: rise 2 to fall 2, first span} -body {
    set values [read_signal coarse osc_pulse.cir 800 0.05 2.5]
    list [near [dict get $values fm] 1000.0 0.05] [dict get $values tries] \
        [near [dict get $values t_a] 1.5e-9 1e-13] [near [dict get $values t_b] 2.0e-9 1e-13]
} -result {1 0 1 1}

# Expecting 1280 MHz, the first two spans (1.93 and 2.29 ns) hold two rises and the third (3.67 ns) holds three.
test read-1.3 {a ring slower than expected is read again over longer spans} -body {
    set values [read_signal retry osc_pulse.cir 1280 0.05 3]
    list [near [dict get $values fm] 666.667 0.05] [dict get $values tries] [dict get $values rise_count]
} -result {1 2 3}

test read-2.1 {a ring that never starts reads -1 after three spans} -body {
    set values [read_signal flat osc_flat.cir 800 0.05 3]
    list [dict get $values fm] [dict get $values tries]
} -result {-1 3}

test read-2.2 {a ring that stops after one cycle reads -1} -body {
    set values [read_signal one_cycle osc_one_cycle.cir 800 0.05 3]
    list [dict get $values fm] [dict get $values tries]
} -result {-1 3}

test read-2.3 {a run that starts with s1p above s1n reads -1, fine and coarse} -body {
    list [dict get [read_signal start_high osc_start_high.cir 800 0.05 3] fm] \
        [dict get [read_signal start_high_coarse osc_start_high.cir 800 0.05 2.5] fm]
} -result {-1 -1}

test read-2.4 {a deck without the read fails} -body {
    set deck [tcltest::makeFile "osc stand-in\n.control\n* store\n.endc\n.end\n" no_read.sp]
    read_signal no_read osc_pulse.cir 800 0.05 3 $deck
} -returnCodes error -match glob -result {*has no half-cycle read*}

test read-2.5 {a signal file that ngspice cannot read fails} -body {
    read_signal missing no_such_signal.cir 800 0.05 3
} -returnCodes error -match glob -result {*no_such_signal.cir*}

# summary

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
flush stdout
exit [expr {$failed > 0}]
