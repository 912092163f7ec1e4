package require Tcl 8.6

namespace eval spacing {
    namespace export errors window parts read_codes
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

# Codes of a corner as "name = value" lines: the key and a band and fine code
# for each ratio, in their ranges.
proc spacing::read_codes {text ratios} {
    set codes {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            fail "unread line \"$line\"" read_codes
        }
        dict set codes $name $value
    }
    if {![dict exists $codes key] || ![regexp {^[0-9a-f]{64}$} [dict get $codes key]]} {
        fail "no key" read_codes
    }
    foreach ratio $ratios {
        foreach {kind top} {band 31 fine 1023} {
            if {![dict exists $codes ${kind}_$ratio]} {
                fail "no ${kind}_$ratio" read_codes
            }
            set value [dict get $codes ${kind}_$ratio]
            if {![string is integer -strict $value] || $value < 0 || $value > $top} {
                fail "${kind}_$ratio is not a code from 0 to $top: \"$value\"" read_codes
            }
        }
    }
    return $codes
}

package provide spacing 1.0
