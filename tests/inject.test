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

# starting points

set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] inject_test_[pid]]
file mkdir $scratch
proc read_case {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

test start-read {every starting point is read in order, without branch currents} -body {
    set points [inject::start_points [read_case inject_start_physical.log]]
    list [llength $points] [dict get [lindex $points 0] xrxa.fb] [dict get [lindex $points 1] xrxa.fb] \
        [dict exists [lindex $points 0] vsupply#branch] [dict size [lindex $points 1]]
} -result {2 0.694 0.286 0 8}

test start-physical {a physical start passes the check} -body {
    inject::check_starts [read_case inject_start_physical.log] 2 1.8 0.3
} -result 2

test start-stuck {the receiver's second solution, fb at 74 V and a1 below ground, fails} -body {
    inject::check_starts [read_case inject_start_stuck.log] 2 1.8 0.3
} -returnCodes error -match glob -result {transient 2 starts with 2 nodes outside the supply: xrxa.fb at 74.1 V, xrxa.a1 at -1.43 V}

test start-count {a transient without its starting point fails} -body {
    inject::check_starts [read_case inject_start_physical.log] 3 1.8 0.3
} -returnCodes error -match glob -result {*holds 2 starting points, not the 3*}

test start-garbled {an unreadable row fails} -body {
    inject::start_points [read_case inject_start_garbled.log]
} -returnCodes error -match glob -result {*unreadable row*0.6x4*}

test start-truncated {a log that ends inside a table fails} -body {
    set text [read_case inject_start_physical.log]
    inject::start_points [string range $text 0 [string first "xring.vrail" $text]]
} -returnCodes error -match glob -result {*unreadable row*}

test start-headless {a table without its header fails} -body {
    inject::start_points "Initial Transient Solution\n---\n\nvdd 1.8\n"
} -returnCodes error -match glob -result {*no header*}

test outside-order {the furthest node comes first, in both orders of the input} -body {
    set point [dict create a 0.9 b -0.5 c 2.2 d 74.0]
    list [inject::outside_supply $point 1.8 0.3] \
        [inject::outside_supply [dict create d 74.0 c 2.2 b -0.5 a 0.9] 1.8 0.3]
} -result {{{d 74.0} {b -0.5} {c 2.2}} {{d 74.0} {b -0.5} {c 2.2}}}

test outside-margin {the margin holds either side of the supply, and the supply is the corner's} -body {
    list [inject::outside_supply [dict create low -0.29 high 2.09] 1.8 0.3] \
        [inject::outside_supply [dict create low -0.31 high 2.11] 1.8 0.3] \
        [inject::outside_supply [dict create high 2.0] 1.71 0.3] \
        [inject::outside_supply [dict create high 2.0] 1.89 0.3]
} -result {{} {{low -0.31} {high 2.11}} {} {}}

test outside-rail {a node 0.3 V over a 1.71 V supply fails where it passes at 1.89 V} -body {
    list [inject::outside_supply [dict create node 2.05] 1.71 0.3] [inject::outside_supply [dict create node 2.05] 1.89 0.3]
} -result {{{node 2.05}} {}}

# phase response

test sample-known {a crossing 300 ps ahead of the edge and a step of a tenth of a period late} -body {
    lmap value [inject::response_sample 300 [expr {5 * 1250 + 125}] 1250] {format %.4f $value}
} -result {0.7600 0.1000}

test sample-whole {values printed without a decimal point are not divided as integers} -body {
    list [format %.4f [inject::lead_phase 300 1250]] [lmap value [inject::response_sample 300 6375 1250] {format %.4f $value}]
} -result {0.7600 {0.7600 0.1000}}

test sample-advance {a step that advances the ring is negative} -body {
    lmap value [inject::response_sample 1000 [expr {5 * 1250 - 250}] 1250] {format %.4f $value}
} -result {0.2000 -0.2000}

test sample-garbled {a missing or unreadable value fails} -body {
    list [catch {inject::response_sample 300 {} 1250} message] [string match {*span is not a number*} $message] \
        [catch {inject::response_sample 3x0 6000 1250} message] [string match {*lead is not a number*} $message]
} -result {1 1 1 1}

test sample-order {a crossing after the edge or a span within the pulses fails} -body {
    list [catch {inject::response_sample -20 6000 1250}] [catch {inject::response_sample 1600 6000 1250}] \
        [catch {inject::response_sample 300 2000 1250}]
} -result {1 1 1}

set response {{0.10 0.20} {0.30 -0.16} {0.45 0.05} {0.70 -0.02}}

test extremes-known {largest advance and delay, each positive} -body {
    list [inject::extremes $response] [inject::extremes [lreverse $response]]
} -result {{0.16 0.2} {0.16 0.2}}

# a pulse that resets the ring: a descending branch of slope -1 over most of the half period, both halves
# sampled, and a steep rise back
set branch {}
foreach half {0.0 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.43} {
    lappend branch [list [expr {$half + (int($half * 20) % 2) * 0.5}] [expr {0.2 - $half}]]
}
lappend branch {0.475 0.1}

test stable-known {a branch of slope -1 is stable from its largest delay to its largest advance} -body {
    lmap value [inject::stable_extremes $branch] {format %.3f $value}
} -result {0.230 0.200}

test stable-cusp {a step beyond a chord steeper than -2 is not a lock point, in both orders} -body {
    set cusp [linsert $branch end {0.45 -0.30}]
    list [lmap value [inject::stable_extremes $cusp] {format %.3f $value}] \
        [lmap value [inject::stable_extremes [lreverse $cusp]] {format %.3f $value}] \
        [lmap value [inject::extremes $cusp] {format %.3f $value}]
} -result {{0.230 0.200} {0.230 0.200} {0.300 0.200}}

test stable-close {two samples closer than the chord gap do not split the range with their scatter} -body {
    set close [linsert $branch end {0.1001 0.0978}]
    lmap value [inject::stable_extremes $close] {format %.3f $value}
} -result {0.230 0.200}

test stable-steep {a response that falls only faster than -2 has no stable lock point} -body {
    inject::stable_extremes {{0.05 -0.2} {0.25 0.0} {0.45 0.2}}
} -returnCodes error -match glob -result {*no stable lock point*}

# the deck's own scan, in ngspice's control language, against the figure's
proc control_scan {samples wanted} {
    global scratch
    set lines [list "inject control scan" "vsource a 0 1" "rload a 0 1k" ".control" "op"]
    foreach name {sample_mode sample_phase sample_half sample_step sorted_half sorted_step sorted_phase} {
        lappend lines "let $name = vector(64) * 0"
    }
    lappend lines "let sorted_count = vector(3) * 0"
    set index 0
    foreach sample $samples {
        lassign $sample phase step
        lappend lines "let last_sample = $index" "let sample_mode\[$index\] = 2" "let sample_phase\[$index\] = $phase" \
            "let sample_half\[$index\] = [expr {(2 * $phase - floor(2 * $phase)) / 2}]" \
            "let sample_step\[$index\] = $step" {*}[inject::insert_lines]
        incr index
    }
    lappend lines "let mode_now = 2" "let wanted = $wanted" {*}[inject::range_lines] \
        "echo \"advance = \$&advance_value\"" "echo \"delay = \$&delay_value\"" \
        "echo \"nearest = \$&nearest_phase\"" ".endc" ".end"
    set deck [file join $scratch control_scan.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set pairs [inject::values [exec ngspice -b $deck 2>@1]]
    return [lmap name {advance delay nearest} {format %.3f [inject::one $pairs $name]}]
}

test control-scan {the deck's scan finds the same stable range, and the entry nearest a step} -body {
    set cusp [linsert $branch end {0.45 -0.30} {0.1001 0.0978}]
    list [control_scan $cusp -0.12] [control_scan [lreverse $cusp] 0.13]
} -result {{0.230 0.200 0.300} {0.230 0.200 0.550}}

test range-known {a slow ring takes the advance over N and a fast one the delay; the smaller is the figure} -body {
    lmap value [inject::lock_range $branch 8] {format %.5f $value}
} -result {0.02875 0.02500 0.02500}

test range-other-side {with the response mirrored, the sides trade and the figure is the same} -body {
    set mirrored [lmap sample $branch {list [expr {1.0 - [lindex $sample 0]}] [expr {-[lindex $sample 1]}]}]
    lmap value [inject::lock_range $mirrored 8] {format %.5f $value}
} -result {0.02500 0.02875 0.02500}

test range-short {a response of one sample fails} -body {
    inject::lock_range {{0.1 0.2}} 8
} -returnCodes error -match glob -result {*at least 2 samples*}

test half-period {phases fold onto the half period and sort} -body {
    lmap sample [inject::half_period {{0.80 0.1} {0.25 0.2} {0.55 -0.1}}] {format "%.2f %.1f" {*}$sample}
} -result {{0.05 -0.1} {0.25 0.2} {0.30 0.1}}

# fine DAC output

test dac-known {current at the rail voltage and resistance across the sweep} -body {
    set pairs {{dac_voltage 1.15} {dac_current 0.0018} {dac_voltage 1.10} {dac_current 0.00182} {dac_voltage 1.20}
        {dac_current 0.00178}}
    lmap value [inject::dac_output $pairs] {format %.5g $value}
} -result {0.0018 2500}

test dac-rising {an output that rises with its voltage fails} -body {
    inject::dac_output {{dac_voltage 1.15} {dac_current 0.0018} {dac_voltage 1.10} {dac_current 0.00178}
        {dac_voltage 1.20} {dac_current 0.00182}}
} -returnCodes error -match glob -result {*does not fall*}

test dac-missing {a sweep with a point missing fails} -body {
    inject::dac_output {{dac_voltage 1.15} {dac_current 0.0018} {dac_voltage 1.10} {dac_current 0.00182}}
} -returnCodes error -match glob -result {*not 3*}

# deck

test deck-guesses {every phase buffer's feedback node is guessed near its own level} -body {
    set inject::top [file join $here .. circuits isovane.spice]
    set lines [split [inject::deck 1.8e-3 2800] \n]
    set guess [lsearch -inline -glob $lines {.nodeset *}]
    list [llength [regexp -all -inline {v\(x\w+\.fb\)=} $guess]] [string match {*v(xrxa.fb)=0.69*} $guess] \
        [string match {*v(xph0.fb)=0.29*} $guess] [string match {*v(xph3.fb)=0.69*} $guess] \
        [string match {*v(xph2.fb)=0.49*} $guess]
} -result {14 1 1 1 1}

test deck-starts {every transient counts itself, so that each starting point is checked} -body {
    set lines [split [inject::deck 1.8e-3 2800] \n]
    list [llength [lsearch -all -regexp $lines {^\s*tran }]] [llength [lsearch -all -exact $lines {let starts = starts + 1}]]
} -result {11 11}

test deck-source {the bench source gives the DAC's current at its rail voltage} -body {
    set lines [split [inject::deck 1.8e-3 2800] \n]
    list [lsearch -inline -glob $lines {idac *}] [lsearch -inline -glob $lines {rdac *}]
} -result {{idac vdd vring dc 0.0015678571428571428} {rdac vdd vring 2800}}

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
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
