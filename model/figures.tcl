namespace eval figures {}

# every value printed under a name, in order
proc figures::named {log name} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            if {![fit::is_number $value]} {
                error "$name = $value is not a number"
            }
            lappend result $value
        }
    }
    return $result
}

# measures after a ramp: each is cleared first, because a failed measure keeps an earlier value
proc figures::ramp_control {start end} {
    set lines {}
    foreach {name measure} [list lock_at "when v(lock)=0.9 rise=1" lock_fall "when v(lock)=0.9 fall=1" \
                                lock_low "min v(lock) from=$start to=$end" \
                                detuning_high "max v(detuning) from=$start to=$end" \
                                detuning_low "min v(detuning) from=$start to=$end"] {
        lappend lines "let $name = -1000" "meas tran $name $measure" "echo \"$name = \$&$name\""
    }
    return $lines
}

# lock must be high by the ramp's start and stay high to its end; the figure is the larger detuning either way
proc figures::ramp {values start {vdd 1.8}} {
    foreach name {lock_at lock_low detuning_high detuning_low} {
        if {![dict exists $values $name] || ![fit::is_number [dict get $values $name]]} {
            error "the ramp printed no $name"
        }
    }
    dict with values {}
    if {$detuning_high == -1000 || $detuning_low == -1000} {
        error "the ramp's detuning was not measured"
    }
    set held [expr {$lock_at > 0 && $lock_at < $start && $lock_low > 0.5 * $vdd}]
    set fall [expr {[dict exists $values lock_fall] && $lock_fall > 0 ? $lock_fall * 1e6 : -1}]
    return [dict create held $held lock_us [expr {$lock_at > 0 ? $lock_at * 1e6 : -1}] first_loss_us $fall \
                detuning_pct [expr {max(abs($detuning_high), abs($detuning_low))}]]
}

# standby run: lock, 1 ms asleep while the temperature moves by shift, wake and relock, then back again
proc figures::relock_plan {temperature shift {vdd 1.8}} {
    set sleep1 3e-6
    set wake1 [expr {$sleep1 + 1e-3}]
    set sleep2 [expr {$wake1 + 3e-6}]
    set wake2 [expr {$sleep2 + 1e-3}]
    set stop [expr {$wake2 + 3e-6}]
    set edge 1e-9
    set sleep_req "pwl(0 0 $sleep1 0 [expr {$sleep1 + $edge}] $vdd $wake1 $vdd [expr {$wake1 + $edge}] 0\
        $sleep2 0 [expr {$sleep2 + $edge}] $vdd $wake2 $vdd [expr {$wake2 + $edge}] 0)"
    set moved [expr {$temperature + $shift}]
    set temperatures "pwl(0 $temperature [expr {$sleep1 + 10e-6}] $temperature [expr {$sleep1 + 500e-6}] $moved\
        [expr {$sleep2 + 10e-6}] $moved [expr {$sleep2 + 500e-6}] $temperature)"
    set control {}
    foreach {index asleep awake} [list 1 $sleep1 $wake1 2 $sleep2 $wake2] {
        foreach {name measure} [list locked$index "find v(lock) at=$asleep" \
                                    asleep_lock$index "max v(lock) from=[expr {$asleep + 1e-6}] to=$awake" \
                                    relock$index "when v(lock)=0.9 rise=1 td=$awake"] {
            lappend control "let $name = -1000" "meas tran $name $measure" "echo \"$name = \$&$name\""
        }
    }
    return [dict create stop $stop sleep_req $sleep_req temperature $temperatures control $control \
                wakes [list [expr {$wake1 + $edge / 2}] [expr {$wake2 + $edge / 2}]] shift $shift vdd $vdd]
}

# reference cycles from sleep_req falling to lock rising, each wake and the worse; lock must have been high
# before each sleep and low while asleep, else a rise after wake would not be a relock
proc figures::relock {values plan fref} {
    set vdd [dict get $plan vdd]
    set result {}
    set worst 0
    foreach index {1 2} wake [dict get $plan wakes] {
        foreach name [list locked$index asleep_lock$index relock$index] {
            if {![dict exists $values $name] || ![fit::is_number [dict get $values $name]]} {
                error "the standby run printed no $name"
            }
        }
        if {[dict get $values locked$index] < 0.5 * $vdd} {
            error "the loop was not locked before sleep $index"
        }
        if {[dict get $values asleep_lock$index] > 0.5 * $vdd} {
            error "lock stayed high while asleep ($index), so no relock can be counted"
        }
        set relock [dict get $values relock$index]
        if {$relock <= $wake} {
            error "no lock after wake $index"
        }
        set cycles [expr {($relock - $wake) * $fref}]
        dict set result relock${index}_cycles [format %.1f $cycles]
        set worst [expr {max($worst, $cycles)}]
    }
    dict set result relock_cycles [format %.1f $worst]
    return $result
}
