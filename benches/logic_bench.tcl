#!/usr/bin/env tclsh
# usage: tclsh benches/logic_bench.tcl FOLDER [CASE ...]

package require Tcl 8.6

namespace eval logicbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vdd 1.8
    variable fref 100e6
    variable cycle 10e-9

    # A fixed ring law, and a pull of 0.12 ring cycles a reference edge, which holds 1.5% of detuning at
    # N = 8, the specification's lock range. Every case states what it changes.
    variable ring {f_band0 1.504e9 band_slope 0.06 fine_span 0.27 frequency_scale 1 temp_linear 0 temp_fit 27
        pull_sin1 0.12}
}

proc logicbench::fail {message} {
    return -code error -errorcode LOGICBENCH "logic_bench: $message"
}

# trace queries, the value at t being that of the last point at or before t

proc logicbench::check_trace {times values} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        fail "a trace needs equal numbers of times and values, at least two ([llength $times] and [llength $values])"
    }
}

proc logicbench::index_at {times time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        fail "time $time is outside the trace \[[lindex $times 0], [lindex $times end]\]"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high > $low} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

proc logicbench::sample {times values time} {
    check_trace $times $values
    return [lindex $values [index_at $times $time]]
}

# first time from which the value compares with level, or -1
proc logicbench::first {times values relation level from} {
    check_trace $times $values
    if {$relation ni {== != >= <=}} {
        fail "unknown relation \"$relation\""
    }
    for {set index [index_at $times $from]} {$index < [llength $times]} {incr index} {
        if {[expr "\[lindex \$values \$index\] $relation \$level"]} {
            return [expr {max([lindex $times $index], $from)}]
        }
    }
    return -1
}

# whether every value from t0 to t1 compares with level
proc logicbench::holds {times values relation level t0 t1} {
    check_trace $times $values
    if {$t1 < $t0} {
        fail "window end $t1 before its start $t0"
    }
    set opposite [dict get {== != != == >= < <= >} $relation]
    set index [index_at $times $t0]
    set last [index_at $times $t1]
    for {} {$index <= $last} {incr index} {
        if {[expr "\[lindex \$values \$index\] $opposite \$level"]} {
            return 0
        }
    }
    return 1
}

# flag bits, div_sel in bits 4 and 5
proc logicbench::flag {values name} {
    set bit [dict get {inj_en 0 lock 1 cal_fail 2 sleep 3 div_invert 6 div_align 7 pol 8} $name]
    return [lmap value $values {expr {(int($value) >> $bit) & 1}}]
}

# codes expected from the ring law
proc logicbench::free_hz {parameters band fine} {
    dict with parameters {
        return [expr {$frequency_scale * $f_band0 * (1 + $fine_span * $fine / 1023.0) / (1 + $band_slope * $band)
                      * (1 + $temp_linear * ($temperature - $temp_fit))}]
    }
}

proc logicbench::expected_codes {parameters ratio} {
    variable fref
    set target [expr {$ratio * $fref}]
    set band 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        if {[free_hz $parameters [expr {$band | (1 << $bit)}] 512] >= $target} {
            set band [expr {$band | (1 << $bit)}]
        }
    }
    set fine [expr {1023.0 * ($target / [free_hz $parameters $band 0] - 1) / [dict get $parameters fine_span]}]
    return [list $band $fine]
}

# band and fine code at N = 8 as written to the override registers
proc logicbench::override_codes {parameters} {
    lassign [expected_codes $parameters 8] band fine
    return [list $band [expr {round($fine)}]]
}

# The band windows resolve 0.8% (two edges in 256), so a band whose mid-scale frequency lies that
# close to the target may go either way. The fine code is then judged in the band chosen.
proc logicbench::band_acceptable {parameters band ratio} {
    variable fref
    set target [expr {$ratio * $fref}]
    if {$band < 0 || $band > 31} {
        return 0
    }
    return [expr {[free_hz $parameters $band 512] >= 0.992 * $target
                  && ($band == 31 || [free_hz $parameters [expr {$band + 1}] 512] < 1.008 * $target)}]
}

proc logicbench::fine_for {parameters band ratio {percent 0}} {
    variable fref
    return [expr {1023.0 * ((1 + $percent / 100.0) * $ratio * $fref / [free_hz $parameters $band 0] - 1)
                  / [dict get $parameters fine_span]}]
}

# frequency error of a code against the target, and half an LSB at that code, both in percent
proc logicbench::count_error {parameters band fine ratio} {
    variable fref
    return [expr {100 * ([free_hz $parameters $band $fine] / ($ratio * $fref) - 1)}]
}

proc logicbench::half_lsb {parameters fine} {
    set span [dict get $parameters fine_span]
    return [expr {50 * $span / 1023.0 / (1 + $span * $fine / 1023.0)}]
}

# one bit of a bus from events {time value ...}
proc logicbench::bus_bit {events bit} {
    variable vdd
    set level [expr {(([lindex $events 1] >> $bit) & 1) * $vdd}]
    set points [list 0 $level]
    foreach {time value} [lrange $events 2 end] {
        set next [expr {(($value >> $bit) & 1) * $vdd}]
        if {$next != $level} {
            lappend points [format %.6g $time] $level [format %.6g [expr {$time + 100e-12}]] $next
            set level $next
        }
    }
    if {[llength $points] == 2} {
        return $level
    }
    return "pwl($points)"
}

# Each write {cycle addr data} is set up half a cycle ahead of the reference edge of its cycle
# (2.5 ns + cycle x 10 ns) and held one cycle, and addr then returns to read_addr. Reset is released
# at 20 ns, so cycle 3 is the first to write, and cycles 3 to 10 land before the calibration starts.
proc logicbench::register_inputs {writes read_addr} {
    variable cycle
    set wr {0 0}
    set addr [list 0 $read_addr]
    set wdata {0 0}
    foreach write $writes {
        lassign $write index where value
        set begin [expr {(2.5e-9 + ($index - 0.5) * $cycle)}]
        set end [expr {$begin + $cycle}]
        lappend wr $begin 1 $end 0
        lappend addr $begin $where $end $read_addr
        lappend wdata $begin $value $end 0
    }
    set inputs {}
    dict set inputs wr [bus_bit $wr 0]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set inputs addr$bit [bus_bit $addr $bit]
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        dict set inputs wdata$bit [bus_bit $wdata $bit]
    }
    return $inputs
}

# band and fine into the override registers, a byte a cycle from cycle first
proc logicbench::code_writes {first band fine} {
    return [list [list $first 2 $band] [list [expr {$first + 1}] 3 [expr {$fine & 255}]] \
                [list [expr {$first + 2}] 4 [expr {$fine >> 8}]]]
}

# codes and flags into the trace file
proc logicbench::trace_lines {file} {
    variable vdd
    set half [expr {$vdd / 2}]
    set lines {}
    foreach {name prefix width} {band band 5 fine fine 10 trim det_trim 5 rdata rdata 8} {
        set terms {}
        for {set bit 0} {$bit < $width} {incr bit} {
            lappend terms "[expr {1 << $bit}]*(v($prefix$bit) gt $half)"
        }
        lappend lines "let $name = [join $terms { + }]"
    }
    lappend lines "let flags = (v(inj_en) gt $half) + 2*(v(lock) gt $half) + 4*(v(cal_fail) gt $half)\
        + 8*(v(sleep) gt $half) + 16*(v(div_sel0) gt $half) + 32*(v(div_sel1) gt $half)\
        + 64*(v(div_invert) gt $half) + 128*(v(div_align) gt $half) + 256*(v(pol) gt $half)" \
        "let detuning = v(detuning)" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "wrdata $file band fine trim rdata flags detuning"
    return $lines
}

proc logicbench::saved {} {
    set names {v(inj_en) v(lock) v(cal_fail) v(sleep) v(div_sel0) v(div_sel1) v(div_invert) v(div_align) v(pol) v(detuning)}
    foreach {prefix width} {band 5 fine 10 det_trim 5 rdata 8} {
        for {set bit 0} {$bit < $width} {incr bit} {
            lappend names v($prefix$bit)
        }
    }
    return $names
}

# one case in its own ngspice process
proc logicbench::simulate {folder built name parameters inputs stop {temperature 27} {ref_delay 0}} {
    variable root
    set model_parameters [dict remove $parameters temperature]
    # div_out must be resolved for the count: at least four points a period up to 250 MHz
    set settings [dict create osdi [dict get $built osdi] vvp [dict get $built vvp] parameters $model_parameters \
                      inputs $inputs stop $stop step 1n saved [saved] temperature $temperature ref_delay $ref_delay \
                      control [trace_lines $name.txt] rdata 1 count 1]
    set run [model::ngspice $folder $name [model::deck "logic bench $name" $settings]]
    set data [measure::read_wrdata [file join $folder $name.txt]]
    foreach trace {band fine trim rdata flags detuning} {
        if {![dict exists $data $trace]} {
            fail "$name: the trace file has no $trace"
        }
    }
    foreach trace {band fine trim rdata flags} {
        dict set data $trace [lmap value [dict get $data $trace] {expr {int(round($value))}}]
    }
    dict set data cpu [dict get $run cpu]
    dict set data points [dict get $run points]
    return $data
}

# a run's times, flags, inj_en and lock, and its end
proc logicbench::traces {data} {
    set times [dict get $data time]
    set flags [dict get $data flags]
    return [list $times $flags [flag $flags inj_en] [flag $flags lock] [lindex $times end]]
}

# An equals sign in a check's name would read as a figure, so it is replaced.
proc logicbench::check {name ok} {
    upvar 1 results results
    lappend results [string map {= :} $name] [expr {$ok ? 1 : 0}]
}

proc logicbench::time_text {time} {
    if {$time < 0} {
        return never
    }
    return [format "%.2f us" [expr {$time * 1e6}]]
}

# Lock lost within 130 cycles of a frequency step of percent, injection off for the recalibration, and lock
# again to the end. Returns the time of the relock.
proc logicbench::step_checks {times injected locked step_at end percent} {
    variable cycle
    upvar 1 results results
    set lost [first $times $locked == 0 $step_at]
    check "lock lost [expr {$lost < 0 ? "never" : "[expr {round(($lost - $step_at) / $cycle)}] cycles"}] after a $percent% step" \
        [expr {$lost > 0 && $lost - $step_at <= 130 * $cycle}]
    set off [first $times $injected == 0 $step_at]
    check "injection off for the recalibration at [time_text $off]" [expr {$off > 0}]
    set back [first $times $locked == 1 [expr {max($lost, $step_at)}]]
    check "lock again [expr {$back < 0 ? "never" : "[expr {round(($back - $step_at) / $cycle)}] cycles after the step"}], held to the end" \
        [expr {$lost > 0 && $back > $lost && [holds $times $locked == 1 $back $end]}]
    return $back
}

# cold start by counting, the ratio written through the register port. With reset_at, reset is
# asserted again for 30 ns at that time, in the middle of the band search.
proc logicbench::cold_start {folder built name ratio stop {reset_at 0}} {
    variable ring
    variable cycle
    set code [dict get {6 0 7 1 8 2} $ratio]
    set control [expr {0x04 | $code}]
    set parameters [dict merge $ring {temperature 27}]
    lassign [expected_codes $parameters $ratio] band_expected fine_expected
    set writes [list [list 3 0 $control]]
    if {$reset_at > 0} {
        lappend writes [list [expr {int($reset_at / $cycle) + 5}] 0 $control]
    }
    set inputs [dict merge [dict create use_presets 0] [register_inputs $writes 0]]
    if {$reset_at > 0} {
        dict set inputs rst_n "pwl(0 0 20n 0 20.1n 1.8 $reset_at 1.8 [expr {$reset_at + 100e-12}] 0\
            [expr {$reset_at + 30e-9}] 0 [expr {$reset_at + 30.1e-9}] 1.8)"
    }
    set data [simulate $folder $built $name $parameters $inputs $stop]
    lassign [traces $data] times flags injected locked end
    set begin [expr {max([lindex $times 0], $reset_at)}]
    set failed [flag $flags cal_fail]
    set results {}

    if {$reset_at > 0} {
        check "searching before the reset, injection off" [holds $times $injected == 0 [lindex $times 0] $reset_at]
        set values [lmap trace {band fine trim} {sample $times [dict get $data $trace] [expr {$reset_at + 20e-9}]}]
        check "reset values in reset: band, fine, trim $values" [expr {$values eq {0 512 0}}]
    }
    set on [first $times $injected == 1 $begin]
    set band [expr {$on < 0 ? -1 : [sample $times [dict get $data band] [expr {$on + 2 * $cycle}]]}]
    set fine [expr {$on < 0 ? -1 : [sample $times [dict get $data fine] [expr {$on + 2 * $cycle}]]}]
    check "injection on after the count, at [time_text $on]" [expr {$on > $begin + 50e-6}]
    check "no cal_fail" [holds $times $failed == 0 [lindex $times 0] $end]
    check [format "band %d, %d by exact count" $band $band_expected] [band_acceptable $parameters $band $ratio]
    set fine_expected [fine_for $parameters [expr {max($band, 0)}] $ratio]
    check [format "fine %d, %.1f expected in that band" $fine $fine_expected] [expr {abs($fine - $fine_expected) <= 4}]

    # the last count resolves 0.012%, and the code is the middle of the pair it leaves
    set error [count_error $parameters [expr {max($band, 0)}] $fine $ratio]
    set limit [expr {0.0122 + [half_lsb $parameters $fine]}]
    check [format "final count error %.4f%%, limit %.4f%%" $error $limit] [expr {abs($error) <= $limit}]
    set lock_at [expr {$on < 0 ? -1 : [first $times $locked == 1 $on]}]
    check [format "lock %s after injection on" [expr {$lock_at < 0 ? "never" : "[expr {round(($lock_at - $on) / $cycle)}] cycles"}]] \
        [expr {$lock_at > 0 && $lock_at - $on <= 150 * $cycle}]
    check "lock held to the end" [expr {$lock_at > 0 && [holds $times $locked == 1 $lock_at $end]}]
    set divider [expr {([sample $times $flags $end] >> 4) & 3}]
    check "div_sel $divider for a ratio of $ratio" [expr {$divider == $code}]
    set detuning [sample $times [dict get $data detuning] $end]
    check [format "settled detuning %.3f%%" $detuning] [expr {abs($detuning) <= 0.13}]
    set control_read [sample $times [dict get $data rdata] $end]
    check [format "control register reads 0x%02x, 0x%02x written" $control_read $control] \
        [expr {$control_read == $control}]
    return [list $results $data]
}

# a target that no band reaches, and one that the fine search reaches only inside the guard
proc logicbench::no_band {folder built name scale fine_low fine_high stop} {
    variable ring
    set parameters [dict merge $ring [dict create frequency_scale $scale temperature 27]]
    set data [simulate $folder $built $name $parameters [dict create use_presets 0] $stop]
    lassign [traces $data] times flags injected locked end
    set results {}
    set failed_at [first $times [flag $flags cal_fail] == 1 [lindex $times 0]]
    check "cal_fail at [time_text $failed_at]" [expr {$failed_at > 0}]
    check "cal_fail held to the end" [expr {$failed_at > 0 && [holds $times [flag $flags cal_fail] == 1 $failed_at $end]}]
    check "injection never on" [holds $times $injected == 0 [lindex $times 0] $end]
    check "no lock" [holds $times $locked == 0 [lindex $times 0] $end]
    set band [sample $times [dict get $data band] $end]
    set fine [sample $times [dict get $data fine] $end]
    check "band $band, fine $fine, within $fine_low to $fine_high of band 0" \
        [expr {$band == 0 && $fine >= $fine_low && $fine <= $fine_high}]
    return [list $results $data]
}

# A start from the override registers, then two sleeps in which the die warms by 5 C and cools back
# (0.5% of the ring frequency each, the architecture's 0.05% a degree over 10 C), each wake relocking
# within 50 cycles and holding 1000, then a 3% frequency step that loses lock and a recalibration.
proc logicbench::standby_step {folder built} {
    variable ring
    variable cycle
    set parameters [dict merge $ring {temp_linear 1e-3 temperature 27}]
    set stepped [dict replace $parameters temperature 57]
    lassign [override_codes $parameters] band fine
    lassign [override_codes $stepped] band_after

    set sleeps {3e-6 4e-6 32 15e-6 16e-6 27}
    set release_at 26e-6
    set step_at 27e-6
    set writes [list {*}[code_writes 3 $band $fine] [list 6 1 3] [list 7 6 10] \
                    [list [expr {int($release_at / $cycle)}] 1 0]]
    set request {0 0}
    set temperature {0 27}
    foreach {sleep_at wake_at celsius} $sleeps {
        set middle [expr {($sleep_at + $wake_at) / 2}]
        lappend request $sleep_at 0 [expr {$sleep_at + 100e-12}] 1.8 $wake_at 1.8 [expr {$wake_at + 100e-12}] 0
        lappend temperature $middle [lindex $temperature end] [expr {$middle + 1e-9}] $celsius
    }
    lappend temperature $step_at 27 [expr {$step_at + 1e-9}] 57
    set inputs [dict merge [dict create use_presets 0] [register_inputs $writes 8] \
                    [dict create sleep_req "pwl($request)"]]
    set data [simulate $folder $built standby $parameters $inputs 245u "pwl($temperature)"]
    lassign [traces $data] times flags injected locked end
    set asleep [flag $flags sleep]
    set results {}

    set on [first $times $injected == 1 [lindex $times 0]]
    check "override start: injection on at [time_text $on], within 20 cycles" [expr {$on > 0 && $on < 20 * $cycle + 30e-9}]
    set band_read [sample $times [dict get $data band] [expr {max($on, 0) + 2 * $cycle}]]
    set fine_read [sample $times [dict get $data fine] [expr {max($on, 0) + 2 * $cycle}]]
    check "override codes band $band_read, fine $fine_read ($band, $fine written)" \
        [expr {$band_read == $band && $fine_read == $fine}]
    set lock_at [first $times $locked == 1 [expr {max($on, 0)}]]
    check "lock at [time_text $lock_at]" [expr {$lock_at > 0 && $lock_at < [lindex $sleeps 0]}]

    set next_events [list [lindex $sleeps 3] $step_at]
    foreach {sleep_at wake_at celsius} $sleeps next $next_events {
        set label "sleep at [time_text $sleep_at], $celsius C on wake"

        # sleep
        set off [first $times $injected == 0 $sleep_at]
        set held [lmap trace {band fine trim} {sample $times [dict get $data $trace] [expr {max($off, 0) + $cycle / 2}]}]
        set gated [first $times $asleep == 1 $sleep_at]
        check "$label: injection off at [time_text $off], sleep at [time_text $gated]" \
            [expr {$off > 0 && $gated > 0 && abs(($gated - $off) - $cycle) < 0.5 * $cycle && $gated - $sleep_at < 5 * $cycle}]
        set inside [expr {($sleep_at + $wake_at) / 2}]
        set during [lmap trace {band fine trim} {sample $times [dict get $data $trace] $inside}]
        check "$label: codes held asleep, band, fine, trim $during ($held before)" [expr {$during eq $held}]
        check "$label: no lock asleep" [expr {[sample $times $locked $inside] == 0}]

        # wake
        set ungated [first $times $asleep == 0 $wake_at]
        set again [first $times $injected == 1 $wake_at]
        check "$label: sleep low at [time_text $ungated], injection on [expr {round(($again - $ungated) / $cycle)}] cycles later" \
            [expr {$ungated > 0 && $again > 0 && abs(($again - $ungated) - 10 * $cycle) < 0.5 * $cycle}]
        set woken [lmap trace {band fine trim} {sample $times [dict get $data $trace] [expr {$again + $cycle}]}]
        check "$label: codes on wake, band, fine, trim $woken" [expr {$woken eq $held}]
        set relock [first $times $locked == 1 $wake_at]
        check "$label: relock [expr {$relock < 0 ? "never" : "[expr {round(($relock - $wake_at) / $cycle)}] cycles"}] after sleep_req falls" \
            [expr {$relock > 0 && $relock - $wake_at <= 50 * $cycle}]
        check "$label: lock held 1000 cycles" \
            [expr {$relock > 0 && $relock + 1000 * $cycle < $next && [holds $times $locked == 1 $relock [expr {$relock + 1000 * $cycle}]]}]
    }

    # frequency step
    step_checks $times $injected $locked $step_at $end 3
    set band_now [sample $times [dict get $data band] $end]
    check "band $band_now after the step, $band_after by exact count" [band_acceptable $stepped $band_now 8]
    return [list $results $data]
}

# Two count slips within three 64-cycle windows lose lock after a step of the die's temperature by
# celsius (0.1% a degree). The override registers then hold the codes for the new temperature, so the
# recalibration relocks without a count, which the standby case covers.
proc logicbench::step_case {folder built name celsius} {
    variable ring
    set parameters [dict merge $ring {temp_linear 1e-3 temperature 27}]
    set stepped [dict replace $parameters temperature [expr {27 + $celsius}]]
    lassign [override_codes $parameters] band fine
    lassign [override_codes $stepped] band_after fine_after
    set step_at 4e-6
    set writes [list {*}[code_writes 3 $band $fine] [list 6 1 3] {*}[code_writes 200 $band_after $fine_after]]
    set inputs [dict merge [dict create use_presets 0] [register_inputs $writes 14]]
    set temperature "pwl(0 27 $step_at 27 [expr {$step_at + 1e-9}] [expr {27 + $celsius}])"
    set data [simulate $folder $built $name $parameters $inputs 7u $temperature]
    lassign [traces $data] times flags injected locked end
    set results {}
    set percent [expr {round(0.1 * $celsius)}]

    set lock_at [first $times $locked == 1 [lindex $times 0]]
    check "lock at [time_text $lock_at], held to the step" \
        [expr {$lock_at > 0 && $lock_at < $step_at - 1e-6 && [holds $times $locked == 1 $lock_at $step_at]}]
    set back [step_checks $times $injected $locked $step_at $end $percent]
    set codes [lmap trace {band fine} {sample $times [dict get $data $trace] [expr {max($back, $step_at)}]}]
    check "codes at the relock, band and fine $codes (registers $band_after $fine_after)" \
        [expr {[lindex $codes 0] == $band_after && abs([lindex $codes 1] - $fine_after) <= 64}]
    set count [sample $times [dict get $data rdata] $end]
    check "recalibrations register $count" [expr {$count == 1}]
    return [list $results $data]
}

# A start from the override registers with the fine code detuned by percent, the reference then delayed
# by half a ring period (or advanced, with sign -1) after the restart and before lock, which leaves the divider counting the other
# crossing with the ring held. The watchdog must calibrate again from the same codes. The trim search is
# off, because a search at a detuned code would absorb the detuning.
proc logicbench::wrong_crossing {folder built name percent {sign 1}} {
    variable ring
    variable cycle
    variable fref
    set parameters [dict merge $ring {temperature 27}]
    lassign [expected_codes $parameters 8] band fine_real
    set fine [expr {round([fine_for $parameters $band 8 $percent])}]
    set delay_at 0.17e-6
    set half_period [expr {$sign * 1e9 / (2 * 8 * $fref)}]
    set writes [list [list 3 0 0x02] {*}[code_writes 4 $band $fine] [list 7 1 3]]
    set inputs [dict merge [dict create use_presets 0] [register_inputs $writes 14]]
    set delay "pwl(0 0 $delay_at 0 [expr {$delay_at + 1e-9}] $half_period)"
    set data [simulate $folder $built $name $parameters $inputs 5u 27 $delay]
    lassign [traces $data] times flags injected locked end
    set aligned [flag $flags div_align]
    set inverted [flag $flags div_invert]
    set tap [flag $flags pol]
    set results {}

    # pol is read by the logic a cycle ahead of div_align
    set on [first $times $injected == 1 [lindex $times 0]]
    set restart [expr {$on < 0 ? -1 : [first $times $aligned == 1 $on]}]
    set invert [expr {$restart < 0 ? -1 : [sample $times $inverted [expr {$restart + $cycle}]]}]
    set pol [expr {$restart < 0 ? -1 : [sample $times $tap [expr {$restart - $cycle / 2}]]}]
    check [format "fine %d (%+.1f%%), restart at %s with pol %d, div_invert %d" $fine $percent [time_text $restart] \
               $pol $invert] [expr {$restart > 0 && $restart < $delay_at && $invert == 1 - $pol}]
    set pol_after [sample $times $tap [expr {$delay_at + 5 * $cycle}]]
    check [format "reference delayed %.3f ns at %s, before lock: pol %d, the divider on the other crossing" \
               $half_period [time_text $delay_at] $pol_after] \
        [expr {[holds $times $locked == 0 [lindex $times 0] $delay_at] && $pol_after == $invert}]
    set off [first $times $injected == 0 $delay_at]
    check "watchdog: injection off [expr {$off < 0 ? "never" : "[expr {round(($off - $restart) / $cycle)}] cycles after the restart"}], no lock before" \
        [expr {$off > 0 && $off - $restart <= 257 * $cycle && [holds $times $locked == 0 $delay_at $off]}]
    set again [expr {$off < 0 ? -1 : [first $times $aligned == 1 $off]}]
    set invert_again [expr {$again < 0 ? -1 : [sample $times $inverted [expr {$again + $cycle}]]}]
    set pol_again [expr {$again < 0 ? -1 : [sample $times $tap [expr {$again - $cycle / 2}]]}]
    check "second restart at [time_text $again] with pol $pol_again, div_invert $invert_again" \
        [expr {$again > 0 && $invert_again == 1 - $pol_again}]
    set lock_at [expr {$again < 0 ? -1 : [first $times $locked == 1 $again]}]
    check "lock [expr {$lock_at < 0 ? "never" : "[expr {round(($lock_at - $again) / $cycle)}] cycles after the second restart"}], held to the end" \
        [expr {$lock_at > 0 && [holds $times $locked == 1 $lock_at $end]}]
    set detuning [sample $times [dict get $data detuning] $end]
    check [format "detuning %.3f%% at the end" $detuning] [expr {abs($detuning) <= 0.13}]
    set count [sample $times [dict get $data rdata] $end]
    check "recalibrations register $count" [expr {$count == 1}]
    return [list $results $data]
}

proc logicbench::run {folder cases} {
    variable root
    variable ring
    if {[namespace which model::deck] eq ""} {
        source [file join $root model model.tcl]
    }
    if {[namespace which measure::read_wrdata] eq ""} {
        source [file join $root scripts measure.tcl]
    }
    file mkdir $folder
    set built [model::build $root $folder]

    # the scale at which 800 MHz needs fine code 1019 of band 0, 4 LSB from the top
    set guard_scale [expr {800e6 / ([dict get $ring f_band0] * (1 + [dict get $ring fine_span] * 1019 / 1023.0))}]
    set all [dict create \
        cold6 [list cold_start $folder $built cold6 6 212u] \
        cold7 [list cold_start $folder $built cold7 7 212u] \
        reset_cold8 [list cold_start $folder $built reset_cold8 8 232u 5e-6] \
        unreachable [list no_band $folder $built unreachable 0.35 1023 1023 45u] \
        guard [list no_band $folder $built guard $guard_scale 1016 1023 115u] \
        standby_step [list standby_step $folder $built] \
        step2 [list step_case $folder $built step2 20] \
        step5 [list step_case $folder $built step5 50] \
        wrong_high [list wrong_crossing $folder $built wrong_high 1.0] \
        wrong_low [list wrong_crossing $folder $built wrong_low -1.0] \
        wrong_high_ahead [list wrong_crossing $folder $built wrong_high_ahead 1.0 -1] \
        wrong_low_ahead [list wrong_crossing $folder $built wrong_low_ahead -1.0 -1] \
        wrong_small [list wrong_crossing $folder $built wrong_small 0.3] \
        wrong_large_ahead [list wrong_crossing $folder $built wrong_large_ahead -1.4 -1]]
    if {[llength $cases] == 0} {
        set cases [dict keys $all]
    }
    foreach name $cases {
        if {![dict exists $all $name]} {
            fail "unknown case $name"
        }
    }
    set failures 0
    set broken {}
    set cpu 0
    foreach name $cases {
        if {[catch {{*}[dict get $all $name]} outcome options]} {
            puts "case $name: did not run, $outcome"
            puts stderr [dict get $options -errorinfo]
            lappend broken $name
            continue
        }
        lassign $outcome results data
        set case_failures 0
        foreach {check ok} $results {
            puts "  [expr {$ok ? "pass" : "FAIL"}] $check"
            if {!$ok} {
                incr case_failures
            }
        }
        set cpu [expr {$cpu + [dict get $data cpu]}]
        puts [format "case %s: %s, %d of %d checks failed, %d points, %.1f s" $name \
                  [expr {$case_failures == 0 ? "pass" : "FAIL"}] $case_failures [expr {[llength $results] / 2}] \
                  [dict get $data points] [dict get $data cpu]]
        incr failures $case_failures
    }
    puts [format "simulation time %.1f s" $cpu]

    # a case that could not run gives no count, so the bench prints no figure
    if {[llength $broken] > 0} {
        fail "[llength $broken] cases did not run ($broken)"
    }
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 1} {
        puts stderr "usage: tclsh benches/logic_bench.tcl FOLDER \[CASE ...\]"
        exit 2
    }
    set folder [file normalize [lindex $argv 0]]
    set status 0

    # the reset test in Icarus gives unknown_outputs
    if {[catch {exec tclsh [file join $logicbench::root logic reset_bench.tcl] [file join $folder reset] 2>@1} line]} {
        puts stderr "logic_bench: the reset test failed: $line"
        set status 1
    } else {
        puts $line
    }

    if {[catch {logicbench::run [file join $folder model] [lrange $argv 1 end]} failures]} {
        puts stderr $failures
        exit 1
    }
    puts "failures = $failures"
    exit $status
}
