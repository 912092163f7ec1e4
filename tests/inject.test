package require Tcl 8.6
package require tcltest
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts inject.tcl]
tcltest::configure -verbose {pass error} {*}$argv

# a locked ring: phase steps that shrink to a fixed point
proc settling {start target factor count} {
    set phases {}
    set phase $start
    for {set index 0} {$index < $count} {incr index} {
        lappend phases [expr {$phase - floor($phase)}]
        set phase [expr {$target + ($phase - $target) * $factor}]
    }
    return $phases
}

# a slipping ring: a constant drift per reference cycle
proc slipping {start drift count} {
    set phases {}
    for {set index 0} {$index < $count} {incr index} {
        set phase [expr {$start + $index * $drift}]
        lappend phases [expr {$phase - floor($phase)}]
    }
    return $phases
}

# lock test

test judge-settled {a run settling to its lock point holds} -body {
    dict get [inject::judge_lock [settling 0.40 0.25 0.3 5] 0.01] held
} -result 1

test judge-wrapped {a lock point across the wrap holds} -body {
    dict get [inject::judge_lock [settling 1.05 0.99 0.3 5] 0.01] held
} -result 1

test judge-recorded {phases of a held transistor run at tt and of one that slipped} -body {
    list [dict get [inject::judge_lock {0.250148 0.131523 0.0803042 0.0708529 0.0680844} 0.01] held] \
        [dict get [inject::judge_lock {0.250148 0.031523 0.0593462 0.841811 0.581581} 0.01] held]
} -result {1 0}

test judge-slip {a drift of 2% of a period a cycle is lost} -body {
    dict get [inject::judge_lock [slipping 0.2 0.02 5] 0.01] held
} -result 0

test judge-slip-negative {a negative drift is lost too} -body {
    dict get [inject::judge_lock [slipping 0.2 -0.02 5] 0.01] held
} -result 0

test judge-steady-drift {a steady drift of 0.5% a cycle, inside the tolerance, is lost: it does not shrink} -body {
    dict get [inject::judge_lock [slipping 0.2 0.005 5] 0.01] held
} -result 0

test judge-growing {a step that grows is lost, a step that shrinks by half holds} -body {
    list [dict get [inject::judge_lock {0.2 0.2 0.204 0.212} 0.01] held] \
        [dict get [inject::judge_lock {0.2 0.2 0.212 0.216} 0.01] held]
} -result {0 1}

test judge-step {the step is the signed last change, wrapped} -body {
    format %.3f [dict get [inject::judge_lock {0.5 0.98 0.01} 0.01] step]
} -result 0.030

test judge-short {fewer than three phases fail} -body {
    inject::judge_lock {0.1 0.2} 0.01
} -returnCodes error -match glob -result {*at least 3 phases*}

test judge-garbled {a phase outside a period fails} -body {
    inject::judge_lock {0.1 0.2 1.3 0.2} 0.01
} -returnCodes error -match glob -result {*must lie in*}

# records and sides

proc run_pairs {pulses side detuning phases held} {
    set pairs [list [list lock_pulses $pulses] [list lock_side $side] [list lock_detuning $detuning]]
    foreach phase $phases {
        lappend pairs [list lock_phase $phase]
    }
    lappend pairs {lock_step 0.001} [list lock_held $held]
    return $pairs
}

set log_pairs [concat \
    [run_pairs 2 1 0.03 {0.3 0.3 0.3 0.3} 0] \
    [run_pairs 2 1 0.015 {0.3 0.3 0.3 0.3} 1] \
    [run_pairs 2 1 0.0225 {0.3 0.3 0.3 0.3} 1] \
    [run_pairs 2 1 0.02625 {0.3 0.3 0.3 0.3} 0] \
    [run_pairs 2 -1 -0.03 {0.3 0.3 0.3 0.3} 1] \
    [run_pairs 2 -1 -0.045 {0.3 0.3 0.3 0.3} 0] \
    {{edge_pulses 2} {edge_side 1} {lock_low 0.0225} {lock_high 0.02625}}]

test records {runs and edges are read in order} -body {
    lassign [inject::lock_records $log_pairs] runs edges
    list [llength $runs] [llength $edges] [dict get [lindex $runs 1] detuning] [llength [dict get [lindex $runs 0] phases]]
} -result {6 1 0.015 4}

test side-plus {the largest held and the least lost detuning of one side} -body {
    lassign [inject::lock_records $log_pairs] runs edges
    inject::side_range $runs 2 1 0.06
} -result {0.0225 0.02625}

test side-minus {sizes on the negative side are positive} -body {
    lassign [inject::lock_records $log_pairs] runs edges
    inject::side_range $runs 2 -1 0.06
} -result {0.03 0.045}

test side-order {the held and lost runs in the other order give the same edge} -body {
    lassign [inject::lock_records $log_pairs] runs edges
    inject::side_range [lreverse $runs] 2 1 0.06
} -result {0.0225 0.02625}

test side-none-held {a side where nothing held gives zero} -body {
    lassign [inject::lock_records [run_pairs 1 1 0.02 {0.1 0.2 0.3 0.4} 0]] runs edges
    inject::side_range $runs 1 1 0.04
} -result {0.0 0.02}

test side-all-held {a side where every run held fails: the edge is beyond the bracket} -body {
    lassign [inject::lock_records [run_pairs 1 1 0.02 {0.1 0.1 0.1 0.1} 1]] runs edges
    inject::side_range $runs 1 1 0.04
} -returnCodes error -match glob -result {*every run held*}

test side-contradiction {a held run beyond a lost one fails} -body {
    lassign [inject::lock_records [concat [run_pairs 2 1 0.03 {0.3 0.3 0.3 0.3} 1] \
        [run_pairs 2 1 0.02 {0.3 0.3 0.3 0.3} 0]]] runs edges
    inject::side_range $runs 2 1 0.06
} -returnCodes error -match glob -result {*held at 0.03 but one was lost at 0.02*}

test side-missing {no run of that kind fails} -body {
    lassign [inject::lock_records $log_pairs] runs edges
    inject::side_range $runs 1 1 0.04
} -returnCodes error -match glob -result {*no lock run*}

test records-truncated {a log that stops inside a run fails} -body {
    inject::lock_records [lrange [run_pairs 2 1 0.03 {0.3 0.3 0.3 0.3} 0] 0 end-1]
} -returnCodes error -match glob -result {*ends inside a lock run*}

test records-fault {a missed crossing fails} -body {
    inject::lock_records [concat [lrange [run_pairs 2 1 0.03 {0.3 0.3} 0] 0 end-1] {{lock_fault 1}}]
} -returnCodes error -match glob -result {*missed a ring crossing*}

# probe sequence of one side

proc probe {pulses side detuning held fresh {befores {0.4 0.4 0.4}}} {
    return [dict create pulses $pulses side $side detuning $detuning phases {0.3 0.3 0.3} befores $befores \
        held $held fresh $fresh]
}

set probes [list [probe 2 1 0.015 1 1] [probe 2 1 0.0275 0 0] [probe 1 1 0.01 1 1] [probe 2 1 0.02125 1 1] \
    [probe 2 1 0.024375 0 0]]

test search-known {a held probe continues its transient and a lost one ends it} -body {
    inject::check_search $probes 2 1 0 0.04 0.015
} -result 2

test search-middle {without a first probe the search starts at the middle of the bracket} -body {
    inject::check_search [list [probe 1 -1 -0.0125 0 1] [probe 1 -1 -0.00625 1 1] [probe 1 -1 -0.009375 1 0]] \
        1 -1 0 0.025 ""
} -result 2

test search-swapped {probes in the wrong order fail} -body {
    inject::check_search [list [lindex $probes 0] [lindex $probes 3] [lindex $probes 1]] 2 1 0 0.04 0.015
} -returnCodes error -match glob -result {*is at 0.02125, not 0.0275*}

test search-fresh {a probe after a held one that starts a new transient fails} -body {
    inject::check_search [list [probe 2 1 0.015 1 1] [probe 2 1 0.0275 0 1]] 2 1 0 0.04 0.015
} -returnCodes error -match glob -result {*should continue a transient*}

test search-unmarked {a probe that does not say how it started fails} -body {
    inject::check_search [list [dict remove [probe 2 1 0.015 1 1] fresh]] 2 1 0 0.04 0.015
} -returnCodes error -match glob -result {*should start a transient*}

test search-missing {a side with no probe fails} -body {
    inject::check_search $probes 2 -1 0 0.04 0.015
} -returnCodes error -match glob -result {*no probe*}

test search-entry {a new transient after a held probe meets the phase before that probe's pulses} -body {
    # held at 1.5% with the ring at 0.005 before its pulses and 0.885 after, lost at 2.75%
    inject::check_search [list [probe 2 -1 -0.015 1 1 {0.25 0.98 0.005}] [probe 2 -1 -0.0275 0 0 {0.01 0.02}] \
        [probe 2 -1 -0.02125 1 1 {0.004 0.006 0.005}]] 2 -1 0 0.04 0.015
} -result 2

test search-entry-wrap {an entry across the wrap is on time} -body {
    inject::check_search [list [probe 2 -1 -0.015 1 1 {0.25 0.98 0.995}] [probe 2 -1 -0.0275 0 0 {0.01 0.02}] \
        [probe 2 -1 -0.02125 1 1 {0.01 0.006 0.005}]] 2 -1 0 0.04 0.015
} -result 2

test search-entry-after {a new transient that meets the phase after the pulses fails} -body {
    inject::check_search [list [probe 2 -1 -0.015 1 1 {0.25 0.98 0.005}] [probe 2 -1 -0.0275 0 0 {0.01 0.02}] \
        [probe 2 -1 -0.02125 1 1 {0.885 0.9 0.95}]] 2 -1 0 0.04 0.015
} -returnCodes error -match glob -result {*met its first edge at 0.885, not at 0.005*}

test search-entry-first {the entry is the held probe's last edge, not its first} -body {
    inject::check_search [list [probe 2 1 0.015 1 1 {0.25 0.6 0.7}] [probe 2 1 0.0275 0 0 {0.5 0.3}] \
        [probe 2 1 0.02125 1 1 {0.25 0.7 0.7}]] 2 1 0 0.04 0.015
} -returnCodes error -match glob -result {*met its first edge at 0.25, not at 0.7*}

test search-entry-missing {a held probe or a new transient without phases before the pulses fails} -body {
    list [catch {inject::check_search [list [dict remove [probe 2 1 0.015 1 1] befores]] 2 1 0 0.04 0.015} message] \
        [string match {*held but printed no phase*} $message] \
        [catch {inject::check_search [list [probe 2 1 0.015 1 1] [probe 2 1 0.0275 0 0] \
            [probe 2 1 0.02125 1 1 {}]] 2 1 0 0.04 0.015} message] \
        [string match {*printed no phase before*} $message]
} -result {1 1 1 1}

test search-confirmed {a confirming probe that held ends its side} -body {
    inject::check_search [list [probe 2 1 0.018 1 1]] 2 1 0 0.018 0.018 1
} -result 1

test search-confirm-lost {a confirming probe that was lost is bisected below it} -body {
    inject::check_search [list [probe 1 1 0.01 0 1] [probe 1 1 0.005 1 1] [probe 1 1 0.0075 0 0]] 1 1 0 0.01 0.01 1
} -result 2

test search-after-confirmed {a probe after a confirming probe that held fails} -body {
    inject::check_search [list [probe 2 1 0.018 1 1] [probe 2 1 0.029 1 0]] 2 1 0 0.018 0.018 1
} -returnCodes error -match glob -result {*follows a confirming probe*}

test side-confirmed {a confirming side that held once has no lost bound} -body {
    inject::side_range [list [probe 2 1 0.018 1 1]] 2 1 0.018 1
} -result {0.018 {}}

test side-unconfirmed {the same side in a bisection fails: its edge is beyond the bracket} -body {
    inject::side_range [list [probe 2 1 0.018 1 1]] 2 1 0.018
} -returnCodes error -match glob -result {*every run held*}

test judge-settled-scatter {a settled ring whose last step is scatter above the one before holds} -body {
    # transistor run at tt, both pulses, -1.5%, entered a quarter period out
    dict get [inject::judge_lock {0.249837 0.396503 0.295214 0.333488 0.332762 0.333937} 0.01] held
} -result 1

test judge-floor {a growing step just over the settled floor is lost, just under it holds} -body {
    list [dict get [inject::judge_lock {0.3 0.3 0.3015 0.3036} 0.01] held] \
        [dict get [inject::judge_lock {0.3 0.3 0.3015 0.3034} 0.01] held]
} -result {0 1}

test judge-continued {a continued probe of three phases: settling holds, a steady slip is lost} -body {
    list [dict get [inject::judge_lock {0.30 0.32 0.325} 0.01] held] \
        [dict get [inject::judge_lock {0.30 0.308 0.316} 0.01] held] \
        [dict get [inject::judge_lock {0.30 0.292 0.284} 0.01] held]
} -result {1 0 0}

test records-before {the phases before the pulses are read with their run} -body {
    set pairs [linsert [run_pairs 2 1 0.015 {0.3 0.31 0.312} 1] 4 {lock_before 0.2} {lock_before 0.21}]
    lassign [inject::lock_records $pairs] runs edges
    dict get [lindex $runs 0] befores
} -result {0.2 0.21}

test records-fresh {a probe's start is read with it} -body {
    set pairs [linsert [run_pairs 2 1 0.015 {0.3 0.31 0.312} 1] 3 {lock_fresh 0}]
    lassign [inject::lock_records $pairs] runs edges
    dict get [lindex $runs 0] fresh
} -result 0

# deck

test deck-entry {a held probe hands on the phase read ahead of its edge, not the one after} -body {
    set inject::top [file join $here .. circuits isovane.spice]
    set lines [split [inject::deck 0.01 {dual minus 5 0 0.04 0.015 0}] \n]
    set at [lsearch -exact $lines {  if locked > 0}]
    set held [join [lrange $lines $at [expr {$at + 3}]] " "]
    list [string match {*let start_now = entry*} $held] \
        [expr {[lsearch -exact $lines {    meas tran before when v(s1p)=v(s1n) rise=1 td=$&ahead}] > 0}] \
        [expr {[lsearch -exact $lines {    let ahead = now - 1.1 * free_period}] > 0}]
} -result {1 1 1}

test deck-cycles {a new transient lasts five reference cycles and a continued probe two} -body {
    set lines [split [inject::deck 0.01 {dual minus 5 0 0.04 0.015 0}] \n]
    lsort -unique [lsearch -all -inline -regexp $lines {^\s+let cycles_now = \d}]
} -result {{    let cycles_now = 2} {    let cycles_now = 5}}

# phase response

test response-known {a run with a known step at each phase returns it, net of the drift} -body {
    # ring 1% fast at N = 8 drifts -0.08 of a period a cycle; the pulse pulls 0.05 back at phases
    # below a quarter and 0.10 back above
    set phases {0.10}
    for {set index 0} {$index < 12} {incr index} {
        set phase [lindex $phases end]
        set half [expr {2 * $phase - floor(2 * $phase)}]
        set pull [expr {$half < 0.5 ? 0.05 : 0.10}]
        set next [expr {$phase - 0.08 + $pull}]
        lappend phases [expr {$next - floor($next)}]
    }
    set runs [list [dict create pulses 2 side 1 detuning 0.01 phases $phases held 0]]
    set response [inject::phase_response $runs 2 8 2]
    lmap value $response {format %.3f $value}
} -result {0.050 0.100}

test response-sign {a ring slow by 1% with no pulse effect reads zero} -body {
    set runs [list [dict create pulses 1 side -1 detuning -0.01 phases [slipping 0.1 0.08 10] held 0]]
    expr {abs([lindex [inject::phase_response $runs 1 8 1] 0]) < 1e-12}
} -result 1

# log values

test values-garbled {an unreadable value fails} -body {
    inject::values "replica_stage_ps = 2x08\n"
} -returnCodes error -match glob -result {*unreadable*}

test values-missing {a value that was never printed fails} -body {
    inject::one [inject::values "free_mhz = 800\n"] replica_stage_ps
} -returnCodes error -match glob -result {*printed no replica_stage_ps*}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
