#!/usr/bin/env tclsh
set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts inject.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "inject.tcl: $name is not set; run it through signoff sim"
        exit 2
    }
}
set inject::folder $env(SIGNOFF_DIR)
set inject::header $env(SIGNOFF_HEADER)
set inject::netlist $env(SIGNOFF_NETLIST)
set inject::top [file join $root circuits isovane.spice]
set inject::vdd $env(SIGNOFF_VDD)

# the last phase step of a locked run must be under 1% of a ring period and shrinking
set tolerance 0.01
set ratio 8

proc fail {message} {
    puts stderr "inject.tcl: $message"
    exit 1
}

# CPU of this process and of the simulators it waited for, in seconds
proc cpu_seconds {} {
    set handle [open /proc/self/stat]
    set text [read $handle]
    close $handle
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 1}] end]]]
    return [expr {([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

set begin [clock milliseconds]
if {[catch {
    set dac_pairs [inject::values [inject::ngspice dac [inject::dac_deck]]]
    lassign [inject::dac_output $dac_pairs] dac_current dac_resistance
    set log [inject::ngspice inject [inject::deck $dac_current $dac_resistance]]
    set pairs [inject::values $log]
} message]} {
    fail $message
}
puts "dac_current_ma = [format %.4f [expr {1e3 * $dac_current}]]"
puts "dac_resistance_kohm = [format %.3f [expr {1e-3 * $dac_resistance}]]"

# every transient must start inside the supply
if {[catch {
    if {[inject::one $pairs bench_faults] != 0} {
        error "[inject::one $pairs bench_faults] ring crossings were missing or out of place"
    }
    set starts [inject::check_starts $log [expr {int([inject::one $pairs bench_starts])}] $inject::vdd \
        $inject::start_margin]
} message]} {
    fail $message
}
puts "start_points = $starts"

# replicas against a ring stage
set ratios [inject::all $pairs replica_ratio]
set stages [inject::all $pairs replica_stage_ps]
set delays_a [inject::all $pairs replica_delay_a_ps]
set delays_b [inject::all $pairs replica_delay_b_ps]
set offsets [inject::all $pairs replica_follower_offset_mv]
set droops [inject::all $pairs replica_follower_droop_mv]
set frequencies [inject::all $pairs replica_ring_mhz]
foreach list [list $stages $delays_a $delays_b $offsets $droops $frequencies] {
    if {[llength $list] != [llength $ratios] || [llength $ratios] != 3} {
        fail "the replica runs printed [llength $ratios] ratios and [llength $list] values"
    }
}
set errors {}
foreach n $ratios stage $stages a $delays_a b $delays_b offset $offsets droop $droops mhz $frequencies {
    set n [expr {int($n)}]
    set error_a [expr {$a - $stage}]
    set error_b [expr {$b - $stage}]
    lappend errors $error_a $error_b
    puts "ring_mhz_$n = [format %.2f $mhz]"
    puts "stage_ps_$n = [format %.2f $stage]"
    puts "replica_a_ps_$n = [format %.2f $error_a]"
    puts "replica_b_ps_$n = [format %.2f $error_b]"
    puts "follower_offset_mv_$n = [format %.2f $offset]"
    puts "follower_droop_mv_$n = [format %.2f $droop]"
}
puts "replica_worst_ps = [format %.2f [expr {abs([lindex [measure::worst $errors] 0])}]]"

# phase response of each mode; the crossing ahead of each edge is the one after the pulses of the edge
# before, and the first locked run's entry follows the last sample
set period [expr {double([inject::one $pairs free_period_ps])}]
puts "free_mhz = [format %.2f [inject::one $pairs free_mhz]]"
set modes [inject::all $pairs response_mode]
set leads [inject::all $pairs response_lead_ps]
set spans [inject::all $pairs response_span_ps]
set periods [inject::all $pairs response_period_ps]
if {[llength $leads] != [llength $modes] || [llength $spans] != [llength $modes] \
        || [llength $periods] != [llength $modes] || [llength $modes] < 4} {
    fail "the phase response printed [llength $modes] modes, [llength $leads] leads and [llength $spans] spans"
}
set samples [dict create 1 {} 2 {}]
set settle 0.0
if {[catch {
    foreach mode $modes lead $leads span $spans last $periods {
        dict lappend samples [expr {int($mode)}] [inject::response_sample $lead $span $period]
        set settle [expr {max($settle, abs($last - $period))}]
    }
    lassign [inject::lock_range [dict get $samples 2] $ratio] dual_slow dual_fast dual
    lassign [inject::lock_range [dict get $samples 1] $ratio] single_slow single_fast single
} message]} {
    fail $message
}
puts "response_samples_dual = [llength [dict get $samples 2]]"
puts "response_samples_single = [llength [dict get $samples 1]]"
puts "response_settle_ps = [format %.2f $settle]"
foreach name {dual single} mode {2 1} {
    set index 0
    foreach sample [inject::half_period [dict get $samples $mode]] {
        lassign $sample half step
        puts "response_${name}_phase_$index = [format %.4f $half]"
        puts "response_${name}_step_ps_$index = [format %.2f [expr {$step * $period}]]"
        incr index
    }
}
foreach name {dual_slow dual_fast single_slow single_fast} {
    puts "lock_${name}_pct = [format %.3f [expr {100 * [set $name]}]]"
}
puts "lock_single_pct = [format %.3f [expr {100 * $single}]]"

# locked runs at plus and minus the confirming detuning
set sides [inject::all $pairs confirm_side]
set confirm_leads [inject::all $pairs confirm_lead_ps]
set count $inject::confirm_edges
if {$sides ne {1 -1} || [llength $confirm_leads] != 2 * $count} {
    fail "the locked runs printed sides {$sides} with [llength $confirm_leads] edges"
}
set confirmed 1
foreach side $sides first [list 0 $count] {
    set phases [lmap lead [lrange $confirm_leads $first [expr {$first + $count - 1}]] {
        inject::lead_phase $lead $period
    }]
    set verdict [inject::judge_lock $phases $tolerance]
    set name [expr {$side > 0 ? "fast" : "slow"}]
    puts "confirm_${name}_step = [format %.5f [dict get $verdict step]]"
    puts "confirm_${name}_held = [dict get $verdict held]"
    puts stderr "inject.tcl: locked run at [expr {$side * 100 * $inject::confirm}]%: phases [join [lmap phase $phases {format %.4f $phase}] {, }]"
    if {![dict get $verdict held]} {
        set confirmed 0
    }
}

# the figures stand only where both locked runs held
if {$confirmed} {
    puts "lock_range_pct = [format %.3f [expr {100 * $dual}]]"
    if {$single > 0} {
        puts "dual_gain = [format %.3f [expr {$dual / $single}]]"
    }
} else {
    puts stderr "inject.tcl: a locked run at [expr {100 * $inject::confirm}]% detuning was lost, so no lock range is given"
}

puts "wall_s = [format %.1f [expr {([clock milliseconds] - $begin) / 1000.0}]]"
puts "cpu_s = [format %.1f [cpu_seconds]]"
