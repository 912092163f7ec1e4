package require Tcl 8.6
package require tcltest
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts loopdeck.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loopdeck_test_[pid]]
file mkdir $scratch
tcltest::configure -verbose {pass error} -tmpdir $scratch {*}$argv
set ::loopdeck::vdd 1.8

# waveforms sampled every 5 ps

proc square {period delay high_fraction t_end} {
    set times {}
    set values {}
    for {set step 0} {$step * 5e-12 <= $t_end} {incr step} {
        set time [expr {$step * 5e-12}]
        set phase [expr {fmod($time - $delay + 100 * $period, $period) / $period}]
        lappend times $time
        lappend values [expr {$phase < $high_fraction ? 1.8 : 0.0}]
    }
    return [list $times $values]
}

proc sine {period delay amplitude t_end} {
    set values {}
    for {set step 0} {$step * 5e-12 <= $t_end} {incr step} {
        set time [expr {$step * 5e-12}]
        lappend values [expr {$amplitude * sin(2 * acos(-1) * ($time - $delay) / $period)}]
    }
    return $values
}

# a locked ring at 800 MHz whose s1 crosses upward at 0, 1.25, 2.5 ns ...; s3n rises one stage (T/6) before,
# the tap 150 ps after it; the pulse ends on the lock point at 10 ns and every 10 ns after
proc lag_data {divided_after_lock detector_after_trailing} {
    set ring 1.25e-9
    set t_end 80e-9
    lassign [square 10e-9 $divided_after_lock 0.5 $t_end] time divided
    lassign [square 10e-9 -0.2e-9 0.02 $t_end] - pulse
    lassign [square 10e-9 $detector_after_trailing 0.2 $t_end] - clock
    lassign [square $ring [expr {-$ring / 6 + 0.15e-9}] 0.5 $t_end] - tap
    set s3n [sine $ring [expr {-$ring / 6}] 0.5 $t_end]
    set s3p [lmap value $s3n {expr {-$value}}]
    return [dict create time $time v(div_out) $divided v(xdut.pulse_det) $pulse v(xdut.det_clk) $clock \
                v(xdut.tap5) $tap v(xdut.s3n) $s3n v(xdut.s3p) $s3p]
}

# skew of the divided edge against the detector clock

# the square waves step between 5 ps samples, so an edge reads within 2.5 ps
proc near {value expected} {
    expr {abs($value * 1e12 - $expected) <= 3.0}
}

test lag-1.1 {divided edge after the lock point} -body {
    near [loopdeck::divided_lag [lag_data 500e-12 300e-12] 1.25e-9] 500
} -result 1

test lag-1.2 {detector clock after the pulse's trailing edge} -body {
    near [loopdeck::detector_lag [lag_data 500e-12 300e-12]] 300
} -result 1

test lag-1.3 {unequal delays in the other order} -body {
    set data [lag_data 250e-12 620e-12]
    list [near [loopdeck::divided_lag $data 1.25e-9] 250] [near [loopdeck::detector_lag $data] 620]
} -result {1 1}

test lag-2.1 {no divided edge fails} -body {
    set data [lag_data 500e-12 300e-12]
    dict set data v(div_out) [lrepeat [llength [dict get $data time]] 0.0]
    loopdeck::divided_lag $data 1.25e-9
} -returnCodes error -result {mean of nothing}

test lag-2.2 {a missing vector fails} -body {
    set data [lag_data 500e-12 300e-12]
    dict unset data v(xdut.det_clk)
    loopdeck::detector_lag $data
} -returnCodes error -result {the waveform file has no vector v(xdut.det_clk)}

# trim and start

test trim-1.1 {a late divided edge needs a later clock, so a higher code} -body {
    loopdeck::trim_for_zero_skew {skew 30e-12} {trim_lsb_ps 7.5} 8
} -result 12

test trim-1.2 {an early divided edge needs a lower code} -body {
    loopdeck::trim_for_zero_skew {skew -30e-12} {trim_lsb_ps 7.5} 8
} -result 4

test trim-1.3 {the code stays within 0 to 15} -body {
    list [loopdeck::trim_for_zero_skew {skew -200e-12} {trim_lsb_ps 7.5} 8] \
        [loopdeck::trim_for_zero_skew {skew 200e-12} {trim_lsb_ps 7.5} 8]
} -result {0 15}

test start-1.1 {shift moves the pulse from its phase to the wanted one} -body {
    format %.1f [expr {[loopdeck::start_shift {phase 0.1 period 1.25e-9} 1.25e-9 0.25] * 1e12}]
} -result 187.5

test start-1.2 {a phase past the wanted one wraps forward} -body {
    format %.1f [expr {[loopdeck::start_shift {phase 0.4 period 1.25e-9} 1.25e-9 0.25] * 1e12}]
} -result 1062.5

# codes and small helpers

test code-1.1 {fine code from the bit levels, LSB first} -body {
    set data [dict create time {0 1} v(fine0) {1.8 0} v(fine1) {0 0} v(fine2) {1.8 0} v(fine3) {0 0} \
                  v(fine4) {0 0} v(fine5) {0 0} v(fine6) {0 0} v(fine7) {0 0} v(fine8) {1.8 1.8}]
    list [loopdeck::fine_code $data 0] [loopdeck::fine_code $data 1]
} -result {261 256}

test bits-1.1 {bits LSB first} -body {
    loopdeck::bits 22 5
} -result {0 1 1 0 1}

test edge-1.1 {first after and last before} -body {
    list [loopdeck::first_after {1 3 5} 3] [loopdeck::last_before {1 3 5} 3]
} -result {5 1}

test edge-2.1 {no edge after fails} -body {
    loopdeck::first_after {1 3 5} 5
} -returnCodes error -match glob -result {no edge after*}

test number-1.1 {spice suffixes} -body {
    lmap text {0.874m 4.5f 2meg 12} {format %.4g [loopdeck::number $text]}
} -result {0.000874 4.5e-15 2e+06 12}

test number-2.1 {garbled number fails} -body {
    loopdeck::number 0.8x7m
} -returnCodes error -result {not a number: 0.8x7m}

test values-1.1 {echoed figures, a failed one left out} -body {
    loopdeck::values "fine_point_mhz = 801.5\nband_tried_mhz = \nfirst = 1.2e-08 at= 3\nband_chosen = 8\n"
} -result {fine_point_mhz 801.5 band_chosen 8}

# the settling netlist drops exactly the blocks that the behavioural models replace

test settling-1.1 {transistor blocks and their private cells are dropped, the rest kept} -body {
    set cells [tcltest::makeFile [join {
        ".subckt ring_core a b" "xstage a b ring_core_stage" ".ends"
        ".subckt ring_core_stage a b" "r1 a b 1k" ".ends"
        ".subckt pulse_gen a b" "r1 a b 2k" ".ends"
        ".subckt divider_tspc a b" "r1 a b 3k" ".ends"
        ".subckt aligner_flop a b" "r1 a b 4k" ".ends"} \n] cells.spice]
    set ::loopdeck::netlist $cells
    set ::loopdeck::folder $scratch
    set path [loopdeck::settling_netlist [file join $here ..] 0.5m 0.3]
    set handle [open $path]
    set text [read $handle]
    close $handle
    file delete $path
    list [regexp {r1 a b 1k} $text] [regexp {r1 a b 2k} $text] [regexp {r1 a b 3k} $text] \
        [regexp {r1 a b 4k} $text] [regexp -line {^\.param ibase=0.5m span=0.3$} $text] \
        [regexp -nocase {\.subckt ring_core } $text]
} -result {0 1 0 1 1 1}

# summary

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
flush stdout
exit [expr {$failed > 0}]
