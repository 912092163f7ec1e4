package require Tcl 8.6
package require tcltest
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spacing.tcl]
tcltest::configure -verbose {pass error} {*}$argv

# six phases of a 1.25 ns ring, each spacing off T/6 by the given error in ps
proc phases {errors cycles {start 1e-9}} {
    set period 1.25e-9
    set edges {{} {} {} {} {} {}}
    for {set cycle 0} {$cycle <= $cycles + 1} {incr cycle} {
        set time [expr {$start + $cycle * $period}]
        for {set k 0} {$k < 6} {incr k} {
            set list [lindex $edges $k]
            lappend list $time
            lset edges $k $list
            set time [expr {$time + $period / 6.0 + [lindex $errors $k] * 1e-12}]
        }
    }
    return $edges
}

proc rounded {values} {
    lmap value $values {format %.3f [expr {$value * 1e12}]}
}

# known answers

test spacing-1.1 {each spacing error and the worst, by size} {
    set result [spacing::errors [phases {3 -1 0 2 -4 0} 24] 0.9e-9 24 1.25e-9]
    list [rounded [dict get $result errors]] [format %.3f [expr {[dict get $result worst] * 1e12}]] \
        [dict get $result worst_index]
} {{3.000 -1.000 0.000 2.000 -4.000 0.000} -4.000 4}

test spacing-1.2 {even phases give no error} {
    set result [spacing::errors [phases {0 0 0 0 0 0} 24] 0.9e-9 24 1.25e-9]
    format %.6f [expr {abs([dict get $result worst]) * 1e12}]
} {0.000000}

test spacing-1.3 {the window takes only its own cycles} {
    set edges [phases {1 -1 1 -1 1 -1} 30]
    set result [spacing::errors $edges [expr {0.9e-9 + 3 * 1.25e-9}] 24 1.25e-9]
    rounded [dict get $result errors]
} {1.000 -1.000 1.000 -1.000 1.000 -1.000}

# the worst by size, whichever comes first and whatever its sign

test spacing-2.1 {positive larger, given first} {
    dict get [spacing::errors [phases {4 -3 0 0 0 -1} 24] 0.9e-9 24 1.25e-9] worst_index
} 0

test spacing-2.2 {negative larger, given first} {
    dict get [spacing::errors [phases {-4 3 0 0 0 1} 24] 0.9e-9 24 1.25e-9] worst_index
} 0

test spacing-2.3 {larger one given second} {
    dict get [spacing::errors [phases {3 -4 0 0 0 1} 24] 0.9e-9 24 1.25e-9] worst_index
} 1

# garbled or missing input must fail

test spacing-3.1 {swapped phases fail} -body {
    set edges [phases {0 0 0 0 0 0} 24]
    set swapped [lreplace $edges 1 2 [lindex $edges 2] [lindex $edges 1]]
    spacing::errors $swapped 0.9e-9 24 1.25e-9
} -returnCodes error -match glob -result {*beyond half a period*}

test spacing-3.2 {a missing edge fails} -body {
    set edges [phases {0 0 0 0 0 0} 24]
    lset edges 3 [lreplace [lindex $edges 3] 5 5]
    spacing::errors $edges 0.9e-9 24 1.25e-9
} -returnCodes error -match glob -result {*beyond half a period*}

test spacing-3.3 {five phases fail} -body {
    spacing::errors [lrange [phases {0 0 0 0 0 0} 24] 0 4] 0.9e-9 24 1.25e-9
} -returnCodes error -result {spacing::errors: six edge lists needed}

test spacing-3.4 {a garbled edge fails} -body {
    set edges [phases {0 0 0 0 0 0} 24]
    lset edges 2 4 1.2e-9x
    spacing::errors $edges 0.9e-9 24 1.25e-9
} -returnCodes error -match glob -result {*not a number*}

test spacing-3.5 {too few cycles in the window fails} -body {
    spacing::errors [phases {0 0 0 0 0 0} 10] 0.9e-9 24 1.25e-9
} -returnCodes error -match glob -result {*phase 0 edges in the window, 24 expected}

test spacing-3.6 {no edges after the window fails} -body {
    set edges [phases {0 0 0 0 0 0} 24]
    lset edges 0 [lrange [lindex $edges 0] 0 23]
    spacing::errors $edges 0.9e-9 24 1.25e-9
} -returnCodes error -match glob -result {*has no edge after*}

test spacing-3.7 {descending edges fail} -body {
    set edges [phases {0 0 0 0 0 0} 24]
    lset edges 4 [lreverse [lindex $edges 4]]
    spacing::errors $edges 0.9e-9 24 1.25e-9
} -returnCodes error -match glob -result {*not ascending*}

test spacing-3.8 {an empty period fails} -body {
    spacing::errors [phases {0 0 0 0 0 0} 24] 0.9e-9 24 {}
} -returnCodes error -match glob -result {*period is not a number*}

# window: the first edge after the start and the mean period that follows

test spacing-4.1 {first edge and period from an even train} {
    set edges [lindex [phases {0 0 0 0 0 0} 30] 0]
    set span [spacing::window $edges 2.0e-9 24]
    list [format %.4f [expr {[dict get $span first] * 1e9}]] [format %.4f [expr {[dict get $span period] * 1e9}]]
} {2.2500 1.2500}

test spacing-4.2 {a train that slows is read as its mean period} {
    set edges {}
    set time 0.0
    for {set k 0} {$k < 30} {incr k} {
        lappend edges $time
        set time [expr {$time + 1.0e-9 + $k * 0.01e-9}]
    }
    format %.4f [expr {[dict get [spacing::window $edges 0.5e-9 10] period] * 1e9}]
} {1.0550}

test spacing-4.3 {too few edges after the start fails} -body {
    spacing::window [lindex [phases {0 0 0 0 0 0} 10] 0] 2.0e-9 24
} -returnCodes error -match glob -result {spacing::window: fewer than 25 edges after*}

test spacing-4.4 {a garbled edge fails} -body {
    spacing::window {1e-9 2e-9 x 4e-9} 0 2
} -returnCodes error -match glob -result {*ascending numbers*}

test spacing-4.5 {an empty start fails} -body {
    spacing::window {1e-9 2e-9 3e-9} {} 1
} -returnCodes error -match glob -result {*start is not a number*}

# split: the ring's part and the buffers' part of each spacing

# buffer inputs as phases, each output later by its buffer's delay in ps
proc delayed {edges delays} {
    lmap list $edges delay $delays {lmap edge $list {expr {$edge + $delay * 1e-12}}}
}

test spacing-5.1 {ring errors at the inputs, buffer delays at the outputs} {
    set inputs [phases {2 -1 0 0 -1 0} 30]
    set outputs [delayed $inputs {200 203 201 200 200 200}]
    set result [spacing::parts $outputs $inputs 1.5e-9 24]
    list [rounded [dict get $result phases errors]] [rounded [dict get $result ring errors]] \
        [rounded [dict get $result buffers errors]] [dict get $result buffers worst_index]
} {{5.000 -3.000 -1.000 0.000 -1.000 0.000} {2.000 -1.000 0.000 0.000 -1.000 0.000} {3.000 -2.000 -1.000 0.000 0.000 0.000} 0}

test spacing-5.2 {a late buffer on phase 4 is the buffers' worst, not the ring's} {
    set inputs [phases {0 0 3 0 -1 -2} 30]
    set outputs [delayed $inputs {200 200 200 200 204 201}]
    set result [spacing::parts $outputs $inputs 1.5e-9 24]
    list [dict get $result ring worst_index] [dict get $result buffers worst_index] \
        [format %.3f [expr {[dict get $result buffers worst] * 1e12}]]
} {2 3 4.000}

test spacing-5.3 {an early buffer gives a negative part} {
    set inputs [phases {0 0 0 0 0 0} 30]
    set outputs [delayed $inputs {200 200 200 200 196 199}]
    set result [spacing::parts $outputs $inputs 1.5e-9 24]
    list [dict get $result buffers worst_index] [format %.3f [expr {[dict get $result buffers worst] * 1e12}]]
} {3 -4.000}

test spacing-5.4 {inputs after their outputs fail} -body {
    set outputs [phases {0 0 0 0 0 0} 30]
    set inputs [delayed $outputs {100 100 100 100 100 100}]
    spacing::parts $outputs $inputs 1.5e-9 24
} -returnCodes error -result {spacing::parts: the buffer inputs do not lead their outputs}

test spacing-5.5 {five input lists fail} -body {
    set edges [phases {0 0 0 0 0 0} 30]
    spacing::parts $edges [lrange $edges 0 4] 1.5e-9 24
} -returnCodes error -result {spacing::parts: six input edge lists needed}

# read_codes: a corner's codes

set key [string repeat 0123456789abcdef 4]

test spacing-6.1 {codes read back} {
    set codes [spacing::read_codes "key = $key\nband_8 = 9\nfine_8 = 242\nband_7 = 13\nfine_7 = 1023\n\nband_6 = 17\nfine_6 = 0\n" {8 7 6}]
    list [dict get $codes band_7] [dict get $codes fine_7] [dict get $codes fine_6]
} {13 1023 0}

test spacing-6.2 {a missing code fails} -body {
    spacing::read_codes "key = $key\nband_8 = 9\nfine_8 = 242\nband_7 = 13\nfine_7 = 300\nband_6 = 17\n" {8 7 6}
} -returnCodes error -result {spacing::read_codes: no fine_6}

test spacing-6.3 {a fine code beyond ten bits fails} -body {
    spacing::read_codes "key = $key\nband_8 = 9\nfine_8 = 1024\n" {8}
} -returnCodes error -match glob -result {*fine_8 is not a code from 0 to 1023*}

test spacing-6.4 {a garbled line fails} -body {
    spacing::read_codes "key = $key\nband_8 9\nfine_8 = 242\n" {8}
} -returnCodes error -match glob -result {*unread line*}

test spacing-6.5 {a fractional code fails} -body {
    spacing::read_codes "key = $key\nband_8 = 9.5\nfine_8 = 242\n" {8}
} -returnCodes error -match glob -result {*band_8 is not a code*}

test spacing-6.6 {no key fails} -body {
    spacing::read_codes "band_8 = 9\nfine_8 = 242\n" {8}
} -returnCodes error -result {spacing::read_codes: no key}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
