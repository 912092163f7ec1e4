package require Tcl 8.6
package require tcltest
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts wake.tcl]
set standby_procedures_only 1
source [file join $here .. benches standby.tcl]
tcltest::configure -verbose {pass error} {*}$argv

# signal generators

# Irregular sampling, each step mean_step times a seeded uniform 0.5 to 1.5.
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

# A ring waking at t_wake: still until then, then a sine whose frequency is
# f0 (1 + a exp(-(t - t_wake) / tau)), so it is within p of f0 after
# tau ln(|a| / p).
proc waking {f0 a tau t_wake} {
    list apply {{f0 a tau t_wake time} {
        if {$time < $t_wake} {
            return -0.2
        }
        set t [expr {$time - $t_wake}]
        set phase [expr {$f0 * ($t + $a * $tau * (1 - exp(-$t / $tau)))}]
        expr {sin(2 * acos(-1) * $phase)}
    }} $f0 $a $tau $t_wake
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Cycles given directly: a ring at 1 GHz whose cycle k has the given detuning
# in %, starting at t = 0.
proc given_cycles {detunings} {
    set starts {}
    set ends {}
    set frequencies {}
    set time 0.0
    foreach detuning $detunings {
        set frequency [expr {1e9 * (1 + $detuning / 100.0)}]
        lappend starts $time
        set time [expr {$time + 1.0 / $frequency}]
        lappend ends $time
        lappend frequencies $frequency
    }
    return [dict create starts $starts ends $ends frequencies $frequencies]
}

# cycles

test cycles-1.1 {800 MHz sine: every cycle 800 MHz, the first from the rising crossing at 1.25 ns} -body {
    lassign [sample [list apply {{time} {expr {sin(2 * acos(-1) * 800e6 * $time)}}}] 20e-9 20e-12 3] times values
    set cycles [wake::cycles $times $values]
    set frequencies [dict get $cycles frequencies]
    set worst 0.0
    foreach frequency $frequencies {
        set worst [expr {max($worst, abs($frequency / 800e6 - 1))}]
    }
    list [llength $frequencies] [expr {$worst < 2e-4}] [near [lindex [dict get $cycles starts] 0] 1.25e-9 1e-12]
} -result {14 1 1}

test cycles-1.2 {the level is honoured: a sine offset by 0.5 crosses 0.5 at its own zero} -body {
    lassign [sample [list apply {{time} {expr {0.5 + sin(2 * acos(-1) * 500e6 * $time)}}}] 10e-9 10e-12 4] times values
    set cycles [wake::cycles $times $values 0.5]
    list [near [lindex [dict get $cycles starts] 0] 2e-9 1e-12] [near [lindex [dict get $cycles frequencies] 0] 500e6 1e5]
} -result {1 1}

test cycles-1.3 {with a hysteresis, small wobbles around the level make no cycle} -body {
    set function [list apply {{time} {
        if {$time < 10e-9} {
            return [expr {0.02 * sin(2 * acos(-1) * 3e9 * $time)}]
        }
        expr {sin(2 * acos(-1) * 500e6 * ($time - 10e-9))}
    }}]
    lassign [sample $function 20e-9 10e-12 12] times values
    set plain [wake::cycles $times $values]
    set cycles [wake::cycles $times $values 0 0.2]
    list [expr {[lindex [dict get $plain starts] 0] < 10e-9}] [near [lindex [dict get $cycles starts] 0] 12e-9 1e-12] \
        [llength [dict get $cycles starts]] [near [lindex [dict get $cycles frequencies] 0] 500e6 1e5]
} -result {1 1 3 1}

test cycles-1.4 {a dip that turns back before the hysteresis is not an edge} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10}
    set values {-1 1 -1 0.1 -1 1 -1 1 -1 0.5 1}
    lmap edge [dict get [wake::cycles $times $values 0 0.2] starts] {format %.3f $edge}
} -result {0.500 4.500 6.500}

test cycles-2.1 {a still ring fails} -body {
    wake::cycles {0 1e-9 2e-9} {-0.2 -0.2 -0.2}
} -returnCodes error -match glob -result {*0 rising crossings*}

test cycles-2.2 {one crossing is no cycle} -body {
    wake::cycles {0 1e-9 2e-9} {-1 1 1}
} -returnCodes error -match glob -result {*1 rising crossings*}

test cycles-2.3 {garbled sample fails} -body {
    wake::cycles {0 1e-9 2e-9} {-1 1x 1}
} -returnCodes error -match glob -result {*not a finite number*}

test cycles-2.4 {unequal lengths fail} -body {
    wake::cycles {0 1e-9 2e-9} {-1 1}
} -returnCodes error -match glob -result {*values*}

test cycles-2.5 {a negative hysteresis fails} -body {
    wake::cycles {0 1e-9 2e-9} {-1 1 -1} 0 -0.1
} -returnCodes error -match glob -result {*must not be negative*}

# settled frequency and wake time on a waking ring

test wake-1.1 {a fast start settles to 800 MHz, within 0.3% after 10 ln(33.3) = 35.1 ns} -body {
    lassign [sample [waking 800e6 0.1 10e-9 5e-9] 205e-9 20e-12 5] times values
    set cycles [wake::cycles $times $values]
    set settled [wake::settled $cycles 205e-9 40e-9 0.05]
    set frequency [dict get $settled frequency]
    set time [wake::wake_time $cycles 5e-9 $frequency 0.3]
    list [near $frequency 800e6 0.0001e6] [near $time 35.1e-9 1.3e-9]
} -result {1 1}

test wake-1.2 {a slow start: the same time, a negative detuning of 10 exp(-1) = 3.68% at 10 ns} -body {
    lassign [sample [waking 800e6 -0.1 10e-9 5e-9] 205e-9 20e-12 6] times values
    set cycles [wake::cycles $times $values]
    set frequency [dict get [wake::settled $cycles 205e-9 40e-9 0.05] frequency]
    set time [wake::wake_time $cycles 5e-9 $frequency 0.3]
    set detuning [wake::detuning $cycles 5e-9 $frequency {10e-9 30e-9 100e-9}]
    list [near $time 35.1e-9 1.3e-9] [near [lindex $detuning 0] -3.68 0.25] [near [lindex $detuning 1] -0.50 0.05] \
        [near [lindex $detuning 2] 0 0.01]
} -result {1 1 1 1}

test wake-1.3 {twice the time constant gives twice the wake time} -body {
    lassign [sample [waking 800e6 0.1 20e-9 5e-9] 305e-9 20e-12 7] times values
    set cycles [wake::cycles $times $values]
    set frequency [dict get [wake::settled $cycles 305e-9 40e-9 0.05] frequency]
    near [wake::wake_time $cycles 5e-9 $frequency 0.3] 70.1e-9 1.3e-9
} -result 1

test wake-1.4 {the tolerance is honoured: 1% is reached after 10 ln(10) = 23.0 ns} -body {
    lassign [sample [waking 800e6 0.1 10e-9 5e-9] 205e-9 20e-12 5] times values
    set cycles [wake::cycles $times $values]
    set frequency [dict get [wake::settled $cycles 205e-9 40e-9 0.05] frequency]
    near [wake::wake_time $cycles 5e-9 $frequency 1.0] 23.0e-9 1.3e-9
} -result 1

test wake-1.5 {a ring still moving at the end has no settled frequency} -body {
    lassign [sample [waking 800e6 0.1 100e-9 5e-9] 205e-9 20e-12 8] times values
    wake::settled [wake::cycles $times $values] 205e-9 40e-9 0.05
} -returnCodes error -match glob -result {*not settled*}

test wake-1.6 {detuning reads -100 before the ring's first crossing, 2 ns after the wake} -body {
    lassign [sample [waking 800e6 0.1 10e-9 5e-9] 105e-9 20e-12 9] times values
    set cycles [wake::cycles $times $values]
    lindex [wake::detuning $cycles 3e-9 800e6 {0.5e-9 50e-9}] 0
} -result -100.0

# the last excursion counts, whichever side

test wake_time-1.1 {high, in, low, in: from the cycle after the low one} -body {
    wake::wake_time [given_cycles {5 0.1 0.2 -0.5 0.1 0 0.1}] 0 1e9 0.3
} -result [expr {(1 / 1.05 + 1 / 1.001 + 1 / 1.002 + 1 / 0.995) * 1e-9}]

test wake_time-1.2 {low, in, high, in: from the cycle after the high one} -body {
    wake::wake_time [given_cycles {-5 0.1 0.2 0.5 0.1 0 0.1}] 0 1e9 0.3
} -result [expr {(1 / 0.95 + 1 / 1.001 + 1 / 1.002 + 1 / 1.005) * 1e-9}]

test wake_time-1.3 {in band from the first cycle: the wake time is its start} -body {
    wake::wake_time [given_cycles {0.1 0 0.1}] 0 1e9 0.3
} -result 0.0

test wake_time-1.4 {cycles before the wake are not counted} -body {
    set time [expr {(1 / 0.9 + 1 / 0.99) * 1e-9}]
    expr {abs([wake::wake_time [given_cycles {-10 -1 0 0 0}] $time 1e9 0.3]) < 1e-18}
} -result 1

test wake_time-2.1 {the last cycle out of band fails} -body {
    wake::wake_time [given_cycles {0 0 0.5}] 0 1e9 0.3
} -returnCodes error -match glob -result {*still outside*}

test wake_time-2.2 {no cycle after the wake fails} -body {
    wake::wake_time [given_cycles {0 0 0}] 1e-6 1e9 0.3
} -returnCodes error -match glob -result {*no whole cycle*}

test wake_time-2.3 {a zero settled frequency fails} -body {
    wake::wake_time [given_cycles {0 0 0}] 0 0 0.3
} -returnCodes error -match glob -result {*must be positive*}

test wake_time-2.4 {garbled cycles fail} -body {
    wake::wake_time [dict create starts {0 1e-9} ends {1e-9 2e-9} frequencies {1e9 nan}] 0 1e9 0.3
} -returnCodes error -match glob -result {*not a finite number*}

test wake_time-2.5 {cycles with a missing list fail} -body {
    wake::wake_time [dict create starts {0 1e-9} ends {1e-9 2e-9}] 0 1e9 0.3
} -returnCodes error -match glob -result {*no frequencies*}

test detuning-2.1 {a delay past the last cycle fails} -body {
    wake::detuning [given_cycles {0 0 0}] 0 1e9 {10e-9}
} -returnCodes error -match glob -result {*past the last cycle*}

test settled-2.1 {too few cycles in a window fail} -body {
    wake::settled [given_cycles {0 0 0 0}] 4e-9 1.5e-9 0.05
} -returnCodes error -match glob -result {*whole cycles*}

# settling of a level

proc exponential {final step tau t_wake} {
    list apply {{final step tau t_wake time} {
        if {$time < $t_wake} {
            return [expr {$final - $step}]
        }
        expr {$final - $step * exp(-($time - $t_wake) / $tau)}
    }} $final $step $tau $t_wake
}

test level_settle-1.1 {a rise of 1 V with 10 ns settles within 5 mV after 10 ln(200) = 53.0 ns} -body {
    lassign [sample [exponential 1.14 1.0 10e-9 5e-9] 200e-9 0.1e-9 13] times values
    set result [wake::level_settle $times $values 5e-9 30e-9 0.005]
    list [near [dict get $result final] 1.14 1e-4] [near [dict get $result time] 53.0e-9 0.2e-9]
} -result {1 1}

test level_settle-1.2 {a fall from above takes the same time} -body {
    lassign [sample [exponential 1.14 -1.0 10e-9 5e-9] 200e-9 0.1e-9 14] times values
    near [dict get [wake::level_settle $times $values 5e-9 30e-9 0.005] time] 53.0e-9 0.2e-9
} -result 1

test level_settle-1.3 {the last excursion counts: a level that leaves the band again} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10}
    set values {0 1 1 1.1 1 1 1 1 1 1 1}
    dict get [wake::level_settle $times $values 0 4 0.05] time
} -result 4

test level_settle-2.1 {a level still moving in the last window fails} -body {
    lassign [sample [exponential 1.14 1.0 100e-9 5e-9] 200e-9 0.1e-9 15] times values
    wake::level_settle $times $values 5e-9 30e-9 0.005
} -returnCodes error -match glob -result {*not settled*}

test level_settle-2.2 {a garbled sample fails} -body {
    wake::level_settle {0 1 2} {0 x 1} 0 1 0.1
} -returnCodes error -match glob -result {*not a finite number*}

# supply current

test supply_current-1.1 {a source delivering 2 uA reads +2 uA} -body {
    format %.3f [expr {1e6 * [wake::supply_current {0 1e-9 2e-9} {-2e-6 -2e-6 -2e-6} 0 2e-9]}]
} -result 2.000

test supply_current-1.2 {a 10 uA pulse a quarter of the time averages 2.5 uA} -body {
    set times {0 1e-9 1e-9 4e-9}
    set currents {-10e-6 -10e-6 0 0}
    format %.3f [expr {1e6 * [wake::supply_current $times $currents 0 4e-9]}]
} -result 2.500

test supply_current-2.1 {a window outside the data fails} -body {
    wake::supply_current {0 1e-9} {-1e-6 -1e-6} 0 2e-9
} -returnCodes error -match glob -result {*outside the data*}

# parking and clamping

set times {0 1e-9 2e-9 3e-9 4e-9}
set nodes [dict create time $times \
    low {0.01 0.02 0.0 0.01 0.02} high {1.79 1.8 1.78 1.8 1.8} \
    toggling {0 1.8 0 1.8 0} middle {0.9 0.9 0.9 0.9 0.9}]

test rail_state-1.1 {low, high, toggling and mid-level nodes} -body {
    lmap name {low high toggling middle} {wake::rail_state $times [dict get $nodes $name] 1.8 0 4e-9}
} -result {low high free free}

test rail_state-1.2 {only the window counts} -body {
    wake::rail_state {0 1e-9 2e-9 3e-9} {1.8 1.8 0 0} 1.8 2e-9 3e-9
} -result low

test unclamped-1.1 {a phase must be low; an output may sit at either rail} -body {
    list [wake::unclamped $nodes {low high} {} 1.8 0 4e-9] [wake::unclamped $nodes {} {low high} 1.8 0 4e-9] \
        [wake::unclamped $nodes {high low} {toggling middle} 1.8 0 4e-9]
} -result {high {} {high toggling middle}}

test unclamped-2.1 {a missing waveform fails} -body {
    wake::unclamped $nodes {low absent} {} 1.8 0 4e-9
} -returnCodes error -match glob -result {*no waveform of absent*}

test unclamped-2.2 {nothing to check fails} -body {
    wake::unclamped $nodes {} {} 1.8 0 4e-9
} -returnCodes error -match glob -result {*no node*}

# divider count after the restart

# An 800 MHz ring locked to 100 MHz: pulse 1's trigger at 7.3 ns + k 10 ns, the aligner's sample 330 ps after it,
# the counted tap rising shift after the trigger, and from 17 ns on a divided edge 500 ps after the tap edge next
# to each trigger, every spacing ring periods.
proc locked_edges {shift {spacing 8} {late 0}} {
    set period 1.25e-9
    set samples [lmap k {0 1 2 3 4 5 6} {expr {7.63e-9 + $k * 10e-9}}]
    set taps {}
    for {set m 0} {$m < 60} {incr m} {
        lappend taps [expr {7.3e-9 + $shift + ($m - 4) * $period}]
    }
    set divided {}
    for {set k 0} {$k < 5} {incr k} {
        set edge [expr {17.3e-9 + $shift + $late * $period + $k * $spacing * $period + 500e-12}]
        if {$edge < 70e-9} {
            lappend divided $edge
        }
    }
    list $divided $taps $samples
}

proc lead_ps {count} {
    format %.1f [expr {[dict get $count worst_lead] * 1e12}]
}

test divided_count-1.1 {the designated crossing, every 8 ring periods: right, 310 ps ahead of the sample} -body {
    lassign [locked_edges 20e-12] divided taps samples
    set count [standby::divided_count $divided $taps $samples 15e-9 1.25e-9 8]
    list [dict get $count edges] [format %.3f [dict get $count worst_cycles]] [lead_ps $count] [dict get $count right]
} -result {5 8.000 310.0 1}

test divided_count-1.2 {a tap rising 80 ps before the trigger is still the designated crossing} -body {
    lassign [locked_edges -80e-12] divided taps samples
    set count [standby::divided_count $divided $taps $samples 15e-9 1.25e-9 8]
    list [lead_ps $count] [dict get $count right]
} -result {410.0 1}

test divided_count-1.3 {the other crossing, half a ring period away, is wrong} -body {
    lassign [locked_edges [expr {20e-12 + 625e-12}]] divided taps samples
    set count [standby::divided_count $divided $taps $samples 15e-9 1.25e-9 8]
    list [lead_ps $count] [dict get $count right]
} -result {-315.0 0}

test divided_count-1.4 {an edge one ring period late, clocked by the next tap edge, is wrong} -body {
    lassign [locked_edges 20e-12 8 1] divided taps samples
    set count [standby::divided_count $divided $taps $samples 15e-9 1.25e-9 8]
    list [lead_ps $count] [dict get $count right]
} -result {-940.0 0}

test divided_count-1.5 {a count of 7 against a ratio of 8 is wrong} -body {
    lassign [locked_edges 20e-12 7] divided taps samples
    set count [standby::divided_count $divided $taps $samples 15e-9 1.25e-9 8]
    list [format %.3f [dict get $count worst_cycles]] [dict get $count right]
} -result {7.000 0}

test divided_count-1.6 {a ring period twice the true one reads 4 cycles and is wrong} -body {
    lassign [locked_edges 20e-12] divided taps samples
    set count [standby::divided_count $divided $taps $samples 15e-9 2.5e-9 8]
    list [format %.3f [dict get $count worst_cycles]] [dict get $count right]
} -result {4.000 0}

test divided_count-1.7 {the worst lead and spacing are found in either order} -body {
    set samples {10.33e-9 20.33e-9 30.33e-9 40.33e-9}
    set taps {9.9e-9 10.0e-9 20.1e-9 30.3e-9 40.0e-9}
    set forward [standby::divided_count {10.5e-9 20.5e-9 30.8e-9 40.8e-9} $taps $samples 5e-9 1.25e-9 8]
    set taps {9.9e-9 10.3e-9 20.1e-9 30.0e-9 40.0e-9}
    set backward [standby::divided_count {10.9e-9 20.6e-9 30.6e-9 40.6e-9} $taps $samples 5e-9 1.25e-9 8]
    lmap count [list $forward $backward] {
        list [lead_ps $count] [format %.2f [dict get $count worst_cycles]] [dict get $count right]
    }
} -result {{30.0 8.24 1} {30.0 7.76 1}}

test divided_count-2.1 {two divided edges after the restart fail} -body {
    lassign [locked_edges 20e-12] divided taps samples
    standby::divided_count $divided $taps $samples 40e-9 1.25e-9 8
} -returnCodes error -match glob -result {*2 divided edges*}

test divided_count-2.2 {a divided edge with no tap rise a ring period before it fails} -body {
    standby::divided_count {10e-9 20e-9 30e-9} {1e-9 2e-9} {10e-9} 5e-9 1.25e-9 8
} -returnCodes error -match glob -result {*no tap rise*}

test divided_count-2.3 {a garbled edge fails} -body {
    lassign [locked_edges 20e-12] divided taps samples
    standby::divided_count [lreplace $divided 1 1 x] $taps $samples 15e-9 1.25e-9 8
} -returnCodes error -match glob -result {*not a finite number*}

test divided_count-2.4 {no sample fails} -body {
    lassign [locked_edges 20e-12] divided taps samples
    standby::divided_count $divided $taps {} 15e-9 1.25e-9 8
} -returnCodes error -match glob -result {*samples has 0 values*}

test divided_count-2.5 {a zero ring period fails} -body {
    lassign [locked_edges 20e-12] divided taps samples
    standby::divided_count $divided $taps $samples 15e-9 0 8
} -returnCodes error -match glob -result {*must be positive*}

# wake figure, within the run or bounded by it

test wake_figure-1.1 {a ring within tolerance by the end gives its wake time} -body {
    standby::wake_figure [given_cycles {5 0.1 0.2 -0.5 0.1 0 0.1}] 0 10e-9 1e9 0.3
} -result [list [expr {(1 / 1.05 + 1 / 1.001 + 1 / 1.002 + 1 / 0.995) * 1e-9}] 1]

test wake_figure-1.2 {a ring still outside at the end gives the run's length after the wake} -body {
    standby::wake_figure [given_cycles {0 0 0.5}] 1e-9 110e-9 1e9 0.3
} -result [list [expr {110e-9 - 1e-9}] 0]

test wake_figure-1.3 {a held frequency off by twice the tolerance leaves every cycle outside} -body {
    lindex [standby::wake_figure [given_cycles {0 0 0 0}] 0 4e-9 [expr {1e9 * 1.006}] 0.3] 1
} -result 0

test wake_figure-2.1 {garbled cycles fail} -body {
    standby::wake_figure [dict create starts {0 1e-9} ends {1e-9 2e-9} frequencies {1e9 nan}] 0 2e-9 1e9 0.3
} -returnCodes error -match glob -result {*not a finite number*}

test wake_figure-2.2 {a zero held frequency fails} -body {
    standby::wake_figure [given_cycles {0 0 0}] 0 3e-9 0 0.3
} -returnCodes error -match glob -result {*must be positive*}

test wake_figure-2.3 {a run that ends before the wake fails} -body {
    standby::wake_figure [given_cycles {0 0 0}] 5e-9 4e-9 1e9 0.3
} -returnCodes error -match glob -result {*not after the wake*}

# search points and codes

# A ring whose frequency steps from 1 GHz to 500 MHz at 10 ns, phase continuous.
proc stepped {time} {
    if {$time < 10e-9} {
        set phase [expr {1e9 * $time}]
    } else {
        set phase [expr {10 + 500e6 * ($time - 10e-9)}]
    }
    expr {sin(2 * acos(-1) * $phase)}
}

test segment_frequencies-1.1 {each segment's tail gives its own frequency, 1 GHz then 500 MHz} -body {
    lassign [sample stepped 20e-9 10e-12 21] times values
    set cycles [wake::cycles $times $values 0 0.2]
    lmap frequency [standby::segment_frequencies $cycles {{0 10e-9} {10e-9 20e-9}} 2e-9] {format %.1f [expr {$frequency / 1e6}]}
} -result {1000.0 500.0}

test segment_frequencies-1.2 {segments given in the other order give their values in that order} -body {
    lassign [sample stepped 20e-9 10e-12 22] times values
    set cycles [wake::cycles $times $values 0 0.2]
    lmap frequency [standby::segment_frequencies $cycles {{10e-9 20e-9} {0 10e-9}} 2e-9] {format %.1f [expr {$frequency / 1e6}]}
} -result {500.0 1000.0}

test segment_frequencies-1.3 {the settling time keeps the cycles of the step out} -body {
    set cycles [given_cycles {20 0 0 0 0}]
    format %.1f [expr {[lindex [standby::segment_frequencies $cycles {{0 6e-9}} 0.9e-9] 0] / 1e6}]
} -result 1000.0

test segment_frequencies-2.1 {a tail with no whole cycle fails} -body {
    lassign [sample stepped 20e-9 10e-12 23] times values
    standby::segment_frequencies [wake::cycles $times $values 0 0.2] {{10e-9 13e-9}} 2e-9
} -returnCodes error -match glob -result {*no whole cycle*}

test segment_frequencies-2.2 {a garbled segment fails} -body {
    standby::segment_frequencies [given_cycles {0 0 0}] {{0 2e-9x}} 0
} -returnCodes error -match glob -result {*not a finite number*}

test segment_frequencies-2.3 {a segment shorter than its settling time fails} -body {
    standby::segment_frequencies [given_cycles {0 0 0}] {{0 2e-9}} 3e-9
} -returnCodes error -match glob -result {*no tail*}

test segment_frequencies-2.4 {no segment fails} -body {
    standby::segment_frequencies [given_cycles {0 0 0}] {} 0
} -returnCodes error -match glob -result {*no segment*}

# A ring whose period is 1 + 0.05 band and whose frequency is linear in the fine code: 0.6 (1 + fine / 1024) GHz
# at band 0. At mid fine, band 2 is the slowest at or above 800 MHz, and there 800 MHz needs fine 477.87.
proc search_points {} {
    set points {}
    foreach {band fine} {4 256 4 768 20 768 20 256} {
        lappend points [list $band $fine [expr {0.6e9 * (1 + $fine / 1024.0) / (1 + 0.05 * $band)}]]
    }
    return $points
}

test refine_fine-1.1 {a fast held ring lowers the code, a slow one raises it, in proportion} -body {
    list [standby::refine_fine 478 804e6 800e6 [search_points] 1023] \
        [standby::refine_fine 478 796e6 800e6 [search_points] 1023] \
        [standby::refine_fine 478 808e6 800e6 [search_points] 1023]
} -result {472 484 465}

test refine_fine-2.1 {a band with one search point fails} -body {
    standby::refine_fine 478 804e6 800e6 [lrange [search_points] 0 2] 1023
} -returnCodes error -match glob -result {*band 20 has 1 search points*}

test refine_fine-2.2 {a code beyond the range fails} -body {
    standby::refine_fine 1020 700e6 800e6 [search_points] 1023
} -returnCodes error -match glob -result {*outside 0 to 1023}

test refine_fine-2.3 {a garbled held frequency fails} -body {
    standby::refine_fine 478 fast 800e6 [search_points] 1023
} -returnCodes error -match glob -result {*held is not a finite number*}

test choose_codes-1.1 {known answer: band 2, fine 478 for 800 MHz} -body {
    standby::choose_codes [search_points] 800e6 32 1023
} -result {2 478}

test choose_codes-1.2 {half the target: band 25, fine 512} -body {
    standby::choose_codes [search_points] 400e6 32 1023
} -result {25 512}

test choose_codes-1.3 {the order of the points does not matter} -body {
    standby::choose_codes [lreverse [search_points]] 800e6 32 1023
} -result {2 478}

test choose_codes-2.1 {bands swapped fail} -body {
    set points [search_points]
    set swapped {}
    foreach point $points {
        lappend swapped [lreplace $point 0 0 [expr {[lindex $point 0] == 4 ? 20 : 4}]]
    }
    standby::choose_codes $swapped 800e6 32 1023
} -returnCodes error -match glob -result {*not slower*}

test choose_codes-2.2 {fine codes swapped fail} -body {
    set swapped {}
    foreach point [search_points] {
        lappend swapped [lreplace $point 1 1 [expr {[lindex $point 1] == 256 ? 768 : 256}]]
    }
    standby::choose_codes $swapped 800e6 32 1023
} -returnCodes error -match glob -result {*not faster*}

test choose_codes-2.3 {a target that no band reaches fails} -body {
    standby::choose_codes [search_points] 2e9 32 1023
} -returnCodes error -match glob -result {*no band reaches*}

test choose_codes-2.4 {a fine code past full scale fails} -body {
    standby::choose_codes [search_points] 800e6 32 400
} -returnCodes error -match glob -result {*outside 0 to 400*}

test choose_codes-2.5 {a garbled frequency fails} -body {
    standby::choose_codes [lreplace [search_points] 2 2 {20 768 x}] 800e6 32 1023
} -returnCodes error -match glob -result {*not a finite number*}

test choose_codes-2.6 {three points fail} -body {
    standby::choose_codes [lrange [search_points] 0 2] 800e6 32 1023
} -returnCodes error -match glob -result {*3 points*}

test choose_codes-2.7 {a point repeated in place of another fails} -body {
    standby::choose_codes [lreplace [search_points] 3 3 {20 768 5e8}] 800e6 32 1023
} -returnCodes error -match glob -result {*0 points at band 20, fine 256*}

test choose_codes-2.8 {a third band fails} -body {
    standby::choose_codes [lreplace [search_points] 3 3 {12 256 5e8}] 800e6 32 1023
} -returnCodes error -match glob -result {*two bands and two fine codes*}

# Norton equivalent of the fine DAC

# 1.5 mA at 1.35 V falling by 1 mA a volt, so 1 kohm
proc dac_line {volt} {
    expr {1.5e-3 - ($volt - 1.35) * 1e-3}
}

test norton-1.1 {a straight line: 1.5 mA at 1.35 V, 1 kohm} -body {
    set norton [standby::norton {1.3 1.35 1.4} [lmap volt {1.3 1.35 1.4} {dac_line $volt}] 1.35]
    list [near [dict get $norton current] 1.5e-3 1e-12] [near [dict get $norton resistance] 1000 1e-6]
} -result {1 1}

test norton-1.2 {the current is read at the voltage asked for, not at the middle point} -body {
    set norton [standby::norton {1.3 1.35 1.4} [lmap volt {1.3 1.35 1.4} {dac_line $volt}] 1.32]
    near [dict get $norton current] 1.53e-3 1e-12
} -result 1

test norton-1.3 {twice the slope gives half the resistance} -body {
    set norton [standby::norton {1.3 1.4} {1.6e-3 1.4e-3} 1.35]
    list [near [dict get $norton current] 1.5e-3 1e-12] [near [dict get $norton resistance] 500 1e-6]
} -result {1 1}

test norton-1.4 {a bent output is fitted by its line: the end points set 1 kohm, the mean of the three the current} -body {
    set norton [standby::norton {1.3 1.35 1.4} {1.55e-3 1.5e-3 1.45e-3} 1.35]
    set bent [standby::norton {1.3 1.35 1.4} {1.55e-3 1.525e-3 1.45e-3} 1.35]
    list [near [dict get $norton resistance] 1000 1e-6] [near [dict get $bent resistance] 1000 1e-6] \
        [near [dict get $bent current] [expr {(1.55e-3 + 1.525e-3 + 1.45e-3) / 3}] 1e-12]
} -result {1 1 1}

test norton-2.1 {a current that rises with the voltage fails} -body {
    standby::norton {1.3 1.35 1.4} {1.45e-3 1.5e-3 1.55e-3} 1.35
} -returnCodes error -match glob -result {*does not fall*}

test norton-2.2 {a missing current fails} -body {
    standby::norton {1.3 1.35 1.4} {1.55e-3 1.5e-3} 1.35
} -returnCodes error -match glob -result {*currents has 2 values, at least 3 needed*}

test norton-2.3 {a garbled current fails} -body {
    standby::norton {1.3 1.35 1.4} {1.55e-3 x 1.45e-3} 1.35
} -returnCodes error -match glob -result {*not a finite number*}

test norton-2.4 {a voltage outside the points fails} -body {
    standby::norton {1.3 1.35 1.4} {1.55e-3 1.5e-3 1.45e-3} 1.5
} -returnCodes error -match glob -result {*outside the points*}

test norton-2.5 {equal voltages fail} -body {
    standby::norton {1.35 1.35} {1.55e-3 1.5e-3} 1.35
} -returnCodes error -match glob -result {*all 1.35 V*}

# summary

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
flush stdout
exit [expr {$failed > 0}]
