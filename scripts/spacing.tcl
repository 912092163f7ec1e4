package require Tcl 8.6

namespace eval spacing {
    namespace export errors window parts cycles crossings lock_states reference_rises read_raw raw_vector
    namespace export raw_state read_preset read_start pulse_times bilinear inverse
}

proc spacing::fail {message {caller errors}} {
    return -code error -errorcode {SPACING} "spacing::$caller: $message"
}

# The first edge after start and the mean period over the cycles that follow
# it, from ascending edges of one phase.
proc spacing::window {edges start cycles} {
    if {![string is double -strict $start]} {
        fail "start is not a number: \"$start\"" window
    }
    if {![string is integer -strict $cycles] || $cycles < 1} {
        fail "cycles must be a whole number above 0, not \"$cycles\"" window
    }
    set previous -Inf
    foreach edge $edges {
        if {![string is double -strict $edge] || $edge <= $previous} {
            fail "edges must be ascending numbers, not \"$edge\" after $previous" window
        }
        set previous $edge
    }
    set index [expr {[lsearch -real -sorted -bisect -increasing $edges $start] + 1}]
    set last [lindex $edges [expr {$index + $cycles}]]
    if {$last eq ""} {
        fail "fewer than [expr {$cycles + 1}] edges after [format %.6g $start] s" window
    }
    set first [lindex $edges $index]
    return [dict create first $first last $last period [expr {($last - $first) / $cycles}]]
}

# Phase k lags phase k-1 by period/6. Each cycle starts at a phase 0 edge in
# [t0, t0 + cycles * period), and its edge of phase k is the first one after
# its edge of phase k-1; the sixth spacing runs from phase 5 to the next
# cycle's phase 0 edge. A spacing outside (0, period/2) means a missing,
# swapped or garbled edge and fails. The result holds the mean of each
# spacing less period/6, the worst of them by size, its index and the period.
proc spacing::errors {edges t0 cycles period} {
    if {[catch {llength $edges} count] || $count != 6} {
        fail "six edge lists needed"
    }
    foreach value [list $t0 $period] name {t0 period} {
        if {![string is double -strict $value] || !($value == $value)} {
            fail "$name is not a number: \"$value\""
        }
    }
    if {![string is integer -strict $cycles] || $cycles < 1} {
        fail "cycles must be a whole number above 0, not \"$cycles\""
    }
    if {$period <= 0} {
        fail "period must be above 0"
    }
    set phase 0
    foreach list $edges {
        set previous -Inf
        foreach edge $list {
            if {![string is double -strict $edge] || !($edge == $edge)} {
                fail "phase $phase has an edge that is not a number: \"$edge\""
            }
            if {$edge <= $previous} {
                fail "phase $phase edges are not ascending at $edge"
            }
            set previous $edge
        }
        incr phase
    }

    set t1 [expr {$t0 + $cycles * $period}]
    set starts [lmap edge [lindex $edges 0] {expr {$edge >= $t0 && $edge < $t1 ? $edge : [continue]}}]
    if {[llength $starts] != $cycles} {
        fail "[llength $starts] phase 0 edges in the window, $cycles expected"
    }

    set sums {0.0 0.0 0.0 0.0 0.0 0.0}
    foreach start $starts {
        set edge $start
        for {set k 1} {$k <= 6} {incr k} {
            set list [lindex $edges [expr {$k % 6}]]
            set index [lsearch -real -sorted -bisect -increasing $list $edge]
            set after [lindex $list [expr {$index + 1}]]
            if {$after eq ""} {
                fail "phase [expr {$k % 6}] has no edge after [format %.6g $edge] s"
            }
            set step [expr {$after - $edge}]
            if {$step >= $period / 2.0} {
                fail "phase [expr {$k % 6}] comes [format %.4g $step] s after phase [expr {$k - 1}],\
                      beyond half a period"
            }
            lset sums [expr {$k - 1}] [expr {[lindex $sums [expr {$k - 1}]] + $step}]
            set edge $after
        }
    }

    set ideal [expr {$period / 6.0}]
    set result {}
    foreach sum $sums {
        lappend result [expr {$sum / $cycles - $ideal}]
    }
    set worst 0
    for {set k 1} {$k < 6} {incr k} {
        if {abs([lindex $result $k]) > abs([lindex $result $worst])} {
            set worst $k
        }
    }
    return [dict create errors $result worst [lindex $result $worst] worst_index $worst period $period]
}

# The spacing errors at the buffer outputs over the cycles from start, those of
# the ring nodes that drive them over the same cycles, and the difference,
# which is the buffers' own part. Each input edge list holds the rising
# crossings of one buffer's inp - inn, and precedes its output by less than
# half a period.
proc spacing::parts {outputs inputs start cycles} {
    if {[catch {llength $inputs} count] || $count != 6} {
        fail "six input edge lists needed" parts
    }
    set span [window [lindex $outputs 0] $start $cycles]
    set period [dict get $span period]
    set phases [errors $outputs [expr {[dict get $span first] - $period / 4.0}] $cycles $period]
    set ring_span [window [lindex $inputs 0] [expr {[dict get $span first] - $period / 2.0}] $cycles]
    if {[dict get $ring_span first] > [dict get $span first]} {
        fail "the buffer inputs do not lead their outputs" parts
    }
    set ring [errors $inputs [expr {[dict get $ring_span first] - $period / 4.0}] $cycles \
        [dict get $ring_span period]]
    set buffers [lmap out [dict get $phases errors] in [dict get $ring errors] {expr {$out - $in}}]
    set worst 0
    for {set k 1} {$k < 6} {incr k} {
        if {abs([lindex $buffers $k]) > abs([lindex $buffers $worst])} {
            set worst $k
        }
    }
    return [dict create period $period first [dict get $span first] last [dict get $span last] \
        phases $phases ring $ring \
        buffers [dict create errors $buffers worst [lindex $buffers $worst] worst_index $worst]]
}

# Spacing errors of consecutive reference cycles of ratio ring cycles each,
# from the first phase 0 edge after start, over one mean ring period. The
# settled pair is the first two consecutive cycles whose errors all agree
# within tolerance; errors, worst and worst_index are their mean, and pair is
# the index of its first cycle.
proc spacing::cycles {outputs start ratio count tolerance} {
    foreach {value name} [list $ratio ratio $count count] {
        if {![string is integer -strict $value] || $value < 1} {
            fail "$name must be a whole number above 0, not \"$value\"" cycles
        }
    }
    if {$count < 2} {
        fail "two reference cycles at least, not $count" cycles
    }
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        fail "tolerance must be a number above 0, not \"$tolerance\"" cycles
    }
    if {[catch {llength $outputs} number] || $number != 6} {
        fail "six edge lists needed" cycles
    }
    set span [window [lindex $outputs 0] $start [expr {$ratio * $count}]]
    set period [dict get $span period]
    set first [dict get $span first]

    set each {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set t0 [expr {$first + ($cycle * $ratio - 0.25) * $period}]
        lappend each [dict get [errors $outputs $t0 $ratio $period] errors]
    }
    set closest Inf
    for {set pair 0} {$pair < $count - 1} {incr pair} {
        set agreement 0.0
        foreach a [lindex $each $pair] b [lindex $each [expr {$pair + 1}]] {
            set agreement [expr {max($agreement, abs($a - $b))}]
        }
        set closest [expr {min($closest, $agreement)}]
        if {$agreement <= $tolerance} {
            break
        }
    }
    if {$agreement > $tolerance} {
        set listing [lmap cycle $each {lmap value $cycle {format %.2f [expr {$value * 1e12}]}}]
        fail "no two consecutive reference cycles agree within [format %.3g $tolerance] s\
            (closest [format %.3g $closest] s): $listing ps" cycles
    }
    set mean [lmap a [lindex $each $pair] b [lindex $each [expr {$pair + 1}]] {expr {($a + $b) / 2.0}}]
    set worst 0
    for {set k 1} {$k < 6} {incr k} {
        if {abs([lindex $mean $k]) > abs([lindex $mean $worst])} {
            set worst $k
        }
    }
    return [dict create each $each errors $mean worst [lindex $mean $worst] worst_index $worst \
        pair $pair agreement $agreement period $period first $first last [dict get $span last]]
}

# Rising crossings of a level, each placed on the cubic through the two
# points either side of it. A linear fit between two points of a 40 ps edge
# sampled every 20 ps moves the edge by a few tenths of a ps from cycle to
# cycle, as large as the settling rule.
proc spacing::crossings {times values level} {
    if {[catch {llength $times} count] || $count < 4 || [catch {llength $values} other] || $other != $count} {
        fail "times and values must be lists of equal length, four values at least" crossings
    }
    set previous -Inf
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value] || $time <= $previous} {
            fail "times must ascend and values be numbers, not \"$time\" \"$value\"" crossings
        }
        set previous $time
    }
    set result {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set v0 [lindex $values $i]
        set v1 [lindex $values [expr {$i + 1}]]
        if {!($v0 < $level && $v1 >= $level)} {
            continue
        }
        set base [expr {min(max($i - 1, 0), $count - 4)}]
        set ts [lrange $times $base [expr {$base + 3}]]
        set vs [lrange $values $base [expr {$base + 3}]]
        set low [lindex $times $i]
        set high [lindex $times [expr {$i + 1}]]
        for {set step 0} {$step < 40} {incr step} {
            set middle [expr {($low + $high) / 2.0}]
            set sum 0.0
            for {set j 0} {$j < 4} {incr j} {
                set weight 1.0
                for {set q 0} {$q < 4} {incr q} {
                    if {$q != $j} {
                        set weight [expr {$weight * ($middle - [lindex $ts $q]) / ([lindex $ts $j] - [lindex $ts $q])}]
                    }
                }
                set sum [expr {$sum + $weight * [lindex $vs $j]}]
            }
            if {$sum < $level} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend result [expr {($low + $high) / 2.0}]
    }
    return $result
}

# Lock state at each pulse, from the stage 1 difference (s1p - s1n) a quarter
# ring period before it: rise where s1p is below s1n and the pulse meets its
# rising crossing, fall where it meets the falling one.
proc spacing::lock_states {times difference pulses period} {
    if {[catch {llength $times} count] || $count < 2 || [catch {llength $difference} other] || $other != $count} {
        fail "times and difference must be lists of equal length, two values at least" lock_states
    }
    if {![string is double -strict $period] || $period <= 0} {
        fail "period must be a number above 0, not \"$period\"" lock_states
    }
    set previous -Inf
    foreach time $times value $difference {
        if {![string is double -strict $time] || ![string is double -strict $value] || $time < $previous} {
            fail "times must ascend and values be numbers, not \"$time\" \"$value\"" lock_states
        }
        set previous $time
    }
    set states {}
    foreach pulse $pulses {
        if {![string is double -strict $pulse]} {
            fail "pulse time is not a number: \"$pulse\"" lock_states
        }
        set time [expr {$pulse - $period / 4.0}]
        set index [lsearch -real -sorted -bisect -increasing $times $time]
        if {$index < 0 || $index >= $count - 1} {
            fail "no waveform a quarter period before the pulse at [format %.6g $pulse] s" lock_states
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $difference $index]
        set v1 [lindex $difference [expr {$index + 1}]]
        set value [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v0}]
        lappend states [expr {$value < 0 ? "rise" : "fall"}]
    }
    return $states
}

# Rising edges of the bench's reference: count edges one reference period
# apart from first, each moved later by the sum of the shifts whose index is at
# or below its own (shifts is a dict of edge index and delay).
proc spacing::reference_rises {first period count shifts} {
    foreach {value name} [list $first first $period period] {
        if {![string is double -strict $value]} {
            fail "$name is not a number: \"$value\"" reference_rises
        }
    }
    if {$period <= 0} {
        fail "period must be above 0" reference_rises
    }
    if {![string is integer -strict $count] || $count < 1} {
        fail "count must be a whole number above 0, not \"$count\"" reference_rises
    }
    if {[catch {dict size $shifts}]} {
        fail "shifts must be a dict of edge index and delay" reference_rises
    }
    dict for {index delay} $shifts {
        if {![string is integer -strict $index] || ![string is double -strict $delay]} {
            fail "shift \"$index $delay\" is not an edge index and a delay" reference_rises
        }
    }
    set rises {}
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$first + $k * $period}]
        dict for {index delay} $shifts {
            if {$k >= $index} {
                set time [expr {$time + $delay}]
            }
        }
        lappend rises $time
    }
    return $rises
}

# An ngspice binary raw file of one real analysis: a dict of the variable
# names, the point count and the data.
proc spacing::read_raw {path} {
    if {[catch {open $path rb} channel]} {
        fail "cannot open $path" read_raw
    }
    set data [read $channel]
    close $channel
    set marker [string first "Binary:\n" $data]
    if {$marker < 0} {
        fail "$path has no binary section" read_raw
    }
    set header [string range $data 0 [expr {$marker - 1}]]
    if {![regexp -line {^Flags:\s*real\s*$} $header]} {
        fail "$path does not hold real data" read_raw
    }
    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $header -> variables]
        || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $header -> points]} {
        fail "$path gives no variable or point count" read_raw
    }
    set names {}
    set listing [string range $header [string first "Variables:\n" $header] end]
    foreach line [lrange [split $listing \n] 1 end] {
        if {[regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
            if {$index != [llength $names]} {
                fail "$path lists variable $index out of order" read_raw
            }
            lappend names [regsub {^v\((.*)\)$} $name {\1}]
        }
    }
    if {[llength $names] != $variables || [lindex $names 0] ne "time"} {
        fail "$path lists [llength $names] variables, not $variables starting with time" read_raw
    }
    set body [string range $data [expr {$marker + 8}] end]
    if {[string length $body] < 8 * $variables * $points || $points < 2} {
        fail "$path holds [string length $body] bytes of data, [expr {8 * $variables * $points}] expected" read_raw
    }
    return [dict create names $names points $points body $body]
}

proc spacing::raw_vector {raw name} {
    set index [lsearch -exact [dict get $raw names] $name]
    if {$index < 0} {
        fail "no vector $name" raw_vector
    }
    set size [llength [dict get $raw names]]
    set body [dict get $raw body]
    set values {}
    for {set point 0} {$point < [dict get $raw points]} {incr point} {
        binary scan $body @[expr {8 * ($point * $size + $index)}]q value
        lappend values $value
    }
    return $values
}

# every variable but time, interpolated at one time inside the run
proc spacing::raw_state {raw time} {
    set times [raw_vector $raw time]
    set index [lsearch -real -sorted -bisect -increasing $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        fail "[format %.6g $time] s is outside the run" raw_state
    }
    set size [llength [dict get $raw names]]
    set body [dict get $raw body]
    binary scan $body @[expr {8 * $index * $size}]q$size row
    binary scan $body @[expr {8 * ($index + 1) * $size}]q$size next
    set t0 [lindex $row 0]
    set t1 [lindex $next 0]
    set weight [expr {($time - $t0) / ($t1 - $t0)}]
    set state {}
    foreach name [lrange [dict get $raw names] 1 end] a [lrange $row 1 end] b [lrange $next 1 end] {
        dict set state $name [expr {$a + ($b - $a) * $weight}]
    }
    return $state
}

# A corner's preset as "name = value" lines, each a number, with the names
# asked for all present. Lines that begin with * or .ic are skipped.
proc spacing::read_preset {text names} {
    set preset {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*" || [string match -nocase .ic* $line]
                || [string index $line 0] eq "+"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            fail "unread line \"$line\"" read_preset
        }
        if {$name ne "key" && ![string is double -strict $value]} {
            fail "$name is not a number: \"$value\"" read_preset
        }
        dict set preset $name $value
    }
    foreach name $names {
        if {![dict exists $preset $name]} {
            fail "no $name" read_preset
        }
    }
    return $preset
}

# A preset's initial conditions, one ".ic v(node)=value" line each, as a dict
# of node and value. Any other .ic line fails.
proc spacing::read_start {text} {
    set start {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match -nocase .ic* $line]} {
            continue
        }
        if {![regexp {^\.ic v\(([^()\s]+)\)=(\S+)$} $line -> node value]} {
            fail "unread line \"$line\"" read_start
        }
        if {![string is double -strict $value]} {
            fail "$node is not a number: \"$value\"" read_start
        }
        if {[dict exists $start $node]} {
            fail "$node is given twice" read_start
        }
        dict set start $node $value
    }
    if {![dict size $start]} {
        fail "no initial conditions" read_start
    }
    return $start
}

# Pulse 1 times of a run from a preset: the preset's own first pulse, whose
# reference edge came before the run, then one for each later edge, a
# reference period apart before the scale and the pulse delay after it.
proc spacing::pulse_times {first_pulse delay period count {scale 1.0}} {
    foreach {value name} [list $first_pulse first_pulse $delay delay $period period $scale scale] {
        if {![string is double -strict $value]} {
            fail "$name is not a number: \"$value\"" pulse_times
        }
    }
    if {$period <= 0 || $scale <= 0} {
        fail "period and scale must be above 0" pulse_times
    }
    if {![string is integer -strict $count] || $count < 1} {
        fail "count must be a whole number above 0, not \"$count\"" pulse_times
    }
    set rise [expr {$first_pulse - $delay}]
    set pulses [list $first_pulse]
    for {set k 1} {$k < $count} {incr k} {
        lappend pulses [expr {$scale * ($rise + $k * $period) + $delay}]
    }
    return $pulses
}

# A value of a table (a dict of row and column keys, both ascending numbers)
# at a point between its keys, bilinear in the cell around it and linear
# beyond the outer keys.
proc spacing::bilinear {table rows columns row column} {
    foreach {axis value name} [list $rows $row row $columns $column column] {
        if {[catch {llength $axis} count] || $count < 2} {
            fail "two ${name}s at least" bilinear
        }
        if {![string is double -strict $value]} {
            fail "$name is not a number: \"$value\"" bilinear
        }
        set index [lsearch -real -sorted -bisect -increasing $axis $value]
        set index [expr {min(max($index, 0), $count - 2)}]
        set low [lindex $axis $index]
        set high [lindex $axis [expr {$index + 1}]]
        if {!($high > $low)} {
            fail "${name}s must ascend" bilinear
        }
        set ${name}_index $index
        set ${name}_weight [expr {double($value - $low) / ($high - $low)}]
    }
    set result 0.0
    foreach {dr wr} [list 0 [expr {1 - $row_weight}] 1 $row_weight] {
        foreach {dc wc} [list 0 [expr {1 - $column_weight}] 1 $column_weight] {
            set r [lindex $rows [expr {$row_index + $dr}]]
            set c [lindex $columns [expr {$column_index + $dc}]]
            if {[catch {dict get $table $r $c} value] || ![string is double -strict $value]} {
                fail "no number at $r, $c" bilinear
            }
            set result [expr {$result + $wr * $wc * $value}]
        }
    }
    return $result
}

# The row, between the first and last row keys, at which the table reaches a
# value at one column, by bisection. The table must rise along its rows.
proc spacing::inverse {table rows columns value column} {
    set low [lindex $rows 0]
    set high [lindex $rows end]
    if {![string is double -strict $value]} {
        fail "value is not a number: \"$value\"" inverse
    }
    if {$value < [bilinear $table $rows $columns $low $column] || $value > [bilinear $table $rows $columns $high $column]} {
        fail "[format %.6g $value] is outside the table at [format %.6g $column]" inverse
    }
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[bilinear $table $rows $columns $middle $column] < $value} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

package provide spacing 1.0
