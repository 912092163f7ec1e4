package require Tcl 8.6
package require tcltest
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set circuits [file join $here .. circuits]
tcltest::configure -verbose {pass error} {*}$argv

# det_delay holds renamed copies of other blocks' subcircuits; each must stay equal to its original
set copies {
    det_delay_buffer phase_buffer phase_buffer
    det_delay_pulse pulse_gen pulse_gen
    det_delay_clock divider_clock divider
    det_delay_output divider_output divider
    det_delay_tspc divider_tspc divider
    det_delay_nand2 divider_nand2 divider
    det_delay_nor2 divider_nor2 divider
    det_delay_inv1 divider_inv1 divider
    det_delay_inv2 divider_inv2 divider
    det_delay_inv4 divider_inv4 divider
    det_delay_flop aligner_flop aligner
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# a subcircuit's device and wire lines, comments and blank lines left out
proc body {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        }
        if {$inside && ![regexp {^\s*(\*|$)} $line]} {
            lappend lines [string trim $line]
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            return $lines
        }
    }
    error "no subcircuit $name"
}

proc renamed {lines} {
    global copies
    foreach {copy original -} $copies {
        set lines [lmap line $lines {regsub -all "\\m$original\\M" $line $copy}]
    }
    return $lines
}

set det_delay [read_text [file join $circuits det_delay.spice]]
foreach {copy original file} $copies {
    test copy-$copy "$copy equals $original" -body {
        expr {[body $det_delay $copy] eq [renamed [body [read_text [file join $circuits $file.spice]] $original]]}
    } -result 1
}

test body-1.1 {a subcircuit that is not there fails} -body {
    body $det_delay det_delay_missing
} -returnCodes error -result {no subcircuit det_delay_missing}

test body-1.2 {a changed device is seen} -body {
    set original [body [read_text [file join $circuits divider.spice]] divider_inv1]
    set changed [lmap line $original {string map {w=0.42 w=0.84} $line}]
    expr {$changed eq $original}
} -result 0

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
