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

# cycles: reference cycles of a locked ring and their settled pair

# phases of a 1.25 ns ring whose spacing errors in ps are given for each
# reference cycle of 8 ring cycles, the last set holding on
proc by_cycle {sets cycles} {
    set period 1.25e-9
    set edges {{} {} {} {} {} {}}
    set time 1e-9
    for {set cycle 0} {$cycle <= $cycles + 1} {incr cycle} {
        set errors [lindex $sets [expr {min($cycle / 8, [llength $sets] - 1)}]]
        for {set k 0} {$k < 6} {incr k} {
            set list [lindex $edges $k]
            lappend list $time
            lset edges $k $list
            set time [expr {$time + $period / 6.0 + [lindex $errors $k] * 1e-12}]
        }
    }
    return $edges
}

test spacing-6.1 {each reference cycle and the mean of the last two} {
    set result [spacing::cycles [phases {2 -1 0 0 -3 2} 40] 0.9e-9 8 3 0.3e-12]
    list [llength [dict get $result each]] [rounded [dict get $result errors]] \
        [format %.3f [expr {[dict get $result worst] * 1e12}]] [dict get $result worst_index] \
        [format %.3f [expr {[dict get $result agreement] * 1e12}]]
} {3 {2.000 -1.000 0.000 0.000 -3.000 2.000} -3.000 4 0.000}

test spacing-6.2 {a drift between every two cycles fails the settling rule} -body {
    set sets {{1 1 1 1 1 -5} {2 1 1 1 1 -6} {3 1 1 1 1 -7} {4 1 1 1 1 -8}}
    spacing::cycles [by_cycle $sets 40] 0.9e-9 8 3 0.3e-12
} -returnCodes error -match glob -result {spacing::cycles: no two consecutive reference cycles agree within 3e-13 s (closest 1e-12 s): {1.00 1.00 *} {2.00 1.00 *} ps}

test spacing-6.2a {the first pair that agrees, after cycles that do not} {
    set sets {{1 1 1 1 1 -5} {2 1 1 1 1 -6} {3 1 1 1 1 -7} {3.2 1 1 1 1 -7.2}}
    set result [spacing::cycles [by_cycle $sets 40] 0.9e-9 8 4 0.3e-12]
    list [dict get $result pair] [rounded [dict get $result errors]] \
        [format %.2f [expr {[dict get $result agreement] * 1e12}]]
} {2 {3.100 1.000 1.000 1.000 1.000 -7.100} 0.20}

test spacing-6.2b {the first pair is taken when it agrees} {
    set sets {{1 1 1 1 1 -5} {1.1 1 1 1 1 -5.1} {3 1 1 1 1 -7}}
    dict get [spacing::cycles [by_cycle $sets 40] 0.9e-9 8 3 0.3e-12] pair
} 0

test spacing-6.3 {the worst by size, larger one given second} {
    dict get [spacing::cycles [phases {1 -2 0 0 0 1} 40] 0.9e-9 8 2 0.3e-12] worst_index
} 1

test spacing-6.4 {the worst by size, larger one given first} {
    dict get [spacing::cycles [phases {-3 2 0 0 0 1} 40] 0.9e-9 8 2 0.3e-12] worst_index
} 0

test spacing-6.5 {one reference cycle is no pair} -body {
    spacing::cycles [phases {0 0 0 0 0 0} 40] 0.9e-9 8 1 0.3e-12
} -returnCodes error -result {spacing::cycles: two reference cycles at least, not 1}

test spacing-6.6 {too few ring cycles fail} -body {
    spacing::cycles [phases {0 0 0 0 0 0} 12] 0.9e-9 8 2 0.3e-12
} -returnCodes error -match glob -result {spacing::window: fewer than 17 edges*}

test spacing-6.7 {five phases fail} -body {
    spacing::cycles [lrange [phases {0 0 0 0 0 0} 40] 0 4] 0.9e-9 8 2 0.3e-12
} -returnCodes error -result {spacing::cycles: six edge lists needed}

test spacing-6.8 {a garbled tolerance fails} -body {
    spacing::cycles [phases {0 0 0 0 0 0} 40] 0.9e-9 8 2 x
} -returnCodes error -match glob -result {*tolerance must be a number above 0*}

# crossings: an edge sampled coarsely, placed on the cubic

# a 40 ps tanh edge at 1 ns, sampled every 20 ps from an offset
proc edge_train {offset} {
    set times {}
    set values {}
    for {set k 0} {$k < 100} {incr k} {
        set time [expr {$offset + $k * 20e-12}]
        lappend times $time
        lappend values [expr {0.9 * (1 + tanh(($time - 1e-9) / 20e-12))}]
    }
    return [list $times $values]
}

test spacing-11.1 {an edge between samples, closer than a straight line puts it} {
    set worst 0.0
    set linear 0.0
    foreach offset {3e-12 7e-12 11e-12 17e-12} {
        lassign [edge_train $offset] times values
        set found [spacing::crossings $times $values 0.9]
        set worst [expr {max($worst, abs([lindex $found 0] - 1.0e-9))}]
        for {set i 0} {[lindex $values $i+1] < 0.9} {incr i} {}
        lassign [lrange $times $i $i+1] t0 t1
        lassign [lrange $values $i $i+1] v0 v1
        set linear [expr {max($linear, abs($t0 + (0.9 - $v0) * ($t1 - $t0) / ($v1 - $v0) - 1.0e-9))}]
    }
    list [llength $found] [expr {$worst < 0.4e-12}] [expr {$worst < 0.7 * $linear}]
} {1 1 1}

test spacing-11.2 {a level above the swing gives no crossing} {
    lassign [edge_train 0] times values
    spacing::crossings $times $values 2.0
} {}

test spacing-11.3 {a falling edge is no crossing} {
    lassign [edge_train 0] times values
    spacing::crossings $times [lmap value $values {expr {1.8 - $value}}] 0.9
} {}

test spacing-11.4 {a garbled value fails} -body {
    lassign [edge_train 0] times values
    lset values 10 1.0x
    spacing::crossings $times $values 0.9
} -returnCodes error -match glob -result {*must ascend and values be numbers*}

test spacing-11.5 {too few points fail} -body {
    spacing::crossings {0 1 2} {0 1 2} 0.5
} -returnCodes error -match glob -result {*four values at least}

# lock_states: which crossing of stage 1 the pulse meets

# s1p - s1n of a 1.25 ns ring, rising through zero at 1 ns
proc stage1 {} {
    set times {}
    set values {}
    for {set k 0} {$k <= 400} {incr k} {
        set time [expr {$k * 10e-12}]
        lappend times $time
        lappend values [expr {sin(2 * acos(-1) * ($time - 1e-9) / 1.25e-9)}]
    }
    return [list $times $values]
}

test spacing-7.1 {pulses at rising and falling crossings} {
    lassign [stage1] times values
    spacing::lock_states $times $values {1.0e-9 1.625e-9 2.25e-9 2.875e-9} 1.25e-9
} {rise fall rise fall}

test spacing-7.2 {an inverted difference swaps the states} {
    lassign [stage1] times values
    spacing::lock_states $times [lmap value $values {expr {-$value}}] {1.0e-9 1.625e-9} 1.25e-9
} {fall rise}

test spacing-7.3 {a pulse before the waveform fails} -body {
    lassign [stage1] times values
    spacing::lock_states $times $values {0.2e-9} 1.25e-9
} -returnCodes error -match glob -result {*no waveform a quarter period before*}

test spacing-7.4 {a garbled value fails} -body {
    lassign [stage1] times values
    lset values 3 x
    spacing::lock_states $times $values {1.0e-9} 1.25e-9
} -returnCodes error -match glob -result {*must ascend and values be numbers*}

test spacing-7.5 {unequal lengths fail} -body {
    lassign [stage1] times values
    spacing::lock_states $times [lrange $values 1 end] {1.0e-9} 1.25e-9
} -returnCodes error -match glob -result {*equal length*}

# reference_rises: the bench's reference timeline

test spacing-8.1 {shifts add from their own edge on} {
    lmap time [spacing::reference_rises 1e-9 10e-9 5 {1 2.5e-9 3 0.625e-9}] {format %.4f [expr {$time * 1e9}]}
} {1.0000 13.5000 23.5000 34.1250 44.1250}

test spacing-8.2 {no shift is a plain train} {
    lmap time [spacing::reference_rises 2e-9 10e-9 3 {}] {format %.1f [expr {$time * 1e9}]}
} {2.0 12.0 22.0}

test spacing-8.3 {a garbled shift fails} -body {
    spacing::reference_rises 1e-9 10e-9 3 {1 x}
} -returnCodes error -match glob -result {*is not an edge index and a delay}

test spacing-8.4 {a zero period fails} -body {
    spacing::reference_rises 1e-9 0 3 {}
} -returnCodes error -result {spacing::reference_rises: period must be above 0}

# read_raw, raw_vector and raw_state: a binary raw file written here

proc raw_file {path names points {flags real} {cut 0}} {
    set header "Title: test\nDate: now\nPlotname: Transient Analysis\nFlags: $flags\n"
    append header "No. Variables: [llength $names]\nNo. Points: [llength $points]\nVariables:\n"
    set index 0
    foreach name $names {
        append header "\t$index\t$name\t[expr {$index ? "voltage" : "time"}]\n"
        incr index
    }
    append header "Binary:\n"
    set body ""
    foreach point $points {
        append body [binary format q* $point]
    }
    set handle [open $path wb]
    puts -nonewline $handle $header[string range $body 0 end-$cut]
    close $handle
}

set raw_path [file join [tcltest::temporaryDirectory] spacing_test.raw]

test spacing-9.1 {a vector and the state between two points} {
    raw_file $raw_path {time v(a) b#branch v(x.c)} {{0 0.0 1.0 0.5} {1e-9 1.0 3.0 0.7} {2e-9 1.5 2.0 0.9}}
    set raw [spacing::read_raw $raw_path]
    set state [spacing::raw_state $raw 1.25e-9]
    list [spacing::raw_vector $raw a] [format %.3f [dict get $state a]] [format %.3f [dict get $state x.c]] \
        [format %.3f [dict get $state b#branch]]
} {{0.0 1.0 1.5} 1.125 0.750 2.750}

test spacing-9.2 {a short file fails} -body {
    raw_file $raw_path {time v(a)} {{0 0.0} {1e-9 1.0}} real 4
    spacing::read_raw $raw_path
} -returnCodes error -match glob -result {*bytes of data*}

test spacing-9.3 {complex data fail} -body {
    raw_file $raw_path {time v(a)} {{0 0.0} {1e-9 1.0}} complex
    spacing::read_raw $raw_path
} -returnCodes error -match glob -result {*does not hold real data}

test spacing-9.4 {a state outside the run fails} -body {
    raw_file $raw_path {time v(a)} {{0 0.0} {1e-9 1.0}}
    spacing::raw_state [spacing::read_raw $raw_path] 2e-9
} -returnCodes error -match glob -result {*outside the run}

test spacing-9.5 {a missing vector fails} -body {
    raw_file $raw_path {time v(a)} {{0 0.0} {1e-9 1.0}}
    spacing::raw_vector [spacing::read_raw $raw_path] b
} -returnCodes error -result {spacing::raw_vector: no vector b}

test spacing-9.6 {no binary section fails} -body {
    set handle [open $raw_path w]
    puts $handle "Title: test\nFlags: real\nNo. Variables: 1\nNo. Points: 2\nValues:\n"
    close $handle
    spacing::read_raw $raw_path
} -returnCodes error -match glob -result {*has no binary section}

# read_preset: a corner's preset

set key [string repeat 0123456789abcdef 4]

test spacing-10.1 {values read back, initial conditions and notes skipped} {
    set preset [spacing::read_preset "* made here\nkey = $key\nband = 8\ni_dac = 1.9e-3\n.ic v(s1p)=0.2\n" {key band i_dac}]
    list [dict get $preset band] [dict get $preset i_dac] [dict size $preset]
} {8 1.9e-3 3}

test spacing-10.2 {a missing value fails} -body {
    spacing::read_preset "key = $key\nband = 8\n" {key band r_dac}
} -returnCodes error -result {spacing::read_preset: no r_dac}

test spacing-10.3 {a garbled value fails} -body {
    spacing::read_preset "key = $key\nband = 8x\n" {key band}
} -returnCodes error -result {spacing::read_preset: band is not a number: "8x"}

test spacing-10.4 {a garbled line fails} -body {
    spacing::read_preset "key = $key\nband 8\n" {key band}
} -returnCodes error -match glob -result {*unread line*}

# read_start: a preset's initial conditions

test spacing-13.1 {nodes and values read back, other lines skipped} {
    set start [spacing::read_start "key = 0a\nband = 8\n.ic v(s1p)=0.25\n.ic v(xring.xst1.m0)=-1.5e-3\n"]
    list [dict get $start s1p] [dict get $start xring.xst1.m0] [dict size $start]
} {0.25 -1.5e-3 2}

test spacing-13.2 {a branch current as a node fails} -body {
    spacing::read_start ".ic v(s1p)=0.25\n.ic v(i(vb0))=1.5e-07\n"
} -returnCodes error -match glob -result {*unread line*i(vb0)*}

test spacing-13.3 {a garbled value fails} -body {
    spacing::read_start ".ic v(s1p)=0.2x5\n"
} -returnCodes error -result {spacing::read_start: s1p is not a number: "0.2x5"}

test spacing-13.4 {a node given twice fails} -body {
    spacing::read_start ".ic v(s1p)=0.25\n.ic v(s1p)=0.3\n"
} -returnCodes error -result {spacing::read_start: s1p is given twice}

test spacing-13.5 {no initial conditions fail} -body {
    spacing::read_start "key = 0a\nband = 8\n"
} -returnCodes error -result {spacing::read_start: no initial conditions}

# pulse_times: pulse 1 of a run from a preset

proc nanoseconds {times} {
    lmap time $times {format %.4f [expr {$time * 1e9}]}
}

test spacing-14.1 {the preset's pulse, then one a period later each} {
    nanoseconds [spacing::pulse_times 1.25e-9 5.69e-9 10e-9 3]
} {1.2500 11.2500 21.2500}

test spacing-14.2 {the scale stretches the reference and not the pulse delay} {
    nanoseconds [spacing::pulse_times 1.25e-9 5.69e-9 10e-9 3 1.01]
} {1.2500 11.3056 21.4056}

test spacing-14.3 {a shorter scale moves the pulses earlier} {
    nanoseconds [spacing::pulse_times 1.25e-9 5.69e-9 10e-9 2 0.99]
} {1.2500 11.1944}

test spacing-14.4 {a garbled delay fails} -body {
    spacing::pulse_times 1.25e-9 5.69x 10e-9 3
} -returnCodes error -result {spacing::pulse_times: delay is not a number: "5.69x"}

test spacing-14.5 {no pulse fails} -body {
    spacing::pulse_times 1.25e-9 5.69e-9 10e-9 0
} -returnCodes error -match glob -result {*count must be a whole number above 0*}

test spacing-14.6 {a zero period fails} -body {
    spacing::pulse_times 1.25e-9 5.69e-9 0 3
} -returnCodes error -result {spacing::pulse_times: period and scale must be above 0}

# bilinear and inverse: the fine DAC's table

# current of a plane, 1 mA + 1 uA a code - 0.2 mA a volt
proc plane {} {
    set table {}
    foreach code {0 512 1023} {
        foreach volt {1.0 1.2 1.4} {
            dict set table $code $volt [expr {1e-3 + $code * 1e-6 - 0.2e-3 * $volt}]
        }
    }
    return $table
}

test spacing-12.1 {a plane is read exactly between its keys} {
    format %.4f [expr {[spacing::bilinear [plane] {0 512 1023} {1.0 1.2 1.4} 300 1.35] * 1e3}]
} {1.0300}

test spacing-12.2 {beyond the last column the outer cell is extended} {
    format %.4f [expr {[spacing::bilinear [plane] {0 512 1023} {1.0 1.2 1.4} 512 1.5] * 1e3}]
} {1.2120}

test spacing-12.3 {the code for a current, and the current for that code} {
    set code [spacing::inverse [plane] {0 512 1023} {1.0 1.2 1.4} 1.5e-3 1.25]
    format %.3f $code
} {750.000}

test spacing-12.4 {a current beyond the table fails} -body {
    spacing::inverse [plane] {0 512 1023} {1.0 1.2 1.4} 3e-3 1.25
} -returnCodes error -match glob -result {*is outside the table*}

test spacing-12.5 {a missing entry fails} -body {
    set table [plane]
    dict unset table 512 1.2
    spacing::bilinear $table {0 512 1023} {1.0 1.2 1.4} 600 1.3
} -returnCodes error -result {spacing::bilinear: no number at 512, 1.2}

test spacing-12.6 {a garbled column fails} -body {
    spacing::bilinear [plane] {0 512 1023} {1.0 1.2 1.4} 600 x
} -returnCodes error -match glob -result {*column is not a number*}

file delete $raw_path
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
