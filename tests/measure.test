package require Tcl 8.6
package require tcltest
namespace import tcltest::test tcltest::makeFile

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts measure.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_test_[pid]]
file mkdir $scratch
tcltest::configure -verbose {pass error} -tmpdir $scratch {*}$argv
set outputs [tcltest::makeDirectory outputs]

# signal generators

# Irregular sampling: each step is mean_step times a seeded uniform 0.5 to 1.5.
# The function is a command prefix taking the time.
proc sample {function t_end mean_step seed} {
    expr {srand($seed)}
    set times {}
    set values {}
    set time 0.0
    while {$time < $t_end} {
        lappend times $time
        lappend values [{*}$function $time]
        set time [expr {$time + $mean_step * (0.5 + rand())}]
    }
    lappend times $t_end
    lappend values [{*}$function $t_end]
    return [list $times $values]
}

proc sine {frequency {delay 0.0}} {
    list apply {{frequency delay time} {
        expr {sin(2 * acos(-1) * $frequency * ($time - $delay))}
    }} $frequency $delay
}

proc phase_modulated {f_carrier f_offset beta} {
    list apply {{fc fm beta time} {
        set pi [expr {acos(-1)}]
        expr {cos(2 * $pi * $fc * $time + $beta * sin(2 * $pi * $fm * $time))}
    }} $f_carrier $f_offset $beta
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc all_near {values expected tolerance} {
    if {[llength $values] == 0} {
        return 0
    }
    foreach value $values {
        if {![near $value $expected $tolerance]} {
            return 0
        }
    }
    return 1
}

proc rising_edges {period delay count {jitter 0.0} {seed 1}} {
    expr {srand($seed)}
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {$delay + $index * $period + $jitter * (2 * rand() - 1)}]
    }
    return $edges
}

# read_wrdata

test read_wrdata-1.1 {single scale with names} -body {
    set path [makeFile " time            v(a)            i(vdd)\n 0.0e+00  1.0e+00 -2.0e-03\n 1.0e-09  1.5e+00 -2.5e-03\n 3.0e-09  0.5e+00 -1.0e-03\n" single.txt]
    set data [measure::read_wrdata $path]
    list [dict keys $data] [dict get $data time] [dict get $data v(a)] [dict get $data i(vdd)]
} -result {{time v(a) i(vdd)} {0.0e+00 1.0e-09 3.0e-09} {1.0e+00 1.5e+00 0.5e+00} {-2.0e-03 -2.5e-03 -1.0e-03}}

test read_wrdata-1.2 {pairs with names} -body {
    set path [makeFile " time v(a) time v(b)\n 0 1 0 2\n 1e-9 3 1e-9 4\n" pairs.txt]
    set data [measure::read_wrdata $path]
    list [dict keys $data] [dict get $data v(a)] [dict get $data v(b)]
} -result {{time v(a) v(b)} {1 3} {2 4}}

test read_wrdata-1.3 {pairs without header take given names} -body {
    set path [makeFile " 0 1 0 2\n 1e-9 3 1e-9 4\n\n" bare_pairs.txt]
    set data [measure::read_wrdata $path {a b}]
    list [dict get $data time] [dict get $data a] [dict get $data b]
} -result {{0 1e-9} {1 3} {2 4}}

test read_wrdata-1.4 {single scale without header takes given names} -body {
    set path [makeFile " 0 1 2 5\n 1e-9 3 4 6\n" bare_single.txt]
    set data [measure::read_wrdata $path {a b c}]
    list [dict get $data a] [dict get $data c]
} -result {{1 3} {5 6}}

test read_wrdata-2.1 {missing file fails} -body {
    measure::read_wrdata [file join $scratch no_such_file.txt]
} -returnCodes error -match glob -result {*no such file*}

test read_wrdata-2.2 {empty file fails} -body {
    set path [file join $outputs empty.txt]
    close [open $path w]
    measure::read_wrdata $path {a}
} -returnCodes error -match glob -result {*is empty}

test read_wrdata-2.3 {blank lines only fail} -body {
    measure::read_wrdata [makeFile "\n  \n" blank.txt] {a}
} -returnCodes error -match glob -result {*is empty}

test read_wrdata-2.4 {header without data fails} -body {
    measure::read_wrdata [makeFile " time v(a)\n" header_only.txt]
} -returnCodes error -match glob -result {*no data}

test read_wrdata-2.5 {short line fails} -body {
    measure::read_wrdata [makeFile " time v(a) v(b)\n 0 1 2\n 1e-9 3\n" short.txt]
} -returnCodes error -match glob -result {*line 3 has 2 columns, 3 expected}

test read_wrdata-2.6 {non-number fails} -body {
    measure::read_wrdata [makeFile " time v(a)\n 0 1\n 1e-9 1.2x\n" garbled.txt]
} -returnCodes error -match glob -result {*line 3 is not a row of numbers*}

test read_wrdata-2.7 {nan fails} -body {
    measure::read_wrdata [makeFile " time v(a)\n 0 1\n 1e-9 nan\n" nan.txt]
} -returnCodes error -match glob -result {*line 3 is not a row of numbers*}

test read_wrdata-2.8 {no header and no names fails} -body {
    measure::read_wrdata [makeFile " 0 1\n 1e-9 2\n" nameless.txt]
} -returnCodes error -match glob -result {*no header line*}

test read_wrdata-2.9 {column count fitting neither layout fails} -body {
    measure::read_wrdata [makeFile " 0 1 2 3 4\n" five.txt] {a b c d e}
} -returnCodes error -match glob -result {*fits neither*}

test read_wrdata-2.10 {disagreeing time columns fail} -body {
    measure::read_wrdata [makeFile " time v(a) time v(b)\n 0 1 0 2\n 1e-9 3 2e-9 4\n" skew.txt]
} -returnCodes error -match glob -result {*line 3: time column of v(b) disagrees with the first}

test read_wrdata-2.11 {time going backwards fails} -body {
    measure::read_wrdata [makeFile " time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n" backwards.txt]
} -returnCodes error -match glob -result {*line 4: time goes backwards*}

test read_wrdata-2.12 {non-transient scale fails} -body {
    measure::read_wrdata [makeFile " frequency v(a)\n 1 2\n" ac.txt]
} -returnCodes error -match glob -result {*not time*}

test read_wrdata-2.13 {garbled first line fails} -body {
    measure::read_wrdata [makeFile " 1.2x 3\n 1e-9 4\n" garbled_first.txt] {a}
} -returnCodes error -match glob -result {*first column is "1.2x", not time*}

test read_wrdata-2.14 {brace in a line fails} -body {
    measure::read_wrdata [makeFile " time v(a)\n 0 1\n 1e-9 {2}\n" brace.txt]
} -returnCodes error -match glob -result {*line 3 is not a row of numbers*}

# crossings

test crossings-1.1 {rise and fall of a triangle are not swapped} -body {
    set times {0 1 2 3 4}
    set values {0 1 2 1 0}
    list [measure::crossings $times $values 0.5 rise] [measure::crossings $times $values 0.5 fall] \
        [measure::crossings $times $values 1.5 rise] [measure::crossings $times $values 1.5 fall]
} -result {0.5 3.5 1.5 2.5}

test crossings-1.2 {800 MHz sine sampled irregularly: rising zero crossings at 0.1 ns + k/f} -body {
    lassign [sample [sine 800e6 0.1e-9] 20e-9 20e-12 11] times values
    set edges [measure::crossings $times $values 0.0 rise]
    set errors {}
    set cycle 0
    foreach edge $edges {
        lappend errors [expr {$edge - 0.1e-9 - $cycle / 800e6}]
        incr cycle
    }
    list [llength $edges] [all_near $errors 0.0 0.05e-12]
} -result {16 1}

test crossings-1.3 {falling crossings are half a period after rising ones} -body {
    lassign [sample [sine 800e6 0.1e-9] 20e-9 20e-12 12] times values
    set rise [lindex [measure::crossings $times $values 0.0 rise] 0]
    set fall [lindex [measure::crossings $times $values 0.0 fall] 0]
    list [near $rise 0.1e-9 0.05e-12] [near [expr {$fall - $rise}] 0.625e-9 0.05e-12]
} -result {1 1}

test crossings-2.1 {unknown direction fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*direction must be rise or fall*}

test crossings-2.2 {unequal lengths fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*times has 3 values but values has 2}

test crossings-2.3 {a single sample fails} -body {
    measure::crossings {0} {0} 0.5 rise
} -returnCodes error -match glob -result {*at least 2 needed}

test crossings-2.4 {garbled value fails} -body {
    measure::crossings {0 1 2} {0 x 1} 0.5 rise
} -returnCodes error -match glob -result {*values\[1\] is not a finite number*}

# period and frequency

test frequency-1.1 {800 MHz sine sampled irregularly, within 0.01%} -body {
    lassign [sample [sine 800e6 0.3e-9] 40e-9 25e-12 21] times values
    set frequency [measure::frequency $times $values 0.0 2e-9 38e-9]
    near [expr {$frequency / 800e6}] 1.0 1e-4
} -result 1

test frequency-1.2 {400 MHz is not read as 800 MHz} -body {
    lassign [sample [sine 400e6] 40e-9 25e-12 22] times values
    set frequency [measure::frequency $times $values 0.0 2e-9 38e-9]
    near [expr {$frequency / 400e6}] 1.0 1e-4
} -result 1

test period-1.1 {period of 800 MHz is 1.25 ns, at a level off centre} -body {
    lassign [sample [sine 800e6] 40e-9 25e-12 23] times values
    set period [measure::period $times $values 0.5 1e-9 39e-9]
    near $period 1.25e-9 0.05e-12
} -result 1

test period-2.1 {one crossing in the window fails} -body {
    lassign [sample [sine 800e6] 10e-9 25e-12 24] times values
    measure::period $times $values 0.0 1e-9 2e-9
} -returnCodes error -match glob -result {*1 rising crossings of 0.0*at least 2 needed}

test period-2.2 {flat signal fails} -body {
    measure::frequency {0 1e-9 2e-9} {0.2 0.2 0.2} 0.9 0 2e-9
} -returnCodes error -match glob -result {*0 rising crossings*}

test period-2.3 {window outside the data fails} -body {
    lassign [sample [sine 800e6] 10e-9 25e-12 25] times values
    measure::period $times $values 0.0 1e-9 20e-9
} -returnCodes error -match glob -result {*outside the data*}

test period-2.4 {reversed window fails} -body {
    measure::period {0 1 2} {0 1 0} 0.5 2 1
} -returnCodes error -match glob -result {*is not after its start*}

# phase_offset

proc reference_and_ring {delay} {
    lassign [sample {apply {{time} {expr {sin(2 * acos(-1) * 100e6 * $time)}}}} 100e-9 20e-12 31] \
        times reference
    set reference_edges [measure::crossings $times $reference 0.0 rise]
    lassign [sample [sine 800e6 $delay] 100e-9 20e-12 32] times ring
    set ring_edges [measure::crossings $times $ring 0.0 rise]
    list $reference_edges $ring_edges
}

test phase_offset-1.1 {ring lagging by 100 ps reads +100 ps} -body {
    lassign [reference_and_ring 100e-12] reference_edges ring_edges
    set result [measure::phase_offset $reference_edges $ring_edges 1.25e-9]
    list [llength [dict get $result offsets]] \
        [all_near [dict get $result offsets] 100e-12 0.1e-12] \
        [all_near [dict get $result fractions] 0.08 1e-4]
} -result {9 1 1}

test phase_offset-1.2 {ring leading by 100 ps reads -100 ps} -body {
    lassign [reference_and_ring -100e-12] reference_edges ring_edges
    set result [measure::phase_offset $reference_edges $ring_edges 1.25e-9 nearest]
    list [all_near [dict get $result offsets] -100e-12 0.1e-12] \
        [all_near [dict get $result fractions] -0.08 1e-4]
} -result {1 1}

test phase_offset-1.3 {following edge of a leading ring is a period less 100 ps later} -body {
    lassign [reference_and_ring -100e-12] reference_edges ring_edges
    set result [measure::phase_offset $reference_edges $ring_edges 1.25e-9 following]
    all_near [dict get $result offsets] 1150e-12 0.1e-12
} -result 1

test phase_offset-1.4 {preceding edge of a lagging ring is a period less 100 ps earlier} -body {
    lassign [reference_and_ring 100e-12] reference_edges ring_edges
    set result [measure::phase_offset $reference_edges $ring_edges 1.25e-9 preceding]
    all_near [dict get $result offsets] -1150e-12 0.1e-12
} -result 1

test phase_offset-1.5 {reference edges beyond the other signal are left out} -body {
    set result [measure::phase_offset {0 10 20 30} {1 11 21} 12.0 following]
    list [dict get $result references] [dict get $result offsets]
} -result {{0 10 20} {1 1 1}}

test phase_offset-2.1 {no edges fails} -body {
    measure::phase_offset {0 10} {} 1.0
} -returnCodes error -match glob -result {*edges has 0 values*}

test phase_offset-2.2 {unknown mode fails} -body {
    measure::phase_offset {0 10} {1 11} 1.0 closest
} -returnCodes error -match glob -result {*mode must be*}

test phase_offset-2.3 {non-positive period fails} -body {
    measure::phase_offset {0 10} {1 11} -1.0
} -returnCodes error -match glob -result {*period must be positive*}

test phase_offset-2.4 {unsorted edges fail} -body {
    measure::phase_offset {0 10} {11 1} 1.0
} -returnCodes error -match glob -result {*goes backwards*}

test phase_offset-2.5 {no usable reference edge fails} -body {
    measure::phase_offset {50 60} {1 11} 10.0 following
} -returnCodes error -match glob -result {*no reference edge*}

# spur_dbc

test spur_dbc-1.1 {phase modulation of index 0.1 gives 20 log10(beta/2) on both sides} -body {
    lassign [sample [phase_modulated 800e6 100e6 0.1] 200e-9 10e-12 41] times values
    set result [measure::spur_dbc $times $values 800e6 100e6 20e-9 180e-9]
    set expected [expr {20 * log10(0.1 / 2)}]
    list [near [dict get $result lower_dbc] $expected 0.3] \
        [near [dict get $result upper_dbc] $expected 0.3] \
        [near [dict get $result spur_dbc] $expected 0.3] \
        [near [dict get $result carrier_amplitude] 1.0 0.01]
} -result {1 1 1 1}

test spur_dbc-1.2 {phase modulation of index 0.02 gives -40 dBc} -body {
    lassign [sample [phase_modulated 800e6 100e6 0.02] 200e-9 10e-12 42] times values
    set result [measure::spur_dbc $times $values 800e6 100e6 20e-9 180e-9]
    near [dict get $result spur_dbc] [expr {20 * log10(0.01)}] 0.3
} -result 1

test spur_dbc-1.3 {square clock with phase modulation keeps the fundamental's sidebands} -body {
    set function {apply {{time} {
        set pi [expr {acos(-1)}]
        set phase [expr {2 * $pi * 800e6 * $time + 0.1 * sin(2 * $pi * 100e6 * $time)}]
        expr {0.9 + 0.9 * tanh(4 * sin($phase))}
    }}}
    lassign [sample $function 200e-9 10e-12 43] times values
    set result [measure::spur_dbc $times $values 800e6 100e6 20e-9 180e-9]
    near [dict get $result spur_dbc] [expr {20 * log10(0.1 / 2)}] 0.3
} -result 1

test spur_dbc-1.4 {amplitude modulation of depth 0.2 gives -20 dBc} -body {
    set function {apply {{time} {
        set pi [expr {acos(-1)}]
        expr {(1 + 0.2 * cos(2 * $pi * 100e6 * $time)) * sin(2 * $pi * 800e6 * $time)}
    }}}
    lassign [sample $function 200e-9 10e-12 44] times values
    set result [measure::spur_dbc $times $values 800e6 100e6 20e-9 180e-9]
    list [near [dict get $result lower_dbc] -20.0 0.3] [near [dict get $result upper_dbc] -20.0 0.3]
} -result {1 1}

test spur_dbc-1.5 {carrier alone is below -100 dBc} -body {
    lassign [sample [sine 800e6 0.2e-9] 200e-9 10e-12 45] times values
    set result [measure::spur_dbc $times $values 800e6 100e6 20e-9 180e-9]
    expr {[dict get $result spur_dbc] < -100}
} -result 1

proc one_sideband {offset} {
    list apply {{offset time} {
        set pi [expr {acos(-1)}]
        expr {sin(2 * $pi * 800e6 * $time) + 0.01 * sin(2 * $pi * (800e6 + $offset) * $time)}
    }} $offset
}

test spur_dbc-1.6 {upper sideband alone is picked as the worst} -body {
    lassign [sample [one_sideband 100e6] 200e-9 10e-12 46] times values
    set result [measure::spur_dbc $times $values 800e6 100e6 20e-9 180e-9]
    list [near [dict get $result upper_dbc] -40.0 0.1] [expr {[dict get $result lower_dbc] < -80}] \
        [near [dict get $result spur_dbc] -40.0 0.1]
} -result {1 1 1}

test spur_dbc-1.7 {lower sideband alone is picked as the worst} -body {
    lassign [sample [one_sideband -100e6] 200e-9 10e-12 47] times values
    set result [measure::spur_dbc $times $values 800e6 100e6 20e-9 180e-9]
    list [near [dict get $result lower_dbc] -40.0 0.1] [expr {[dict get $result upper_dbc] < -80}] \
        [near [dict get $result spur_dbc] -40.0 0.1]
} -result {1 1 1}

test spur_dbc-2.1 {window of a fractional number of offset periods fails} -body {
    lassign [sample [sine 800e6] 200e-9 10e-12 48] times values
    measure::spur_dbc $times $values 800e6 100e6 20e-9 175e-9
} -returnCodes error -match glob -result {*periods of f_offset, not a whole number}

test spur_dbc-2.2 {offset above the carrier fails} -body {
    lassign [sample [sine 800e6] 200e-9 10e-12 49] times values
    measure::spur_dbc $times $values 100e6 800e6 20e-9 180e-9
} -returnCodes error -match glob -result {*0 < f_offset < f_carrier*}

test spur_dbc-2.3 {window past the data fails} -body {
    lassign [sample [sine 800e6] 100e-9 10e-12 50] times values
    measure::spur_dbc $times $values 800e6 100e6 20e-9 180e-9
} -returnCodes error -match glob -result {*outside the data*}

test spur_dbc-2.4 {no carrier fails} -body {
    measure::spur_dbc {0 1e-9 2e-8} {0 0 0} 800e6 100e6 0 1e-8
} -returnCodes error -match glob -result {*no carrier*}

# lock_check

set reference_edges [rising_edges 10e-9 0.0 41]

test lock_check-1.1 {steady ring with 5 ps jitter is locked} -body {
    set ring [rising_edges 1.25e-9 0.3e-9 330 5e-12 51]
    set result [measure::lock_check $reference_edges $ring 0.0 8]
    list [dict get $result locked] [dict get $result first_bad_time] \
        [expr {[dict get $result max_phase_dev_ps] <= 10.0}] \
        [near [dict get $result freq_error_pct] 0.0 0.01] [near [dict get $result mean_phase_ps] 300.0 3.0]
} -result {1 {} 1 1 1}

test lock_check-1.2 {ring 0.5% fast is not locked, error +0.5%} -body {
    set ring [rising_edges [expr {1.25e-9 / 1.005}] 0.3e-9 335]
    set result [measure::lock_check $reference_edges $ring 0.0 8]
    list [dict get $result locked] [near [dict get $result freq_error_pct] 0.5 0.01] \
        [expr {[dict get $result first_bad_time] ne ""}]
} -result {0 1 1}

test lock_check-1.3 {ring 0.5% slow is not locked, error -0.5%} -body {
    set ring [rising_edges [expr {1.25e-9 / 0.995}] 0.3e-9 330]
    set result [measure::lock_check $reference_edges $ring 0.0 8]
    list [dict get $result locked] [near [dict get $result freq_error_pct] -0.5 0.01]
} -result {0 1}

proc excursion_ring {shift} {
    set ring {}
    foreach edge [rising_edges 1.25e-9 0.3e-9 330] {
        if {$edge >= 250e-9 && $edge < 280e-9} {
            set edge [expr {$edge + $shift}]
        }
        lappend ring $edge
    }
    return $ring
}

test lock_check-1.4 {phase excursion of +100 ps for three cycles} -body {
    set result [measure::lock_check $reference_edges [excursion_ring 100e-12] 0.0 8]
    list [dict get $result locked] [near [dict get $result first_bad_time] 250e-9 1e-15] \
        [near [dict get $result max_phase_dev_ps] [expr {100.0 * (1 - 3 / 41.0)}] 1.0] \
        [near [dict get $result freq_error_pct] 0.0 0.01]
} -result {0 1 1 1}

test lock_check-1.5 {phase excursion of -100 ps for three cycles} -body {
    set result [measure::lock_check $reference_edges [excursion_ring -100e-12] 0.0 8]
    list [dict get $result locked] [near [dict get $result first_bad_time] 250e-9 1e-15] \
        [near [dict get $result max_phase_dev_ps] [expr {100.0 * (1 - 3 / 41.0)}] 1.0]
} -result {0 1 1}

test lock_check-1.6 {excursion under the tolerance stays locked} -body {
    set result [measure::lock_check $reference_edges [excursion_ring 40e-12] 0.0 8]
    dict get $result locked
} -result 1

test lock_check-1.7 {settling before the start is ignored, not after it} -body {
    set ring {}
    set time 0.0
    while {$time < 100e-9} {
        lappend ring $time
        set time [expr {$time + 1.3e-9}]
    }
    foreach edge [rising_edges 1.25e-9 0.3e-9 330] {
        if {$edge > [lindex $ring end] + 0.6e-9} {
            lappend ring $edge
        }
    }
    list [dict get [measure::lock_check $reference_edges $ring 100e-9 8] locked] \
        [dict get [measure::lock_check $reference_edges $ring 0.0 8] locked]
} -result {1 0}

test lock_check-1.8 {lock point near half a ring period is not a jump} -body {
    set ring [rising_edges 1.25e-9 -0.63e-9 331 10e-12 52]
    set result [measure::lock_check $reference_edges $ring 0.0 8]
    list [dict get $result locked] [expr {[dict get $result max_phase_dev_ps] <= 20.0}]
} -result {1 1}

test lock_check-1.9 {divided edges: locked, then 0.3% fast} -body {
    set divided [rising_edges 10e-9 2e-9 41]
    set fast [rising_edges [expr {10e-9 / 1.003}] 2e-9 42]
    set locked [measure::lock_check $reference_edges $divided 0.0 8 -divided 1]
    set unlocked [measure::lock_check $reference_edges $fast 0.0 8 -divided 1]
    list [dict get $locked locked] [near [dict get $locked freq_error_pct] 0.0 0.001] \
        [dict get $unlocked locked] [near [dict get $unlocked freq_error_pct] 0.3 0.01]
} -result {1 1 0 1}

test lock_check-1.10 {ring that stops is not locked} -body {
    set ring [rising_edges 1.25e-9 0.3e-9 160]
    set result [measure::lock_check $reference_edges $ring 0.0 8]
    list [dict get $result locked] [near [dict get $result first_bad_time] 200e-9 1e-15]
} -result {0 1}

test lock_check-1.11 {tighter frequency tolerance catches 0.1%} -body {
    set ring [rising_edges [expr {1.25e-9 / 1.001}] 0.3e-9 332]
    list [dict get [measure::lock_check $reference_edges $ring 300e-9 8] locked] \
        [dict get [measure::lock_check $reference_edges $ring 300e-9 8 -frequency_tolerance_pct 0.05] locked]
} -result {1 0}

test lock_check-2.1 {too few reference edges after the start fails} -body {
    measure::lock_check $reference_edges [rising_edges 1.25e-9 0.3e-9 330] 395e-9 8
} -returnCodes error -match glob -result {*1 reference edges after*at least 2 needed}

test lock_check-2.2 {unknown option fails} -body {
    measure::lock_check $reference_edges $reference_edges 0.0 8 -tolerance 0.1
} -returnCodes error -match glob -result {*unknown option -tolerance*}

test lock_check-2.3 {zero ratio fails} -body {
    measure::lock_check $reference_edges $reference_edges 0.0 0
} -returnCodes error -match glob -result {*positive integer*}

test lock_check-2.4 {garbled edge fails} -body {
    measure::lock_check $reference_edges {1e-9 x} 0.0 8
} -returnCodes error -match glob -result {*edges\[1\] is not a finite number*}

# power

test power-1.1 {1.8 V at -1 mA is 1.8 mW} -body {
    lassign [sample {apply {{time} {expr {-1e-3}}}} 100e-9 50e-12 61] times currents
    set voltages [lrepeat [llength $times] 1.8]
    near [measure::power $times $voltages $currents 13.3e-9 87.1e-9] 1.8e-3 1e-15
} -result 1

test power-1.2 {ramp current over a window cutting samples} -body {
    lassign [sample {apply {{time} {expr {-1e-3 * $time / 100e-9}}}} 100e-9 3e-9 62] times currents
    set voltages [lrepeat [llength $times] 1.8]
    set expected [expr {1.8 * 1e-3 * (10.5e-9 + 70.2e-9) / 2 / 100e-9}]
    near [measure::power $times $voltages $currents 10.5e-9 70.2e-9] $expected 1e-12
} -result 1

test power-1.3 {a source taking current reads negative power} -body {
    set times {0 1e-9 2e-9}
    measure::power $times {1.8 1.8 1.8} {2e-3 2e-3 2e-3} 0 2e-9
} -match glob -result -0.0036*

test power-1.4 {current ripple over whole periods averages out} -body {
    lassign [sample {apply {{time} {expr {-1e-3 * (1 + 0.5 * sin(2 * acos(-1) * 800e6 * $time))}}}} \
        20e-9 10e-12 63] times currents
    set voltages [lrepeat [llength $times] 1.8]
    near [expr {[measure::power $times $voltages $currents 2.5e-9 17.5e-9] / 1.8e-3}] 1.0 1e-4
} -result 1

test power-2.1 {unequal lengths fail} -body {
    measure::power {0 1 2} {1.8 1.8 1.8} {-1 -1} 0 2
} -returnCodes error -match glob -result {*times has 3 values but values has 2}

test power-2.2 {window outside the data fails} -body {
    measure::power {0 1 2} {1.8 1.8 1.8} {-1 -1 -1} 0 3
} -returnCodes error -match glob -result {*outside the data*}

test power-2.3 {garbled current fails} -body {
    measure::power {0 1 2} {1.8 1.8 1.8} {-1 {} -1} 0 2
} -returnCodes error -match glob -result {*values\[1\] is not a finite number*}

# worst

test worst-1.1 {larger magnitude second} -body {
    measure::worst {2 -7}
} -result {-7 1}

test worst-1.2 {larger magnitude first} -body {
    measure::worst {-7 2}
} -result {-7 0}

test worst-1.3 {positive worst in both orders} -body {
    list [measure::worst {7 -2 3}] [measure::worst {3 -2 7}]
} -result {{7 0} {7 2}}

test worst-2.1 {empty list fails} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*at least 1 needed}

test worst-2.2 {garbled value fails} -body {
    measure::worst {1 2x 3}
} -returnCodes error -match glob -result {*values\[1\] is not a finite number*}

# step_delays and step_error_pct

# an output at 800 MHz whose delay after edge m of the step follows delays(m), before it base plus the
# given wobble; rising crossings exact at the 0.9 V level
proc stepped_output {base wobble delays step_time} {
    set ring 1.25e-9
    set times {}
    set values {}
    for {set cycle 0} {$cycle < 240} {incr cycle} {
        set nominal [expr {$cycle * $ring}]
        set reference_cycle [expr {int(floor(($nominal - 5e-9) / 10e-9))}]
        if {$nominal < $step_time} {
            set delay [expr {$base + [lindex $wobble [expr {$reference_cycle % [llength $wobble]}]]}]
        } else {
            set after [expr {$reference_cycle - int(floor(($step_time - 5e-9) / 10e-9))}]
            set delay [expr {$base + [lindex $delays [expr {min($after, [llength $delays] - 1)}]]}]
        }
        set crossing [expr {$nominal + $delay}]
        lappend times [expr {$crossing - 1e-12}] [expr {$crossing + 1e-12}] \
            [expr {$crossing + 0.5 * $ring - 1e-12}] [expr {$crossing + 0.5 * $ring + 1e-12}]
        lappend values 0.0 1.8 1.8 0.0
    }
    return [list $times $values]
}

proc step_edges {step_time shift} {
    set edges {}
    for {set index 0} {$index < 30} {incr index} {
        set edge [expr {5e-9 + $index * 10e-9}]
        lappend edges [expr {$edge > $step_time ? $edge + $shift : $edge}]
    }
    return $edges
}

proc settling {step share count} {
    lmap m [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12} 0 [expr {$count - 1}]] {expr {$step * (1 - pow($share, $m))}}
}

test step_delays-1.1 {delays of a known settling, in ps} -body {
    set expected [settling 156.25e-12 0.3 8]
    lassign [stepped_output 100e-12 {0} $expected 82.5e-9] times values
    set delays [measure::step_delays $times $values 0.9 [step_edges 82.5e-9 156.25e-12] 82.5e-9 10e-9 1.25e-9 0.5e-9 8]
    lmap value $delays {format %.1f [expr {$value * 1e12}]}
} -result {0.0 109.4 142.2 152.0 155.0 155.9 156.1 156.2}

test step_delays-1.2 {a negative step gives negative delays} -body {
    set expected [lmap value [settling 156.25e-12 0.5 4] {expr {-$value}}]
    lassign [stepped_output 100e-12 {0} $expected 82.5e-9] times values
    set delays [measure::step_delays $times $values 0.9 [step_edges 82.5e-9 -156.25e-12] 82.5e-9 10e-9 1.25e-9 0.5e-9 4]
    lmap value $delays {format %.1f [expr {$value * 1e12}]}
} -result {0.0 -78.1 -117.2 -136.7}

test step_delays-1.3 {the base is the mean of the last four cycles before the step, either order of the wobble} -body {
    set result {}
    foreach wobble {{-3e-12 1e-12 3e-12 -1e-12} {3e-12 -1e-12 -3e-12 1e-12}} {
        lassign [stepped_output 100e-12 $wobble {0 50e-12 80e-12} 82.5e-9] times values
        set delays [measure::step_delays $times $values 0.9 [step_edges 82.5e-9 156.25e-12] 82.5e-9 10e-9 1.25e-9 0.5e-9 3]
        lappend result [lmap value $delays {format %.2f [expr {$value * 1e12}]}]
    }
    set result
} -result {{0.00 50.00 80.00} {0.00 50.00 80.00}}

test step_delays-1.4 {an output near the wrap of its period is followed across it} -body {
    lassign [stepped_output 1.2e-9 {0} {0 100e-12 150e-12} 82.5e-9] times values
    set delays [measure::step_delays $times $values 0.9 [step_edges 82.5e-9 156.25e-12] 82.5e-9 10e-9 1.25e-9 0.5e-9 3]
    lmap value $delays {format %.2f [expr {$value * 1e12}]}
} -result {0.00 100.00 150.00}

test step_delays-2.1 {too few edges after the step fail} -body {
    lassign [stepped_output 100e-12 {0} {0} 82.5e-9] times values
    measure::step_delays $times $values 0.9 [step_edges 82.5e-9 0] 82.5e-9 10e-9 1.25e-9 0.5e-9 25
} -returnCodes error -result {measure::step_delays: 22 edges after the step, 25 needed}

test step_delays-2.2 {an output that stops fails} -body {
    lassign [stepped_output 100e-12 {0} {0} 82.5e-9] times values
    set cut [lsearch -sorted -real -bisect $times 150e-9]
    measure::step_delays [lrange $times 0 $cut] [lrange $values 0 $cut] 0.9 [step_edges 82.5e-9 0] 82.5e-9 10e-9 1.25e-9 0.5e-9 20
} -returnCodes error -match glob -result {measure::step_delays: no output crossing within 1.5 periods before *}

test step_delays-2.3 {a garbled edge fails} -body {
    lassign [stepped_output 100e-12 {0} {0} 82.5e-9] times values
    measure::step_delays $times $values 0.9 {5e-9 15e-9 2x5e-9} 82.5e-9 10e-9 1.25e-9 0.5e-9 3
} -returnCodes error -match glob -result {measure::step_delays: edges*not a finite number*}

test step_delays-2.4 {no edges before the step fail} -body {
    lassign [stepped_output 100e-12 {0} {0} 82.5e-9] times values
    measure::step_delays $times $values 0.9 [step_edges 82.5e-9 0] 2e-9 10e-9 1.25e-9 0.5e-9 3
} -returnCodes error -result {measure::step_delays: 0 edges before the step, 4 needed}

test step_error-1.1 {largest difference in % of the step, either order} -body {
    list [format %.2f [measure::step_error_pct {0 100e-12 150e-12} {0 90e-12 160e-12} 156.25e-12]] \
        [format %.2f [measure::step_error_pct {0 90e-12 160e-12} {0 100e-12 140e-12} 156.25e-12]]
} -result {6.40 12.80}

test step_error-2.1 {unequal lengths fail} -body {
    measure::step_error_pct {0 1} {0} 1
} -returnCodes error -result {measure::step_error_pct: 2 model samples against 1 transistor samples}

test step_error-2.2 {a zero step fails} -body {
    measure::step_error_pct {0 1} {0 1} 0
} -returnCodes error -result {measure::step_error_pct: the step is zero}

test step_error-2.3 {a garbled sample fails} -body {
    measure::step_error_pct {0 1} {0 nan} 1
} -returnCodes error -match glob -result {measure::step_error_pct: transistor*not a finite number*}

# ngspice end to end

test ngspice-1.1 {wrdata of an RC driven at 125 MHz, all three layouts} -body {
    set run [tcltest::makeDirectory ngspice_run]
    set deck [file join $cases rc_pulse.cir]
    set log [file join $run ngspice.log]
    set previous [pwd]
    cd $run
    try {
        exec ngspice -b $deck > $log 2>@1
    } finally {
        cd $previous
    }
    set results {}
    foreach {file names} {rc_pulse_pairs.txt {} rc_pulse_single.txt {} rc_pulse_bare.txt {v(in) v(out) i(vsupply)}} {
        set data [measure::read_wrdata [file join $run $file] $names]
        set times [dict get $data time]
        set frequency [measure::frequency $times [dict get $data v(out)] 0.9 20e-9 60e-9]
        set power [measure::power $times [lrepeat [llength $times] 1.8] [dict get $data i(vsupply)] 5e-9 55e-9]
        lappend results [dict keys $data] [near [expr {$frequency / 125e6}] 1.0 1e-6] \
            [near [expr {$power / 3.24e-3}] 1.0 1e-6]
    }
    set results
} -result {{time v(in) v(out) i(vsupply)} 1 1 {time v(in) v(out) i(vsupply)} 1 1 {time v(in) v(out) i(vsupply)} 1 1}

# lock plot

test plot_lock-1.1 {plot of the lock trace case is a PNG} -body {
    set image [file join $outputs lock_trace.png]
    exec [info nameofexecutable] [file join $here .. scripts plot_lock.tcl] \
        [file join $cases lock_trace.csv] $image 2>@1
    set channel [open $image rb]
    set magic [read $channel 8]
    close $channel
    list [expr {$magic eq "\x89PNG\r\n\x1a\n"}] [expr {[file size $image] > 1000}]
} -result {1 1}

test plot_lock-1.2 {whitespace text output plots too} -body {
    set text [makeFile "# time_ns fine phase_error_ps lock\n0.0 256 40.0 0\n10.0 255 20.0 0\n20.0 255 -3.0 1\n30.0 255 2.0 1\n" lock_text.txt]
    set image [file join $outputs lock_text.png]
    exec [info nameofexecutable] [file join $here .. scripts plot_lock.tcl] $text $image 2>@1
    file exists $image
} -result 1

test plot_lock-2.1 {garbled row fails} -body {
    set text [makeFile "time_ns,fine,phase_error_ps,lock\n0.0,256,40.0,0\n10.0,25x,20.0,0\n" lock_garbled.csv]
    exec [info nameofexecutable] [file join $here .. scripts plot_lock.tcl] $text \
        [file join $outputs lock_garbled.png] 2>@1
} -returnCodes error -match glob -result {*line 3*}

test plot_lock-2.2 {missing input fails} -body {
    exec [info nameofexecutable] [file join $here .. scripts plot_lock.tcl] \
        [file join $scratch no_such_trace.csv] [file join $outputs none.png] 2>@1
} -returnCodes error -match glob -result {*no such file*}

# summary

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
flush stdout
exit [expr {$failed > 0}]
