package require Tcl 8.6

namespace eval spacing {
    namespace export errors window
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

package provide spacing 1.0
