package require Tcl 8.6
package require tcltest
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model model.tcl]
source [file join $root model fit.tcl]
source [file join $root model figures.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $scratch
tcltest::configure -verbose {pass error} -tmpdir $scratch {*}$argv

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# the tuning law, evaluated the way the fit run samples it (MHz)
proc law_points {law band corner} {
    set points {}
    foreach {b fine temperature} [list 0 512 $corner 16 512 $corner $band 256 $corner $band 768 $corner \
                                      $band 512 27 $band 512 -40 $band 512 125] {
        lappend points [expr {[fit::frequency $law $b $fine $temperature] / 1e6}]
    }
    return $points
}

set law {f_band0 1.5e9 band_slope 0.06 fine_span 0.27 temp_linear 2e-3 temp_square 1e-6}

# line

test line-known {a line through three points} -body {
    lassign [fit::line {0 1 2} {1 3 5}] intercept slope
    list [near $intercept 1 1e-12] [near $slope 2 1e-12]
} -result {1 1}

test line-order {the same line whatever the order of the points} -body {
    lassign [fit::line {2 0 1} {5 1 3}] intercept slope
    list [near $intercept 1 1e-12] [near $slope 2 1e-12]
} -result {1 1}

test line-one-point {one point is no line} -body {
    fit::line {1} {2}
} -returnCodes error -match glob -result {a line needs two points*}

test line-equal-x {equal x give no slope} -body {
    fit::line {1 1} {2 3}
} -returnCodes error -match glob -result {*two different x}

# tuning law

test tuning-known {the law is recovered from its own points at 27 C} -body {
    set found [fit::tuning [law_points $law 8 27] 8 27]
    lmap name {f_band0 band_slope fine_span temp_linear temp_square} {
        near [dict get $found $name] [dict get $law $name] [expr {1e-6 * abs([dict get $law $name])}]
    }
} -result {1 1 1 1 1}

test tuning-hot-corner {points 0 to 3 taken at 125 C are referred to 27 C} -body {
    set found [fit::tuning [law_points $law 8 125] 8 125]
    near [dict get $found f_band0] 1.5e9 1e3
} -result 1

test tuning-double-span {a span twice as large is found twice as large} -body {
    set wide [dict replace $law fine_span 0.54]
    set found [fit::tuning [law_points $wide 8 27] 8 27]
    near [dict get $found fine_span] 0.54 1e-6
} -result 1

test tuning-garbled {a point that is not a number fails} -body {
    fit::tuning {1035 644 751 x 809 631 985} 8 27
} -returnCodes error -match glob -result {a tuning point failed*}

test tuning-failed-point {a zero frequency (a failed measure) fails} -body {
    fit::tuning {1035 644 751 862 0 631 985} 8 27
} -returnCodes error -match glob -result {a tuning point failed*}

test tuning-missing {six points are too few} -body {
    fit::tuning {1035 644 751 862 809 631} 8 27
} -returnCodes error -match glob -result {*6 points, not 7}

test codes-mid {the band chosen puts the code nearest mid scale} -body {
    lassign [fit::codes $law 800e6 27] band fine
    set here [fit::frequency $law $band $fine 27]
    list [near $here 800e6 1] [expr {abs($fine - 511.5) < 0.5 * 1023 / 2}]
} -result {1 1}

test codes-unreachable {a target no band reaches fails} -body {
    fit::codes $law 5e9 27
} -returnCodes error -match glob -result {no band reaches*}

# phase response

# samples of a response shape at count phases spread over the half cycle
proc shape_samples {shape {count 12} {start 0.013}} {
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$start + $index * 0.5 / $count}]
        lappend samples [list $x [fit::shape_value $shape $x]]
    }
    return $samples
}

# a ring that the pulse resets by share of the way to zero, a sawtooth with its jump at the unstable point
proc reset_samples {share zero count} {
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {0.01 + $index * 0.5 / $count}]
        set offset [expr {$x - $zero}]
        set offset [expr {$offset - 0.5 * round(2 * $offset)}]
        lappend samples [list $x [expr {-$share * $offset}]]
    }
    return $samples
}

test shape-sine {a sine response gives its amplitude as pull_sin1 about its stable zero} -body {
    set pull [fit::pull_terms [fit::shape [shape_samples {offset 0 amplitude 0.1 steepness 0 center 0.3}]]]
    list [near [dict get $pull phase_zero] 0.3 1e-3] [near [dict get $pull pull_sin1] 0.1 1e-3] \
        [near [dict get $pull pull_steepness] 0 0.01] [near [dict get $pull pull_offset] 0 1e-4] \
        [near [fit::pull_value $pull 0] 0 1e-4] [near [fit::pull_value $pull 0.125] 0.1 1e-3]
} -result {1 1 1 1 1 1}

test shape-double {an amplitude twice as large is found twice as large} -body {
    set pull [fit::pull_terms [fit::shape [shape_samples {offset 0 amplitude 0.2 steepness 0 center 0.3}]]]
    near [dict get $pull pull_sin1] 0.2 2e-3
} -result 1

test shape-sign {a response of the other sign has its stable zero a quarter cycle away} -body {
    set samples [lmap sample [shape_samples {offset 0 amplitude 0.1 steepness 0 center 0.3}] {
        list [lindex $sample 0] [expr {-[lindex $sample 1]}]
    }]
    set pull [fit::pull_terms [fit::shape $samples]]
    list [near [dict get $pull phase_zero] 0.05 1e-3] [expr {[fit::pull_value $pull 0.05] > 0}] \
        [expr {[fit::pull_value $pull -0.05] < 0}]
} -result {1 1 1}

test shape-steep {a steep offset response is read back, and the model's pull is zero at its stable zero} -body {
    set shape {offset 0.01 amplitude 0.05 steepness 0.8 center 0.12}
    set found [fit::shape [shape_samples $shape 16]]
    set pull [fit::pull_terms $found]
    set zero [dict get $pull phase_zero]
    list [near [dict get $found steepness] 0.8 0.01] [near [dict get $found amplitude] 0.05 1e-3] \
        [near [dict get $found offset] 0.01 1e-3] [near [fit::shape_value $shape $zero] 0 1e-4] \
        [near [fit::pull_value $pull 0.07] [expr {-[fit::shape_value $shape [expr {$zero + 0.07}]]}] 1e-3]
} -result {1 1 1 1 1}

test shape-reset {a reset response keeps its zero and slope, and jumps a quarter cycle away} -body {
    set found [fit::shape [reset_samples 0.45 0.2 24]]
    set pull [fit::pull_terms $found]
    list [near [dict get $pull phase_zero] 0.2 0.01] [expr {[dict get $found steepness] > 0.5}] \
        [near [fit::pull_value $pull 0.05] 0.0225 0.01] [near [fit::pull_value $pull -0.05] -0.0225 0.01] \
        [expr {[dict get $found peak] < 0.15}]
} -result {1 1 1 1 1}

test shape-bunched {samples bunched over part of the half cycle fail, whatever their values} -body {
    fit::shape {{0.220 -0.064} {0.357 -0.113} {0.363 -0.068} {0.369 -0.112} {0.374 0.035} {0.387 0.049}
        {0.442 0.055} {0.444 0.026}}
} -returnCodes error -match glob -result {*leave a gap of 0.276 cycle*}

test shape-gap-wrap {a gap across the period's end counts} -body {
    fit::coverage [lmap x {0.12 0.15 0.19 0.22 0.26 0.29 0.33 0.36 0.40} {list $x 0.0}]
} -returnCodes error -match glob -result {*gap of 0.220 cycle*}

test shape-covered {evenly spread samples pass, in any order} -body {
    set samples [shape_samples {offset 0 amplitude 0.1 steepness 0 center 0.3}]
    list [format %.4f [fit::coverage $samples]] [format %.4f [fit::coverage [lreverse $samples]]]
} -result {0.0417 0.0417}

test shape-few {seven samples are too few} -body {
    fit::shape [shape_samples {offset 0 amplitude 0.1 steepness 0 center 0.3} 7]
} -returnCodes error -match glob -result {7 phase response samples, at least 8 needed}

test shape-garbled {a sample that is not a number fails} -body {
    fit::shape [lreplace [shape_samples {offset 0 amplitude 0.1 steepness 0 center 0.3}] 3 3 {0.13 nan}]
} -returnCodes error -match glob -result {phase response sample '0.13 nan' is not a phase and a gain}

test shape-short-sample {a sample without its gain fails} -body {
    fit::coverage [lreplace [shape_samples {offset 0 amplitude 0.1 steepness 0 center 0.3}] 0 0 {0.013}]
} -returnCodes error -match glob -result {*'0.013' is not a phase and a gain}

test shape-scattered {samples that no phase response follows fail} -body {
    set samples {}
    for {set index 0} {$index < 12} {incr index} {
        lappend samples [list [expr {$index / 24.0}] [expr {$index % 2 ? 0.1 : -0.1}]]
    }
    fit::shape $samples
} -returnCodes error -match glob -result {the fitted phase response misses the samples*}

test shape-turn {a sample flipped between two neighbours of the other sign is turned, in any order} -body {
    set samples {{0.05 0.10} {0.10 0.15} {0.15 -0.2212} {0.20 0.12} {0.25 -0.19} {0.30 0.16} {0.35 0.05}
        {0.40 -0.05} {0.45 -0.12} {0.50 -0.15}}
    list [lmap sample [fit::turn $samples] {format %.4f [lindex $sample 1]}] \
        [lmap sample [fit::turn [lreverse $samples]] {format %.4f [lindex $sample 1]}]
} -result {{0.1000 0.1500 0.2788 0.1200 -0.1900 0.1600 0.0500 -0.0500 -0.1200 -0.1500} {-0.1500 -0.1200 -0.0500 0.0500 0.1600 -0.1900 0.1200 0.2788 0.1500 0.1000}}

test shape-turn-negative {a positive sample flipped between two retards is turned to a retard} -body {
    lindex [fit::turn {{0.05 -0.10} {0.10 -0.15} {0.15 0.2212} {0.20 -0.12} {0.25 -0.05} {0.30 0.0} {0.35 0.05}
        {0.40 0.10} {0.45 0.05}}] 2 1
} -result -0.2788

test shape-turn-reset {the samples either side of a reset stay as read} -body {
    set samples {{0.05 0.05} {0.10 0.01} {0.15 -0.03} {0.20 -0.07} {0.25 -0.11} {0.30 -0.15} {0.35 -0.19}
        {0.40 -0.23} {0.45 0.24} {0.50 0.20}}
    expr {[fit::turn $samples] eq $samples}
} -result 1

# loop bench runs at tt, ss and ff on this release's blocks (schematic, N = 8): the response samples, the ring's
# detuning in lock before the step (%) and ph0's delay (ps) before each of the ten firing edges after a T/8 step
set corner_steps {
    tt {{0.0743 0.0556} {0.1160 0.0169} {0.1576 -0.0215} {0.1993 -0.0592} {0.2410 -0.0979} {0.2826 -0.1391}
        {0.3243 -0.1827} {0.3660 -0.2228} {0.4076 0.2453} {0.4493 0.2127} {0.4909 0.1652} {0.5326 0.1023}}
       0.056 {0.97 164.61 163.26 159.28 156.65 155.95 154.09 153.75 153.33 156.04}
    ss {{0.0759 -0.1500} {0.1176 -0.1916} {0.1593 -0.2344} {0.2010 0.2321} {0.2426 0.1951} {0.2843 -0.2231}
        {0.3260 0.0907} {0.3677 0.0484} {0.4093 0.0101} {0.4510 -0.0291} {0.4927 -0.0679} {0.5344 -0.1097}}
       0.123 {16.80 170.30 176.48 171.42 170.55 166.36 167.35 168.20 168.19 167.60}
    ff {{0.1047 -0.2480} {0.1464 0.2427} {0.1880 0.1508} {0.2297 0.0925} {0.2714 0.0461} {0.3131 0.0154}
        {0.3548 -0.0207} {0.3964 -0.0591} {0.4381 -0.1006} {0.4798 -0.1465} {0.5215 -0.1809} {0.5631 -0.2103}}
       0.000 {1.57 167.02 154.78 159.63 157.21 159.47 157.22 156.71 151.60 155.42}
}

# the sampled model's step response from a pull: one pull an edge, the detuning taken off its offset
proc pull_step {pull detuning} {
    dict set pull pull_offset [expr {[dict get $pull pull_offset] - 8 * $detuning / 100.0}]
    set theta 0.0
    for {set edge 0} {$edge < 200} {incr edge} {
        set theta [expr {$theta - [fit::pull_value $pull $theta]}]
    }
    set start [expr {$theta + 0.125}]
    set theta $start
    set delays {0.0}
    for {set edge 1} {$edge < 10} {incr edge} {
        set theta [expr {$theta - [fit::pull_value $pull $theta]}]
        lappend delays [expr {($start - $theta) * 1250.0}]
    }
    return $delays
}

test shape-corner-step {the fitted pull follows the transistors' step within 20% at tt, ss and ff} -body {
    lmap {corner samples detuning transistor} $corner_steps {
        set pull [fit::pull_terms [fit::shape $samples]]
        set worst 0.0
        foreach model [pull_step $pull $detuning] measured $transistor {
            set worst [expr {max($worst, abs($model - $measured))}]
        }
        list $corner [expr {$worst < 0.2 * 156.25}]
    }
} -result {{tt 1} {ss 1} {ff 1}}

test shape-corner-zero {the fitted stable zero lies within 0.02 cycle of the samples' own} -body {
    lmap {corner samples detuning transistor} $corner_steps {
        set sorted [lsort -real -index 0 $samples]
        foreach first [lrange $sorted 0 end-1] second [lrange $sorted 1 end] {
            lassign $first x0 g0
            lassign $second x1 g1
            if {$g0 > 0 && $g1 <= 0 && $g0 - $g1 < 0.1} {
                set zero [expr {$x0 + ($x1 - $x0) * $g0 / ($g0 - $g1)}]
            }
        }
        list $corner [near [dict get [fit::pull_terms [fit::shape $samples]] phase_zero] $zero 0.02]
    }
} -result {{tt 1} {ss 1} {ff 1}}

test shape-sawtooth {the response is a sine at steepness 0 and nearly straight toward 1} -body {
    list [near [fit::sawtooth 0.7 0] [expr {sin(0.7)}] 1e-12] [near [fit::sawtooth [expr {acos(-1) / 2}] 0.5] 0.92730 1e-5] \
        [near [fit::sawtooth -1.0 0.999] -0.5003 1e-3] [near [fit::sawtooth 2.5 0.999] 1.2497 1e-3] \
        [near [fit::sawtooth 1.0 -0.5] [expr {-[fit::sawtooth [expr {1.0 + acos(-1)}] 0.5]}] 1e-12]
} -result {1 1 1 1 1}

test shape-no-lock {a response that never falls through zero holds no lock point} -body {
    fit::pull_terms {offset 0.2 amplitude 0.01 steepness 0 center 0.1}
} -returnCodes error -match glob -result {*no stable zero*}

test response-lock-range {the lock range is the pull over N} -body {
    near [fit::lock_range {pull_offset 0 pull_sin1 0.1 pull_steepness 0 pull_shift 0} 8] 1.25 1e-3
} -result 1

test response-lock-range-uneven {an offset pull is judged on its weaker side, whichever it is} -body {
    set strong {pull_offset 0.02 pull_sin1 0.1 pull_steepness 0 pull_shift 0}
    set weak {pull_offset -0.02 pull_sin1 0.1 pull_steepness 0 pull_shift 0}
    list [near [fit::lock_range $strong 8] 1.0 1e-3] [near [fit::lock_range $weak 8] 1.0 1e-3]
} -result {1 1}

test response-lock-range-steep {a steep pull reaches a asin(b) / b either way} -body {
    near [fit::lock_range {pull_offset 0 pull_sin1 0.06 pull_steepness 0.8 pull_shift 0} 8] 0.8693 2e-3
} -result 1

# rising crossings of a ring of the given period from 1 ns to stop, moved by gain cycles (advance positive)
# from the time after the edge at which the pulses act
proc ring_crossings {period stop {edge 1} {gain 0} {drift 0}} {
    set crossings {}
    set index 0
    for {set time 1e-9} {$time < $stop} {set time [expr {1e-9 + [incr index] * $period}]} {
        if {$time > $edge + 0.8e-9} {
            set moved [expr {$time - ($gain + $drift * ($time - $edge - 0.8e-9) / $period) * $period}]
            lappend crossings $moved
        } else {
            lappend crossings $time
        }
    }
    return $crossings
}

test response-sample {phase at the edge and gain are read back, an advance positive} -body {
    set period 1.25e-9
    set free [ring_crossings $period 12e-9]
    set edge 3.3e-9
    lassign [fit::response_sample $free [ring_crossings $period 9e-9 $edge 0.07] $edge $period] phase gained spread
    lassign [fit::response_sample $free [ring_crossings $period 9e-9 $edge -0.04] $edge $period] - delayed
    list [near $phase 0.84 1e-6] [near $gained 0.07 1e-6] [near $delayed -0.04 1e-6] [near $spread 0 1e-9]
} -result {1 1 1 1}

test response-sample-half {a gain past a quarter cycle is read as the same pull from the other crossing} -body {
    set period 1.25e-9
    set free [ring_crossings $period 12e-9]
    lassign [fit::response_sample $free [ring_crossings $period 9e-9 3.3e-9 0.378] 3.3e-9 $period] - gained
    near $gained -0.122 1e-6
} -result 1

test response-sample-drift {a ring still moving after the edge shows as spread} -body {
    set period 1.25e-9
    set free [ring_crossings $period 12e-9]
    lassign [fit::response_sample $free [ring_crossings $period 9e-9 3.3e-9 0.05 0.02] 3.3e-9 $period] - - spread
    near $spread 0.02 1e-6
} -result 1

test response-sample-short {a run that ends before the ring has settled fails} -body {
    set period 1.25e-9
    fit::response_sample [ring_crossings $period 12e-9] [ring_crossings $period 6.5e-9 3.3e-9 0.05] 3.3e-9 $period
} -returnCodes error -match glob -result {*crossings after it has settled, 2 needed}

test response-sample-no-free {an edge without a free crossing before it fails} -body {
    set period 1.25e-9
    fit::response_sample [ring_crossings $period 12e-9] [ring_crossings $period 9e-9 0.5e-9 0] 0.5e-9 $period
} -returnCodes error -match glob -result {no ring crossing of the free run*}

# a free run and twelve edge runs as wrdata files, the ring gaining gain(x) at each edge
proc response_files {folder period gains {skip -1}} {
    set edges [fit::response_edges $period]
    set runs [list free [ring_crossings $period 14e-9]]
    set index 0
    foreach edge $edges gain $gains {
        lappend runs $index [ring_crossings $period [expr {$edge + 4.5 * $period}] $edge $gain]
        incr index
    }
    foreach {name crossings} $runs {
        if {$name eq $skip} {
            continue
        }
        set handle [open [file join $folder response_$name.txt] w]
        puts $handle " time v(ph0)"
        foreach crossing $crossings {
            foreach {offset level} {-0.3e-9 0 -0.01e-9 0.8 0.01e-9 1.0 0.3e-9 1.8} {
                puts $handle "[expr {$crossing + $offset}] $level"
            }
        }
        close $handle
    }
    return $edges
}

test response-read {twelve runs give twelve samples spread over the half cycle} -body {
    set folder [file join $scratch response]
    file mkdir $folder
    set gains {0.02 0.04 0.06 0.08 0.1 -0.1 -0.08 -0.06 -0.04 -0.02 0 0.01}
    set read [fit::response_read $folder [response_files $folder 1.25e-9 $gains] 0.9]
    set samples [dict get $read samples]
    list [llength $samples] [near [lindex $samples 4 1] 0.1 1e-6] [near [lindex $samples 5 1] -0.1 1e-6] \
        [near [expr {[lindex $samples 1 0] - [lindex $samples 0 0]}] [expr {1 / 24.0}] 1e-6] \
        [format %.4f [fit::coverage $samples]]
} -result {12 1 1 1 0.0417}

test response-read-missing {a missing run fails} -body {
    set folder [file join $scratch response_missing]
    file mkdir $folder
    fit::response_read $folder [response_files $folder 1.25e-9 [lrepeat 12 0.0] 7] 0.9
} -returnCodes error -match glob -result {no *response_7.txt}

# wake curve

# a ring that starts after a delay at 1 + step times its end frequency and settles with tau, times
# 1 + offset exp(-(t - release) / offset_tau) from the release on
proc wake_crossings {delay step tau frequency released stop {offset 0} {release 60e-9} {offset_tau 2e-6}} {
    set crossings {}
    set phase 0.0
    set time_step 2e-12
    for {set time $released} {$time < $stop} {set time [expr {$time + $time_step}]} {
        set age [expr {$time - $released - $delay}]
        set rate [expr {$age >= 0 ? $frequency * (1 + $step * exp(-$age / $tau)) : 0}]
        if {$time >= $release} {
            set rate [expr {$rate * (1 + $offset * exp(-($time - $release) / $offset_tau))}]
        }
        set before $phase
        set phase [expr {$phase + $rate * $time_step}]
        if {floor($phase) > floor($before)} {
            lappend crossings $time
        }
    }
    return $crossings
}

test wake-known {delay, step and time constant are read back} -body {
    set found [fit::wake [wake_crossings 20e-9 0.4 12e-9 800e6 5e-9 160e-9] 5e-9 800e6 60e-9 2e-6]
    list [near [dict get $found wake_tau] 12e-9 1e-9] [near [dict get $found wake_delay] 20e-9 1.5e-9] \
        [near [dict get $found wake_step] 0.4 0.05] [near [dict get $found wake_offset] 0 1e-4]
} -result {1 1 1 1}

test wake-slow-start {a ring that starts slow has a negative step} -body {
    set found [fit::wake [wake_crossings 20e-9 -0.2 12e-9 800e6 5e-9 160e-9] 5e-9 800e6 60e-9 2e-6]
    near [dict get $found wake_step] -0.2 0.03
} -result 1

test wake-double-tau {a time constant twice as long is found twice as long} -body {
    set found [fit::wake [wake_crossings 20e-9 0.4 24e-9 800e6 5e-9 300e-9] 5e-9 800e6 60e-9 2e-6]
    near [dict get $found wake_tau] 24e-9 2e-9
} -result 1

test wake-too-short {a wake with too few cycles fails} -body {
    fit::wake [wake_crossings 8e-9 0.4 12e-9 800e6 5e-9 30e-9] 5e-9 800e6 10e-9 2e-6
} -returnCodes error -match glob -result {*cycles after wake, 30 needed}

test wake-offset {the offset from the held frequency is read back at the release, with its sign} -body {
    set fast [fit::wake [wake_crossings 20e-9 0.4 12e-9 800e6 5e-9 200e-9 0.005 100e-9 2e-6] 5e-9 800e6 100e-9 2e-6]
    set slow [fit::wake [wake_crossings 20e-9 0.4 12e-9 800e6 5e-9 200e-9 -0.002 100e-9 2e-6] 5e-9 800e6 100e-9 2e-6]
    list [near [dict get $fast wake_offset] 0.005 2e-4] [near [dict get $slow wake_offset] -0.002 2e-4] \
        [near [dict get $fast wake_release] 95e-9 1e-12] [dict get $fast wake_offset_tau]
} -result {1 1 1 2e-6}

test wake-offset-decay {the offset at the end is taken back to the release along the filter's decay} -body {
    set found [fit::wake [wake_crossings 20e-9 0.4 12e-9 800e6 5e-9 300e-9 0.005 100e-9 200e-9] 5e-9 800e6 100e-9 200e-9]
    list [near [dict get $found wake_offset] 0.005 5e-4] [expr {[dict get $found wake_end_offset_pct] < 0.25}]
} -result {1 1}

test wake-held-order {a held frequency above or below the end gives an offset of the matching sign} -body {
    set crossings [wake_crossings 20e-9 0.4 12e-9 800e6 5e-9 200e-9]
    list [expr {[dict get [fit::wake $crossings 5e-9 796e6 100e-9 2e-6] wake_offset] > 0}] \
        [expr {[dict get [fit::wake $crossings 5e-9 804e6 100e-9 2e-6] wake_offset] < 0}]
} -result {1 1}

test wake-release-late {a release inside the last ten cycles fails} -body {
    fit::wake [wake_crossings 20e-9 0.4 12e-9 800e6 5e-9 160e-9] 5e-9 800e6 150e-9 2e-6
} -returnCodes error -match glob -result {*last ten cycles begin before*}

test wake-held-missing {a missing held frequency fails} -body {
    fit::wake [wake_crossings 20e-9 0.4 12e-9 800e6 5e-9 160e-9] 5e-9 "" 60e-9 2e-6
} -returnCodes error -match glob -result {*positive held frequency*}

test held-frequency-known {the held frequency from crossings inside the window} -body {
    set crossings [lmap index [lsort -integer [concat 0 [lsearch -all [lrepeat 40 x] x]]] {expr {2e-9 + $index * 1.25e-9}}]
    near [fit::held_frequency $crossings 12e-9 30e-9] 800e6 1e3
} -result 1

test held-frequency-short {too few cycles in the window fail} -body {
    fit::held_frequency {13e-9 14.25e-9 15.5e-9} 12e-9 30e-9
} -returnCodes error -match glob -result {*3 ring cycles*8 needed}

# pfilter - pbase after a step at 50 ns, relaxing with a time constant
proc filter_wave {tau size {stop 8e-6}} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + 10e-9}]} {
        lappend times $time
        lappend values [expr {$time < 50e-9 ? 0 : $size * exp(-($time - 50e-9) / $tau)}]
    }
    return [list $times $values]
}

test filter-tau-known {the filter's time constant is read back, twice as long when it is} -body {
    lassign [filter_wave 2e-6 -2e-3] times values
    lassign [filter_wave 4e-6 2e-3] times_long values_long
    list [near [fit::filter_tau $times $values 50e-9 8e-6] 2e-6 2e-8] \
        [near [fit::filter_tau $times_long $values_long 50e-9 8e-6] 4e-6 4e-8]
} -result {1 1}

test filter-tau-crossing {a difference that changes sign fails} -body {
    lassign [filter_wave 2e-6 2e-3] times values
    set values [lmap time $times value $values {expr {$time > 2e-6 ? -$value : $value}}]
    fit::filter_tau $times $values 50e-9 8e-6
} -returnCodes error -match glob -result {*crosses pbase*}

test filter-tau-flat {no step fails} -body {
    lassign [filter_wave 2e-6 0] times values
    fit::filter_tau $times $values 50e-9 8e-6
} -returnCodes error -match glob -result {*within 1 uV*}

test first-fall-known {the first fall after the start, not one before it} -body {
    near [fit::first_fall {0 1 2 3 4 5 6} {1 0 1 1 1 0 0} 0.5 2] 4.5 1e-12
} -result 1

test first-fall-never {a waveform that stays high fails} -body {
    fit::first_fall {0 1 2 3} {1 1 1 1} 0.5 0
} -returnCodes error -match glob -result {*never falls*}

test mean-between-known {a ramp's average over a window} -body {
    near [fit::mean_between {0 1 2 3 4} {0 1 2 3 4} 1 3] 2 1e-12
} -result 1

test mean-between-short {a window the waveform does not cover fails} -body {
    fit::mean_between {0 1 2} {0 1 2} 1 10
} -returnCodes error -match glob -result {*covers*}

# wrdata files

test columns-garbled {a field that is not a number fails} -body {
    set path [file join $scratch garbled.txt]
    set handle [open $path w]
    puts $handle " time v(ph0)"
    for {set row 0} {$row < 12} {incr row} {
        puts $handle "$row [lindex {0.5 nan} [expr {$row == 5}]]"
    }
    close $handle
    fit::read_columns $path
} -returnCodes error -match glob -result {*'nan' under v(ph0) is not a number}

test columns-missing {a missing file fails} -body {
    fit::read_columns [file join $scratch absent.txt]
} -returnCodes error -match glob -result {no *absent.txt}

# ramp and relock figures

test ramp-worst {the larger detuning either way, in both orders} -body {
    set first [fit_ramp 0.3 -0.5]
    set second [fit_ramp 0.5 -0.3]
    list [dict get $first detuning_pct] [dict get $second detuning_pct] [dict get $first held]
} -setup {
    proc fit_ramp {high low} {
        figures::ramp [dict create lock_at 1e-6 lock_low 1.8 detuning_high $high detuning_low $low] 3e-6
    }
} -result {0.5 0.5 1}

test ramp-late-lock {lock after the ramp's start does not hold} -body {
    dict get [figures::ramp {lock_at 4e-6 lock_low 1.8 detuning_high 0.1 detuning_low -0.1} 3e-6] held
} -result 0

test ramp-lost {lock that falls during the ramp does not hold} -body {
    dict get [figures::ramp {lock_at 1e-6 lock_low 0 detuning_high 0.1 detuning_low -0.1} 3e-6] held
} -result 0

test ramp-never-locked {a lock that never rose (cleared measure) does not hold} -body {
    dict get [figures::ramp {lock_at -1000 lock_low 0 detuning_high 0.1 detuning_low -0.1} 3e-6] held
} -result 0

test ramp-missing {a missing measure fails} -body {
    figures::ramp {lock_at 1e-6 lock_low 1.8 detuning_high 0.1} 3e-6
} -returnCodes error -match glob -result {the ramp printed no detuning_low}

test ramp-garbled {a measure that is not a number fails} -body {
    figures::ramp {lock_at 1e-6 lock_low 1.8 detuning_high x detuning_low 0.1} 3e-6
} -returnCodes error -match glob -result {the ramp printed no detuning_high}

proc relock_values {plan first second} {
    lassign [dict get $plan wakes] wake1 wake2
    dict create locked1 1.8 asleep_lock1 0 relock1 [expr {$wake1 + $first}] \
        locked2 1.8 asleep_lock2 0 relock2 [expr {$wake2 + $second}]
}

test relock-worst {the worse wake, in both orders} -body {
    set plan [figures::relock_plan 27 10]
    list [dict get [figures::relock [relock_values $plan 300e-9 450e-9] $plan 100e6] relock_cycles] \
        [dict get [figures::relock [relock_values $plan 450e-9 300e-9] $plan 100e6] relock_cycles]
} -result {45.0 45.0}

test relock-not-locked {no lock before sleep fails} -body {
    set plan [figures::relock_plan 27 10]
    figures::relock [dict replace [relock_values $plan 300e-9 450e-9] locked2 0] $plan 100e6
} -returnCodes error -match glob -result {the loop was not locked before sleep 2}

test relock-held-asleep {lock high while asleep is no relock} -body {
    set plan [figures::relock_plan 27 10]
    figures::relock [dict replace [relock_values $plan 300e-9 450e-9] asleep_lock1 1.8] $plan 100e6
} -returnCodes error -match glob -result {lock stayed high while asleep (1)*}

test relock-never {no lock after wake fails} -body {
    set plan [figures::relock_plan 27 10]
    figures::relock [dict replace [relock_values $plan 300e-9 450e-9] relock1 -1000] $plan 100e6
} -returnCodes error -match glob -result {no lock after wake 1}

test relock-missing {a missing measure fails} -body {
    set plan [figures::relock_plan 27 10]
    figures::relock [dict remove [relock_values $plan 300e-9 450e-9] relock2] $plan 100e6
} -returnCodes error -match glob -result {the standby run printed no relock2}

# model deck

test deck-clock-after-decision {the logic's clock reaches it after a decision made on the same time point} -body {
    set text [model::deck "test deck" {osdi ring.osdi vvp logic.vvp stop 1u}]
    list [regexp {aref_clk \[ref_clk\] \[d_ref_clk\] logic_clock} $text] \
        [regexp {aearly \[early\] \[d_early\] logic_in} $text] \
        [regexp {logic_clock adc_bridge\([^)]*rise_delay=100p} $text] [regexp {logic_in adc_bridge\([^)]*rise_delay=20p} $text]
} -result {1 1 1 1}

# step response

test step-delays {delays from the phase before the step, in ps} -body {
    lmap value [model::step_delays {0.2 0.2 0.1 0.075} 1.25e-9] {format %.2f $value}
} -result {0.00 125.00 156.25}

test step-delays-garbled {a phase that is not a number fails} -body {
    model::step_delays {0.2 x 0.1} 1.25e-9
} -returnCodes error -match glob -result {*'x' is not a phase}

test named-garbled {a value that is not a number fails} -body {
    figures::named "point_mhz = 800\npoint_mhz = nan" point_mhz
} -returnCodes error -match glob -result {point_mhz = nan is not a number}

# trim weights

test trim-circuit-weights {the weights are the multipliers of det_delay's trim capacitors} -body {
    list $model::trim_weights [model::circuit_trim_weights [file join $root circuits det_delay.spice]]
} -result {{1 2 4 7 14} {1 2 4 7 14}}

test trim-circuit-garbled {a trim capacitor without its multiplier fails} -body {
    model::circuit_trim_weights [file join $root tests cases det_delay_trim_garbled.spice]
} -returnCodes error -match glob -result {*holds 0 trim capacitors of bit 3, not 1}

test trim-circuit-missing {a missing schematic fails} -body {
    model::circuit_trim_weights [file join $root tests cases no_such_det_delay.spice]
} -returnCodes error -match glob -result {model::circuit_trim_weights: no *}

test trim-known {code 21 (bits 0, 2 and 4) is 19 units, 38.475 ps at the tt unit} -body {
    list [model::trim_units 21] [near [model::trim_skew 21] 38.475e-12 1e-16]
} -result {19 1}

test trim-ends {code 0 adds nothing and code 31 the whole 28 units} -body {
    list [model::trim_units 0] [model::trim_units 31] [near [model::trim_skew 31 {} 3.09e-12] 86.52e-12 1e-16]
} -result {0 28 1}

test trim-top-bits {each top bit carries its own weight, 7 and 14, not 8 and 16} -body {
    list [model::trim_units 8] [model::trim_units 16] [model::trim_units 15] [model::trim_units 24]
} -result {7 14 14 21}

test trim-parameters {the model's parameters carry the weights and put the zero at code 16} -body {
    set parameters [model::trim_parameters]
    list [lmap bit {0 1 2 3 4} {dict get $parameters trim_weight$bit}] [dict get $parameters skew_trim_unit] \
        [near [dict get $parameters skew_offset] [expr {-14 * 2.025e-12}] 1e-18]
} -result {{1 2 4 7 14} 2.025e-12 1}

test trim-defaults {decks without a fit use the same trim} -body {
    list [dict get $model::defaults trim_weight4] [dict get $model::defaults skew_trim_unit]
} -result {14 2.025e-12}

test trim-code-high {code 32 is beyond five bits} -body {
    model::trim_units 32
} -returnCodes error -result {model::trim_units: code "32" is outside 0 to 31}

test trim-code-negative {a negative code fails} -body {
    model::trim_skew -1
} -returnCodes error -result {model::trim_units: code "-1" is outside 0 to 31}

test trim-code-garbled {a code that is not an integer fails} -body {
    model::trim_units 3.5
} -returnCodes error -result {model::trim_units: code "3.5" is outside 0 to 31}

test trim-weights-short {four weights are too few} -body {
    model::trim_parameters {1 2 4 7}
} -returnCodes error -result {model::trim_parameters: "1 2 4 7" is not a list of five trim weights}

test trim-weights-garbled {a weight that is not a number fails} -body {
    model::trim_parameters {1 2 x 7 14}
} -returnCodes error -result {model::trim_parameters: weight "x" of bit 2 is not a positive integer}

test trim-weights-zero {a zero weight fails} -body {
    model::trim_parameters {1 2 4 0 14}
} -returnCodes error -result {model::trim_parameters: weight "0" of bit 3 is not a positive integer}

test trim-weights-gap {a weight more than one over the sum below it leaves loads the search cannot reach} -body {
    model::trim_parameters {1 2 4 7 16}
} -returnCodes error -result {model::trim_parameters: weight 16 of bit 4 leaves a gap above the 14 units below it}

test trim-unit-garbled {a unit that is not a delay fails} -body {
    list [catch {model::trim_parameters {} abc}] [catch {model::trim_parameters {} -2e-12}] \
        [catch {model::trim_parameters {} 2.025}]
} -result {1 1 1}

# the model itself, in ngspice

set device_folder [file join $scratch device]
file mkdir $device_folder

proc static_phase {sampled {extra {}} {trim 0}} {
    global device_folder
    set osdi [file join $device_folder isovane_ring.osdi]
    if {![file exists $osdi]} {
        if {[catch {exec openvaf [file join $::root model isovane_ring.va] -o $osdi} message] && ![file exists $osdi]} {
            error "openvaf failed: $message"
        }
    }
    set lines [list "isovane model test: static phase" "vdelay ref_delay 0 0" "vtemp temp 0 27" "vzero zero 0 0" \
                   "vhigh high 0 1.8" \
                   "nring ref_delay temp zero high high zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero" \
                   "+ zero high zero zero [lmap level [model::bits $trim 5] {expr {$level ? "high" : "zero"}}]" \
                   "+ ref_clk early pol div_out phase detuning ring" \
                   ".model ring isovane_ring f_band0=802e6 pull_sin1=0.05 wake_delay=0 wake_tau=1p phase_start=0.1 sampled=$sampled $extra" \
                   ".control" "pre_osdi $osdi" "tran 0.1n 1u 0 1n uic" \
                   "let phase_end = 0" "meas tran phase_end find v(phase) at=0.992u" "echo \"phase_end = \$&phase_end\"" \
                   "let early_end = -1" "meas tran early_end find v(early) at=0.992u" "echo \"early_end = \$&early_end\"" \
                   ".endc" ".end"]
    model::values [dict get [model::ngspice $device_folder static$sampled[string length $extra]_$trim [join $lines \n]] log]
}

# 802 MHz against 800 MHz at N = 8 drifts 0.02 cycles a reference cycle, which the pull 0.05 sin(4 pi theta)
# holds at theta = asin(0.4) / (4 pi) = 0.03275 cycles
test device-static-phase {the averaged model holds the phase where the pull meets the drift} -body {
    near [dict get [static_phase 0] phase_end] 0.03275 2e-4
} -result 1

test device-static-sampled {the sampled model holds it too, just before each edge} -body {
    near [dict get [static_phase 1] phase_end] 0.0322 1e-3
} -result 1

# with pull_steepness 0.5 the pull 0.05 atan2(0.5 sin v, 1 + 0.5 cos v) / 0.5 meets the drift at
# v / (4 pi) = 0.04843 cycles, and pull_shift moves the phase back by as much as it adds to v
test device-static-steep {the steep pull and its shift hold the phase where they meet the drift} -body {
    list [near [dict get [static_phase 0 "pull_steepness=0.5"] phase_end] 0.04843 2e-4] \
        [near [dict get [static_phase 0 "pull_steepness=0.5 pull_shift=0.01"] phase_end] 0.03843 2e-4]
} -result {1 1}

# the sampled ring takes its short steps about the edges only while a pulse can act: 100 reference cycles injected
# take about 127 points a cycle, and the same run with injection off or asleep about 2.5
proc sampled_points {inject sleep} {
    global device_folder
    set osdi [file join $device_folder isovane_ring.osdi]
    set lines [list "isovane model test: sampled time steps" "vdelay ref_delay 0 0" "vtemp temp 0 27" "vzero zero 0 0" \
                   "vhigh high 0 1.8" \
                   "nring ref_delay temp $sleep $inject high zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero" \
                   "+ zero high zero zero zero zero zero zero zero ref_clk early pol div_out phase detuning ring" \
                   ".model ring isovane_ring f_band0=802e6 pull_sin1=0.05 wake_delay=0 wake_tau=1p sampled=1" \
                   ".control" "pre_osdi $osdi" "tran 0.1n 1u 0 10n uic" "rusage tranpoints" ".endc" ".end"]
    dict get [model::ngspice $device_folder points_$inject$sleep [join $lines \n]] points
}

test device-sampled-steps {short steps about the edges only while injecting and awake} -body {
    set injected [sampled_points high zero]
    list [expr {$injected > 5000}] [expr {[sampled_points zero zero] < 500}] [expr {[sampled_points high high] < 500}]
} -result {1 1 1}

# theta = 0.0327 cycles puts the divided edge 41 ps ahead; the detector's zero is moved by skew_offset
test device-early {the decision turns with the skew: early when the divided edge leads, late when it trails} -body {
    list [dict get [static_phase 0 "count_start=0 skew_offset=-20e-12"] early_end] \
        [dict get [static_phase 0 "count_start=0 skew_offset=-60e-12"] early_end]
} -result {1.8 0}

# the divided edge leads by 41 ps, so with 4 ps a unit and skew_offset -130 ps the decision turns between 22 and
# 23 units: code 24 (7 + 14 units) is late, code 27 (1 + 2 + 7 + 14) early. Binary weights would make 24 early.
test device-trim-weights {the trim moves the detector's zero by its weighted units} -body {
    set extra "count_start=0 skew_offset=-130e-12 skew_trim_unit=4e-12"
    list [near [dict get [static_phase 0 $extra 24] early_end] 0 1e-3] [near [dict get [static_phase 0 $extra 27] early_end] 1.8 1e-3]
} -result {1 1}

test device-step {the first pull after a step of T/8 is the pull at T/8, 0.06 cycles or 75 ps} -body {
    set response [model::step_response $device_folder [file join $device_folder isovane_ring.osdi] {pull_sin1 0.06}]
    set delays [dict get $response delay_ps]
    list [near [lindex $delays 0] 0 0.5] [near [lindex $delays 1] 75 1.5] [near [lindex $delays end] 156.25 0.5]
} -result {1 1 1}

# a ring 1% fast of 8 x 100 MHz, injection off: div_out rises 101 times in 1 us where the reference rises 100 times
test device-divider-count {the divided clock counts the ring's phase} -body {
    set osdi [file join $device_folder isovane_ring.osdi]
    set lines [list "isovane model test: divider count" "vdelay ref_delay 0 0" "vtemp temp 0 27" "vzero zero 0 0" \
                   "vhigh high 0 1.8" \
                   "nring ref_delay temp zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero" \
                   "+ zero high zero zero zero zero zero zero zero ref_clk early pol div_out phase detuning ring" \
                   ".model ring isovane_ring f_band0=808e6 wake_delay=0 wake_step=0 divider_points=8" \
                   ".control" "pre_osdi $osdi" "tran 0.1n 1u 0 1n uic" "set wr_singlescale" "set wr_vecnames" \
                   "wrdata divider.txt v(div_out) v(ref_clk)" ".endc" ".end"]
    model::ngspice $device_folder divider [join $lines \n]
    set columns [fit::read_columns [file join $device_folder divider.txt]]
    set times [dict get $columns time]
    list [llength [fit::rising $times [dict get $columns v(div_out)] 0.9]] \
        [llength [fit::rising $times [dict get $columns v(ref_clk)] 0.9]]
} -result {101 100}

# A ring 50% fast (77 C at 1% a degree) runs free for 2.5 us, about 1000 ring cycles ahead of its count, then holds
# still at 27 C; a restart at 3 us must put the divided edge on the crossing nearest the reference edge, whatever
# the jump. The edge then leads by d = theta - round(theta) ring cycles, and early turns where the skew is -d / (N fref).
# phase_start puts d near a quarter cycle, clear of the rounding at a half, and the jump off a multiple of N.
proc restart_run {name skew} {
    global device_folder
    set osdi [file join $device_folder isovane_ring.osdi]
    set lines [list "isovane model test: restart after a free run" "vdelay ref_delay 0 0" \
                   "vtemp temp 0 pwl(0 77 2.5u 77 2.501u 27)" "vzero zero 0 0" "vhigh high 0 1.8" \
                   "valign align 0 pwl(0 0 3.005u 0 3.00745u 1.8 3.015u 1.8 3.01745u 0)" \
                   "nring ref_delay temp zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero" \
                   "+ zero zero zero high zero align zero zero zero zero zero ref_clk early pol div_out phase detuning ring" \
                   ".model ring isovane_ring f_band0=800e6 temp_linear=0.01 wake_delay=0 wake_step=0 phase_start=3.05 count_start=0 skew_offset=$skew skew_trim_unit=0" \
                   ".control" "pre_osdi $osdi" "tran 0.1n 3.4u 0 1n uic" \
                   "let phase_end = 0" "meas tran phase_end find v(phase) at=3.35u" "echo \"phase_end = \$&phase_end\"" \
                   "let early_end = -1" "meas tran early_end find v(early) at=3.35u" "echo \"early_end = \$&early_end\"" \
                   ".endc" ".end"]
    model::values [dict get [model::ngspice $device_folder $name [join $lines \n]] log]
}

test device-restart-free-run {a restart after a long free run lands on the crossing, early turning within 20 ps of it} -body {
    set first [restart_run restart0 0]
    set theta [dict get $first phase_end]
    set lead [expr {($theta - round($theta)) / 800e6}]
    set ahead [restart_run restart1 [expr {-$lead + 20e-12}]]
    set behind [restart_run restart2 [expr {-$lead - 20e-12}]]
    list [expr {$theta > 900}] [dict get $ahead early_end] [dict get $behind early_end]
} -result {1 1.8 0}

# the logic on Verilator against Icarus: the same short start from presets with the trim searched in lock

proc logic_trace {folder built} {
    set saved {v(lock) v(inj_en) v(div_invert) v(div_align) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine9)
        v(det_trim0) v(det_trim1) v(det_trim2) v(det_trim3) v(det_trim4)}
    set settings [dict merge $built [dict create stop 30u inputs [model::presets 8 504 16 8 1] saved $saved \
        control [list "set wr_singlescale" "set wr_vecnames" "wrdata trace.txt [join $saved]"]]]
    set run [model::ngspice $folder trace [model::deck "isovane model test: logic trace" $settings]]
    set columns [fit::read_columns [file join $folder trace.txt]]
    set times [dict get $columns time]

    # every output once a reference cycle, after the dac_bridge ramps and before the next edge
    set rows {}
    set index 0
    for {set cycle 1} {$cycle < 3000} {incr cycle} {
        set at [expr {$cycle * 10e-9 + 9.5e-9}]
        while {$index < [llength $times] - 1 && [lindex $times $index+1] <= $at} {
            incr index
        }
        lappend rows [join [lmap name $saved {expr {[lindex [dict get $columns $name] $index] > 0.9}}] ""]
    }
    return [dict create rows $rows points [dict get $run points] cpu [dict get $run cpu]]
}

test cosim-verilator-icarus {the logic on Verilator gives the outputs of Icarus, cycle by cycle} -body {
    set icarus_folder [file join $scratch icarus]
    set verilator_folder [file join $scratch verilator]
    set icarus [logic_trace $icarus_folder [model::build $root $icarus_folder]]
    set verilator [logic_trace $verilator_folder [model::build $root $verilator_folder verilator]]
    set rows [dict get $icarus rows]
    set first [lsearch -glob $rows 1*]
    list [expr {[llength $rows] == 2999}] [expr {$first > 0 && $first < 2000}] \
        [expr {[llength [lsort -unique [lrange $rows $first end]]] > 1}] [expr {$rows eq [dict get $verilator rows]}]
} -result {1 1 1 1}

test cosim-simulator-unknown {a logic simulator other than icarus or verilator fails} -body {
    model::build $root [file join $scratch unknown] nokit
} -returnCodes error -match glob -result {*"nokit" is neither icarus nor verilator}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
flush stdout
exit [expr {$failed > 0}]
