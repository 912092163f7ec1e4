package require Tcl 8.6

namespace eval measure {
    namespace export read_wrdata crossings period frequency phase_offset spur_dbc \
        lock_check power average worst
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# input checks

proc measure::fail {caller message} {
    return -code error -errorcode [list MEASURE $caller] "measure::$caller: $message"
}

proc measure::check_number {caller name value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e308}} finite]
            || !$finite} {
        fail $caller "$name is not a finite number: \"$value\""
    }
}

proc measure::check_numbers {caller name values minimum} {
    if {[catch {llength $values} count]} {
        fail $caller "$name is not a list"
    }
    if {$count < $minimum} {
        fail $caller "$name has $count values, at least $minimum needed"
    }
    set index 0
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e308}} finite]
                || !$finite} {
            fail $caller "$name\[$index\] is not a finite number: \"$value\""
        }
        incr index
    }
}

proc measure::check_ascending {caller name values} {
    set previous -Inf
    set index 0
    foreach value $values {
        if {$value < $previous} {
            fail $caller "$name goes backwards at index $index ($value after $previous)"
        }
        set previous $value
        incr index
    }
}

proc measure::check_waveform {caller times values minimum} {
    check_numbers $caller times $times $minimum
    check_numbers $caller values $values $minimum
    if {[llength $times] != [llength $values]} {
        fail $caller "times has [llength $times] values but values has [llength $values]"
    }
    check_ascending $caller times $times
}

proc measure::check_window {caller times t0 t1} {
    check_number $caller t0 $t0
    check_number $caller t1 $t1
    if {$t1 <= $t0} {
        fail $caller "window end $t1 is not after its start $t0"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        fail $caller "window \[$t0, $t1\] is outside the data \[[lindex $times 0], [lindex $times end]\]"
    }
}

# reading ngspice wrdata files

# Reads both layouts of wrdata: pairs "t v1 t v2 ..." (the default) and one
# time column then the values (set wr_singlescale). Names come from the header
# line of set wr_vecnames, or from the names argument when there is none.
proc measure::read_wrdata {path {names {}}} {
    variable number
    if {![file exists $path]} {
        fail read_wrdata "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split $text \n]
    set line_number 0
    set header {}
    set line ""
    foreach line $lines {
        incr line_number
        if {[string trim $line] ne ""} {
            break
        }
    }
    if {[string trim $line] eq ""} {
        fail read_wrdata "$path is empty"
    }
    set first [lindex [regexp -all -inline {\S+} $line] 0]
    if {![regexp "^$number\$" $first]} {
        set header [regexp -all -inline {\S+} $line]
        set data_start $line_number
    } else {
        set data_start [expr {$line_number - 1}]
    }

    # column layout
    if {[llength $header] > 0} {
        if {[lindex $header 0] ne "time"} {
            fail read_wrdata "$path: first column is \"[lindex $header 0]\", not time (only transient data are read)"
        }
        set columns [llength $header]
        set paired [expr {$columns > 2 && $columns % 2 == 0}]
        if {$paired} {
            foreach {scale name} $header {
                if {$scale ne "time"} {
                    set paired 0
                    break
                }
            }
        }
        if {$paired} {
            set header_names {}
            foreach {scale name} $header {
                lappend header_names $name
            }
        } else {
            set header_names [lrange $header 1 end]
        }
        if {[llength $names] == 0} {
            set names $header_names
        } elseif {[llength $names] != [llength $header_names]} {
            fail read_wrdata "$path has [llength $header_names] vectors ($header_names) but [llength $names] names were given"
        }
    } else {
        if {[llength $names] == 0} {
            fail read_wrdata "$path has no header line (set wr_vecnames) and no names were given"
        }
        set probe [regexp -all -inline {\S+} [lindex $lines $data_start]]
        set columns [llength $probe]
        if {$columns == [llength $names] + 1} {
            set paired 0
        } elseif {$columns == 2 * [llength $names]} {
            set paired 1
        } else {
            fail read_wrdata "$path has $columns columns, which fits neither [llength $names] pairs nor one time column and [llength $names] values"
        }
    }
    if {[lsearch -exact $names time] >= 0} {
        fail read_wrdata "$path: a vector may not be named time"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        fail read_wrdata "$path: duplicate vector names ($names)"
    }

    # data lines
    set rows {}
    set row_lines {}
    set line_number $data_start
    foreach line [lrange $lines $data_start end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set numeric [expr {![regexp {[^-+0-9eE.\s]} $line]}]
        if {$numeric} {
            foreach field $line {
                if {![string is double -strict $field]} {
                    set numeric 0
                    break
                }
            }
        }
        if {!$numeric} {
            fail read_wrdata "$path line $line_number is not a row of numbers: \"[string trim $line]\""
        }
        if {[llength $line] != $columns} {
            fail read_wrdata "$path line $line_number has [llength $line] columns, $columns expected"
        }
        lappend rows $line
        lappend row_lines $line_number
    }
    if {[llength $rows] == 0} {
        fail read_wrdata "$path has a header but no data"
    }

    set time [lmap row $rows {lindex $row 0}]
    set previous -Inf
    foreach now $time line_number $row_lines {
        if {$now < $previous} {
            fail read_wrdata "$path line $line_number: time goes backwards ($now after $previous)"
        }
        set previous $now
    }
    set result [dict create time $time]
    set count [llength $names]
    for {set index 0} {$index < $count} {incr index} {
        if {$paired} {
            set scale [expr {2 * $index}]
            foreach row $rows now $time line_number $row_lines {
                if {[lindex $row $scale] != $now} {
                    fail read_wrdata "$path line $line_number: time column of [lindex $names $index] disagrees with the first"
                }
            }
            set column [expr {2 * $index + 1}]
        } else {
            set column [expr {$index + 1}]
        }
        dict set result [lindex $names $index] [lmap row $rows {lindex $row $column}]
    }
    return $result
}

# edges and frequency

proc measure::crossings {times values level direction} {
    check_waveform crossings $times $values 2
    check_number crossings level $level
    if {$direction ni {rise fall}} {
        fail crossings "direction must be rise or fall, not \"$direction\""
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$previous_value < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous_value > $level && $value <= $level}]
        }
        if {$crossed} {
            lappend result [expr {$previous_time + ($level - $previous_value)
                * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

proc measure::period {times values level t0 t1} {
    check_window period $times $t0 $t1
    set edges {}
    foreach edge [crossings $times $values $level rise] {
        if {$edge >= $t0 && $edge <= $t1} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < 2} {
        fail period "[llength $edges] rising crossings of $level in \[$t0, $t1\], at least 2 needed"
    }
    return [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
}

proc measure::frequency {times values level t0 t1} {
    return [expr {1.0 / [period $times $values $level $t0 $t1]}]
}

# phase

# Offsets are edge minus reference edge, so a lagging signal is positive.
# Mode following takes the first edge at or after each reference edge,
# preceding the last edge before it, nearest the closer of the two.
# Reference edges with no such edge on the needed side are left out.
proc measure::phase_offset {reference_edges edges period {mode nearest}} {
    check_numbers phase_offset reference_edges $reference_edges 1
    check_numbers phase_offset edges $edges 1
    check_ascending phase_offset reference_edges $reference_edges
    check_ascending phase_offset edges $edges
    check_number phase_offset period $period
    if {$period <= 0} {
        fail phase_offset "period must be positive, not $period"
    }
    if {$mode ni {nearest following preceding}} {
        fail phase_offset "mode must be nearest, following or preceding, not \"$mode\""
    }
    set used {}
    set offsets {}
    set fractions {}
    set count [llength $edges]
    set next 0
    foreach reference $reference_edges {
        while {$next < $count && [lindex $edges $next] < $reference} {
            incr next
        }
        set after [expr {$next < $count ? [lindex $edges $next] - $reference : ""}]
        set before [expr {$next > 0 ? [lindex $edges [expr {$next - 1}]] - $reference : ""}]
        switch $mode {
            following {set offset $after}
            preceding {set offset $before}
            nearest {
                if {$after eq "" || $before eq ""} {
                    set offset ""
                } elseif {-$before < $after} {
                    set offset $before
                } else {
                    set offset $after
                }
            }
        }
        if {$offset eq ""} {
            continue
        }
        lappend used $reference
        lappend offsets $offset
        lappend fractions [expr {$offset / $period}]
    }
    if {[llength $offsets] == 0} {
        fail phase_offset "no reference edge has a $mode edge of the other signal"
    }
    return [dict create references $used offsets $offsets fractions $fractions]
}

# spurs

# The waveform is resampled uniformly over [t0, t1] and the three tones are
# taken by Goertzel at exact bins. The window must span whole periods of both
# the carrier and the offset (a whole number of reference cycles does), so each
# tone sits on a bin and a rectangular window is exact: it has no leakage there,
# and a taper would only widen the carrier's skirt onto the sidebands.
# Linear interpolation of the simulator's samples sets the floor: about
# -100 dBc for a sine at 50 samples a period, -110 dBc at 125.
proc measure::spur_dbc {times values f_carrier f_offset t0 t1} {
    check_waveform spur_dbc $times $values 2
    check_window spur_dbc $times $t0 $t1
    check_number spur_dbc f_carrier $f_carrier
    check_number spur_dbc f_offset $f_offset
    if {$f_offset <= 0 || $f_carrier <= $f_offset} {
        fail spur_dbc "need 0 < f_offset < f_carrier, got $f_offset and $f_carrier"
    }
    set span [expr {$t1 - $t0}]
    set bins {}
    foreach name {f_carrier f_offset} frequency [list $f_carrier $f_offset] {
        set cycles [expr {$span * $frequency}]
        set whole [expr {round($cycles)}]
        if {$whole < 1 || abs($cycles - $whole) > 1e-3} {
            fail spur_dbc "window of [format %.6g $span] s holds [format %.6f $cycles] periods of $name, not a whole number"
        }
        lappend bins $whole
    }
    lassign $bins carrier_bin offset_bin

    # uniform resampling, at least as dense as the data and 64 points a period
    set inside 0
    foreach time $times {
        if {$time >= $t0 && $time <= $t1} {
            incr inside
        }
    }
    set samples [expr {max($inside, 64 * ($carrier_bin + $offset_bin))}]
    set step [expr {$span / $samples}]
    set uniform {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set sample 0} {$sample < $samples} {incr sample} {
        set time [expr {$t0 + $sample * $step}]
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] <= $time} {
            incr index
        }
        set time_a [lindex $times $index]
        set time_b [lindex $times [expr {$index + 1}]]
        set value_a [lindex $values $index]
        set value_b [lindex $values [expr {$index + 1}]]
        if {$time_b > $time_a} {
            lappend uniform [expr {$value_a + ($value_b - $value_a) * ($time - $time_a) / ($time_b - $time_a)}]
        } else {
            lappend uniform $value_b
        }
    }

    set levels {}
    foreach bin [list [expr {$carrier_bin - $offset_bin}] $carrier_bin [expr {$carrier_bin + $offset_bin}]] {
        lappend levels [goertzel $uniform $bin]
    }
    lassign $levels lower carrier upper
    if {$carrier <= 0} {
        fail spur_dbc "no carrier at $f_carrier Hz"
    }
    set lower_dbc [expr {20 * log10(max($lower, 1e-300) / $carrier)}]
    set upper_dbc [expr {20 * log10(max($upper, 1e-300) / $carrier)}]
    return [dict create spur_dbc [expr {max($lower_dbc, $upper_dbc)}] \
        lower_dbc $lower_dbc upper_dbc $upper_dbc \
        carrier_amplitude [expr {2.0 * $carrier / $samples}]]
}

proc measure::goertzel {samples bin} {
    set omega [expr {2 * acos(-1) * $bin / [llength $samples]}]
    set coefficient [expr {2 * cos($omega)}]
    set state_1 0.0
    set state_2 0.0
    foreach sample $samples {
        set state [expr {$sample + $coefficient * $state_1 - $state_2}]
        set state_2 $state_1
        set state_1 $state
    }
    set real [expr {$state_1 - $state_2 * cos($omega)}]
    set imaginary [expr {$state_2 * sin($omega)}]
    return [expr {hypot($real, $imaginary)}]
}

# lock

# Phases are taken modulo the wrap period (the ring period, or the reference
# period for divided edges) around their circular mean, so a lock point near
# half a period does not read as a jump. A reference edge whose nearest ring
# edge is more than half a wrap period and the tolerance away (a stopped ring,
# or a gap between edges too long for any phase to be in tolerance) is bad.
proc measure::lock_check {reference_edges edges start n args} {
    set options [dict create -phase_tolerance 0.05 -frequency_tolerance_pct 0.2 -divided 0]
    if {[llength $args] % 2} {
        fail lock_check "options must come in pairs: $args"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            fail lock_check "unknown option $option (known: [dict keys $options])"
        }
        check_number lock_check $option $value
        dict set options $option $value
    }
    set phase_tolerance [dict get $options -phase_tolerance]
    set frequency_tolerance [dict get $options -frequency_tolerance_pct]
    set divided [dict get $options -divided]
    check_numbers lock_check reference_edges $reference_edges 2
    check_numbers lock_check edges $edges 2
    check_ascending lock_check reference_edges $reference_edges
    check_ascending lock_check edges $edges
    check_number lock_check start $start
    if {![string is integer -strict $n] || $n < 1} {
        fail lock_check "n must be a positive integer, not \"$n\""
    }

    set references {}
    foreach reference $reference_edges {
        if {$reference >= $start} {
            lappend references $reference
        }
    }
    if {[llength $references] < 2} {
        fail lock_check "[llength $references] reference edges after $start, at least 2 needed"
    }
    set first [lindex $references 0]
    set last [lindex $references end]
    set f_reference [expr {([llength $references] - 1) / ($last - $first)}]
    set ring_period [expr {1.0 / ($n * $f_reference)}]
    set wrap [expr {$divided ? $n * $ring_period : $ring_period}]

    # mean ring frequency over the span
    set span_edges {}
    foreach edge $edges {
        if {$edge >= $first && $edge <= $last} {
            lappend span_edges $edge
        }
    }
    if {[llength $span_edges] >= 2} {
        set f_ring [expr {([llength $span_edges] - 1)
            / ([lindex $span_edges end] - [lindex $span_edges 0]) * ($divided ? $n : 1)}]
        set frequency_error [expr {100.0 * ($f_ring * $ring_period - 1)}]
    } else {
        set frequency_error -100.0
    }

    # nearest ring edge to each reference edge
    set offsets {}
    set count [llength $edges]
    set next 0
    foreach reference $references {
        while {$next < $count && [lindex $edges $next] < $reference} {
            incr next
        }
        if {$next == $count} {
            set nearest [expr {[lindex $edges end] - $reference}]
        } elseif {$next == 0} {
            set nearest [expr {[lindex $edges 0] - $reference}]
        } else {
            set after [expr {[lindex $edges $next] - $reference}]
            set before [expr {[lindex $edges [expr {$next - 1}]] - $reference}]
            set nearest [expr {-$before < $after ? $before : $after}]
        }
        lappend offsets $nearest
    }

    set pi [expr {acos(-1)}]
    set sum_sin 0.0
    set sum_cos 0.0
    foreach offset $offsets {
        set sum_sin [expr {$sum_sin + sin(2 * $pi * $offset / $wrap)}]
        set sum_cos [expr {$sum_cos + cos(2 * $pi * $offset / $wrap)}]
    }
    set mean [expr {atan2($sum_sin, $sum_cos) * $wrap / (2 * $pi)}]

    set first_bad ""
    set worst_deviation 0.0
    foreach reference $references offset $offsets {
        if {abs($offset) > $wrap / 2 + $phase_tolerance * $ring_period} {
            set deviation $offset
        } else {
            set deviation [expr {$offset - $mean}]
            set deviation [expr {$deviation - $wrap * round($deviation / $wrap)}]
        }
        if {abs($deviation) > $worst_deviation} {
            set worst_deviation [expr {abs($deviation)}]
        }
        if {$first_bad eq "" && abs($deviation) > $phase_tolerance * $ring_period} {
            set first_bad $reference
        }
    }
    set locked [expr {$first_bad eq "" && abs($frequency_error) <= $frequency_tolerance}]
    return [dict create locked $locked first_bad_time $first_bad \
        max_phase_dev_ps [expr {$worst_deviation * 1e12}] \
        freq_error_pct $frequency_error \
        mean_phase_ps [expr {$mean * 1e12}] cycles [llength $references]]
}

# supply power and averages

proc measure::value_at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set time_a [lindex $times $low]
    set time_b [lindex $times $high]
    set value_a [lindex $values $low]
    set value_b [lindex $values $high]
    if {$time_b <= $time_a} {
        return $value_b
    }
    return [expr {$value_a + ($value_b - $value_a) * ($time - $time_a) / ($time_b - $time_a)}]
}

proc measure::average {times values t0 t1} {
    check_waveform average $times $values 2
    check_window average $times $t0 $t1
    set previous_time $t0
    set previous_value [value_at $times $values $t0]
    set area 0.0
    foreach time $times value $values {
        if {$time <= $t0} {
            continue
        }
        if {$time >= $t1} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set end_value [value_at $times $values $t1]
    set area [expr {$area + 0.5 * ($end_value + $previous_value) * ($t1 - $previous_time)}]
    return [expr {$area / ($t1 - $t0)}]
}

# The current is ngspice's branch current of the supply source, which flows
# into its positive node, so a source delivering power reads negative.
proc measure::power {times voltages currents t0 t1} {
    check_waveform power $times $voltages 2
    check_waveform power $times $currents 2
    set delivered {}
    foreach voltage $voltages current $currents {
        lappend delivered [expr {-$voltage * $current}]
    }
    return [average $times $delivered $t0 $t1]
}

proc measure::worst {values} {
    check_numbers worst values $values 1
    set worst_index 0
    set worst_value [lindex $values 0]
    set index 0
    foreach value $values {
        if {abs($value) > abs($worst_value)} {
            set worst_value $value
            set worst_index $index
        }
        incr index
    }
    return [list $worst_value $worst_index]
}

# reference phase step

# Output delay after a reference phase step, sampled a lead before each firing edge: the last rising crossing
# of the output before the sample, against the unshifted reference grid, wrapped to within half an output
# period of its place before the step (the mean of the last samples_before edges ahead of step_time).
# Returns count delays, positive when the output is later.
proc measure::step_delays {times values level edges step_time ref_period ring_period lead {count 20} {samples_before 4}} {
    check_waveform step_delays $times $values 2
    check_number step_delays level $level
    check_numbers step_delays edges $edges 1
    check_ascending step_delays edges $edges
    foreach name {step_time ref_period ring_period lead} {
        check_number step_delays $name [set $name]
    }
    if {$ref_period <= 0 || $ring_period <= 0 || $lead < 0} {
        fail step_delays "periods must be positive and the lead not negative"
    }
    set before [lmap edge $edges {expr {$edge < $step_time ? $edge : [continue]}}]
    set after [lmap edge $edges {expr {$edge > $step_time ? $edge : [continue]}}]
    if {[llength $before] < $samples_before} {
        fail step_delays "[llength $before] edges before the step, $samples_before needed"
    }
    if {[llength $after] < $count} {
        fail step_delays "[llength $after] edges after the step, $count needed"
    }
    set output [crossings $times $values $level rise]
    set origin [lindex $before end]
    set phases {}
    foreach edge [concat [lrange $before end-[expr {$samples_before - 1}] end] [lrange $after 0 [expr {$count - 1}]]] {
        set sample [expr {$edge - $lead}]
        set crossing ""
        foreach candidate $output {
            if {$candidate >= $sample} {
                break
            }
            set crossing $candidate
        }
        if {$crossing eq "" || $sample - $crossing > 1.5 * $ring_period} {
            fail step_delays "no output crossing within 1.5 periods before [format %.3f [expr {$sample * 1e9}]] ns"
        }
        set grid [expr {$origin + round(($edge - $origin) / $ref_period) * $ref_period}]
        lappend phases [expr {$crossing - $grid}]
    }
    set first [lindex $phases 0]
    set unwrapped [lmap phase $phases {expr {$phase - $ring_period * round(($phase - $first) / $ring_period)}}]
    set base [expr {[tcl::mathop::+ {*}[lrange $unwrapped 0 [expr {$samples_before - 1}]]] / double($samples_before)}]
    return [lmap phase [lrange $unwrapped $samples_before end] {
        set delay [expr {$phase - $base}]
        expr {$delay - $ring_period * round($delay / $ring_period)}
    }]
}

# largest difference of two step responses, in % of the step
proc measure::step_error_pct {model transistor step} {
    check_numbers step_error_pct model $model 1
    check_numbers step_error_pct transistor $transistor 1
    check_number step_error_pct step $step
    if {[llength $model] != [llength $transistor]} {
        fail step_error_pct "[llength $model] model samples against [llength $transistor] transistor samples"
    }
    if {$step == 0} {
        fail step_error_pct "the step is zero"
    }
    set largest 0.0
    foreach a $model b $transistor {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return [expr {100.0 * $largest / abs($step)}]
}

package provide measure 1.0
