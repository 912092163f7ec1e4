package require Tcl 8.6

namespace eval wake {
    namespace export cycles settled wake_time detuning level_settle supply_current rail_state unclamped
}

proc wake::fail {caller message} {
    return -code error -errorcode [list WAKE $caller] "wake::$caller: $message"
}

proc wake::check_positive {caller name value} {
    measure::check_number $caller $name $value
    if {$value <= 0} {
        fail $caller "$name must be positive, not $value"
    }
}

proc wake::check_cycles {caller cycles} {
    foreach key {starts ends frequencies} {
        if {[catch {dict exists $cycles $key} present] || !$present} {
            fail $caller "cycles has no $key"
        }
    }
    set starts [dict get $cycles starts]
    measure::check_numbers $caller starts $starts 1
    measure::check_numbers $caller ends [dict get $cycles ends] [llength $starts]
    measure::check_numbers $caller frequencies [dict get $cycles frequencies] [llength $starts]
    if {[llength [dict get $cycles ends]] != [llength $starts]
            || [llength [dict get $cycles frequencies]] != [llength $starts]} {
        fail $caller "cycles has unequal lists"
    }
}

# cycle by cycle frequency

# A cycle runs from one rising crossing of the level to the next, so a ring
# node taken against its complement gives one cycle a ring period. With a
# hysteresis, a crossing counts only where the signal came from below level
# less the hysteresis and goes on to level plus the hysteresis, so a parked
# ring's small differences around the level make no cycle.
proc wake::cycles {times values {level 0} {hysteresis 0}} {
    measure::check_waveform cycles $times $values 2
    measure::check_number cycles level $level
    measure::check_number cycles hysteresis $hysteresis
    if {$hysteresis < 0} {
        fail cycles "hysteresis must not be negative, not $hysteresis"
    }
    set low [expr {$level - $hysteresis}]
    set high [expr {$level + $hysteresis}]
    set edges {}
    set armed 0
    set candidate ""
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    if {$previous_value < $level && $previous_value <= $low} {
        set armed 1
    }
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$value < $level && $value <= $low} {
            set armed 1
            set candidate ""
        }
        if {$armed && $previous_value < $level && $value >= $level} {
            set candidate [expr {$previous_time + double($level - $previous_value)
                * ($time - $previous_time) / ($value - $previous_value)}]
        }
        if {$candidate ne "" && $value >= $high} {
            lappend edges $candidate
            set candidate ""
            set armed 0
        }
        set previous_time $time
        set previous_value $value
    }
    if {[llength $edges] < 2} {
        fail cycles "[llength $edges] rising crossings of $level, at least 2 needed"
    }
    set starts [lrange $edges 0 end-1]
    set ends [lrange $edges 1 end]
    set frequencies [lmap start $starts end $ends {expr {1.0 / ($end - $start)}}]
    return [dict create starts $starts ends $ends frequencies $frequencies]
}

# settled frequency

# The mean frequency of the cycles that lie wholly in the last window before
# t_end, which must agree within tolerance_pct with the window before it;
# otherwise the ring is still moving and no settled frequency exists.
proc wake::settled {cycles t_end window tolerance_pct} {
    check_cycles settled $cycles
    measure::check_number settled t_end $t_end
    check_positive settled window $window
    check_positive settled tolerance_pct $tolerance_pct
    set means {}
    foreach first [list [expr {$t_end - 2 * $window}] [expr {$t_end - $window}]] {
        set last [expr {$first + $window}]
        set count 0
        set span 0.0
        foreach start [dict get $cycles starts] end [dict get $cycles ends] {
            if {$start >= $first && $end <= $last} {
                incr count
                set span [expr {$span + $end - $start}]
            }
        }
        if {$count < 2} {
            fail settled "$count whole cycles in \[$first, $last\], at least 2 needed"
        }
        lappend means [expr {$count / $span}]
    }
    lassign $means before frequency
    set drift [expr {100.0 * ($frequency / $before - 1)}]
    if {abs($drift) > $tolerance_pct} {
        fail settled "not settled: the last two windows differ by [format %.3f $drift]%"
    }
    return [dict create frequency $frequency drift_pct $drift]
}

# wake time

# Time from the wake to the start of the first cycle from which every cycle
# stays within tolerance_pct of the settled frequency. Cycles that start
# before the wake are not counted.
proc wake::wake_time {cycles t_wake f_settled tolerance_pct} {
    check_cycles wake_time $cycles
    measure::check_number wake_time t_wake $t_wake
    check_positive wake_time f_settled $f_settled
    check_positive wake_time tolerance_pct $tolerance_pct
    set first ""
    set count 0
    foreach start [dict get $cycles starts] frequency [dict get $cycles frequencies] {
        if {$start < $t_wake} {
            continue
        }
        incr count
        if {abs(100.0 * ($frequency / $f_settled - 1)) > $tolerance_pct} {
            set first ""
        } elseif {$first eq ""} {
            set first $start
        }
    }
    if {$count == 0} {
        fail wake_time "no whole cycle after the wake at $t_wake"
    }
    if {$first eq ""} {
        fail wake_time "the last cycle is still outside $tolerance_pct% of $f_settled Hz"
    }
    return [expr {$first - $t_wake}]
}

# Detuning in % from the settled frequency at each delay after the wake, from
# the cycle that holds that instant. Before the first rising crossing after
# the wake the ring has not started and reads -100.
proc wake::detuning {cycles t_wake f_settled delays} {
    check_cycles detuning $cycles
    measure::check_number detuning t_wake $t_wake
    check_positive detuning f_settled $f_settled
    measure::check_numbers detuning delays $delays 1
    set starts [dict get $cycles starts]
    set ends [dict get $cycles ends]
    set frequencies [dict get $cycles frequencies]
    set begin ""
    foreach start $starts {
        if {$start >= $t_wake} {
            set begin $start
            break
        }
    }
    if {$begin eq ""} {
        fail detuning "no whole cycle after the wake at $t_wake"
    }
    set result {}
    foreach delay $delays {
        set time [expr {$t_wake + $delay}]
        if {$delay < 0} {
            fail detuning "delay $delay is before the wake"
        }
        if {$time > [lindex $ends end]} {
            fail detuning "delay $delay is past the last cycle"
        }
        if {$time < $begin} {
            lappend result -100.0
            continue
        }
        set found ""
        foreach start $starts end $ends frequency $frequencies {
            if {$start <= $time && $time <= $end} {
                set found $frequency
                break
            }
        }
        lappend result [expr {100.0 * ($found / $f_settled - 1)}]
    }
    return $result
}

# settling of a level

# The final level is the mean over the last window, whose every sample must
# lie within tolerance of it. The settling time runs from the wake to the
# first sample after the last one outside that tolerance.
proc wake::level_settle {times values t_wake window tolerance} {
    measure::check_waveform level_settle $times $values 2
    measure::check_number level_settle t_wake $t_wake
    check_positive level_settle window $window
    check_positive level_settle tolerance $tolerance
    set t_end [lindex $times end]
    set final [measure::average $times $values [expr {$t_end - $window}] $t_end]
    foreach time $times value $values {
        if {$time >= $t_end - $window && abs($value - $final) > $tolerance} {
            fail level_settle "not settled: [format %.4g $value] at $time is outside $tolerance of the last window's [format %.4g $final]"
        }
    }
    set settled ""
    set outside 0
    foreach time $times value $values {
        if {$time < $t_wake} {
            continue
        }
        if {abs($value - $final) > $tolerance} {
            set outside 1
        } elseif {$outside || $settled eq ""} {
            set settled $time
            set outside 0
        }
    }
    if {$settled eq ""} {
        fail level_settle "no sample after the wake at $t_wake"
    }
    return [dict create final $final time [expr {$settled - $t_wake}]]
}

# supply current and parking

# ngspice's branch current of a supply flows into its positive node, so the
# current the supply delivers is its negative.
proc wake::supply_current {times currents t0 t1} {
    return [expr {-[measure::average $times $currents $t0 $t1]}]
}

# low or high when the node stays within margin of that rail over the window,
# otherwise free
proc wake::rail_state {times values vdd t0 t1 {margin 0.1}} {
    measure::check_waveform rail_state $times $values 2
    measure::check_window rail_state $times $t0 $t1
    check_positive rail_state vdd $vdd
    set inside {}
    foreach time $times value $values {
        if {$time >= $t0 && $time <= $t1} {
            lappend inside $value
        }
    }
    lappend inside [measure::value_at $times $values $t0] [measure::value_at $times $values $t1]
    set low [tcl::mathfunc::min {*}$inside]
    set high [tcl::mathfunc::max {*}$inside]
    if {$high <= $margin * $vdd} {
        return low
    }
    if {$low >= (1 - $margin) * $vdd} {
        return high
    }
    return free
}

# Names whose node is not parked low (parked) or not held at either rail
# (clamped) over the window; data is a wrdata dict.
proc wake::unclamped {data parked clamped vdd t0 t1} {
    if {[llength $parked] + [llength $clamped] == 0} {
        fail unclamped "no node to check"
    }
    set times [dict get $data time]
    set result {}
    foreach name [concat $parked $clamped] {
        if {![dict exists $data $name]} {
            fail unclamped "no waveform of $name"
        }
        set state [rail_state $times [dict get $data $name] $vdd $t0 $t1]
        if {$name in $parked ? $state ne "low" : $state eq "free"} {
            lappend result $name
        }
    }
    return $result
}

package provide wake 1.0
