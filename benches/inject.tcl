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

# the last phase step of a probe must be under 1% of a ring period and shrinking
set tolerance 0.01
set ratio 8

# Each search: mode, side, probes, bracket, first probe and confirm. The ring-slow side, the narrower
# one at every corner so far, is searched first, and both pulses are first probed there at the
# specification's 1.5%. The other side is probed once at what the first side held and is searched only
# if that probe is lost, because the figure is the smaller side. Pulse 1 alone is bracketed by the
# detuning that both pulses lost. The argument dual leaves pulse 1 alone out (no dual_gain), single leaves
# both pulses out (no lock_range_pct), and replicas leaves the lock range out.
set dual {dual minus 5 0 0.04 0.015 0 dual plus 4 0 dual_minus dual_minus 1}
set single {single minus 5 0 dual_minus "" 0 single plus 4 0 single_minus single_minus 1}
switch -- [lindex $argv 0] {
    dual {set searches $dual}
    single {set searches [lreplace $single 4 4 0.04]}
    replicas {set searches {}}
    "" {set searches [concat $dual $single]}
    default {
        puts stderr "inject.tcl: unknown argument [lindex $argv 0]"
        exit 2
    }
}

set begin [clock milliseconds]
set log [inject::ngspice inject [inject::deck $tolerance $searches]]
set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
set pairs [inject::values $log]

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
        puts stderr "inject.tcl: the replica runs printed [llength $ratios] ratios and [llength $list] values"
        exit 1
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

if {[llength $searches] == 0} {
    exit 0
}

# lock range at 800 MHz
set free_mhz [inject::one $pairs free_mhz]
puts "free_mhz = [format %.2f $free_mhz]"
lassign [inject::lock_records $pairs] runs edges
foreach run $runs {
    set verdict [inject::judge_lock [dict get $run phases] $tolerance]
    if {[dict get $verdict held] != [dict get $run held]} {
        puts stderr "inject.tcl: the deck and the script judge the run at [dict get $run detuning] apart"
        exit 1
    }
}
set ranges {}
set transients 0
foreach {name side steps low high first confirm} $searches {
    set pulses [expr {$name eq "dual" ? 2 : 1}]
    set sign [expr {$side eq "plus" ? 1 : -1}]
    foreach bound {high first} key {lost held} {
        if {[regexp {^([a-z]+)_([a-z]+)$} [set $bound] -> mode word]} {
            set $bound [dict get $ranges $mode ${word}_$key]
        }
    }
    if {$confirm} {
        set high $first
    }
    incr transients [inject::check_search $runs $pulses $sign $low $high $first $confirm]
    lassign [inject::side_range $runs $pulses $sign $high $confirm] held lost
    dict set ranges $name $side $held
    dict set ranges $name ${side}_held $held
    dict set ranges $name ${side}_lost $lost
    puts "lock_${name}_${side}_pct = [format %.3f [expr {100 * $held}]]"
    if {$lost ne ""} {
        puts "lock_${name}_${side}_lost_pct = [format %.3f [expr {100 * $lost}]]"
    }
}
if {[dict exists $ranges dual]} {
    set dual [expr {100 * min([dict get $ranges dual plus], [dict get $ranges dual minus])}]
    puts "lock_range_pct = [format %.3f $dual]"
}
if {[dict exists $ranges single]} {
    set single [expr {100 * min([dict get $ranges single plus], [dict get $ranges single minus])}]
    puts "lock_single_pct = [format %.3f $single]"
    if {[dict exists $ranges dual] && $single > 0} {
        puts "dual_gain = [format %.3f [expr {$dual / $single}]]"
    }
}

# phase response, in ps, sixteen bins of the half period
set period_ps [expr {1e6 / $free_mhz}]
foreach name [lsort -unique [lmap {name side steps low high first confirm} $searches {set name}]] {
    set pulses [expr {$name eq "dual" ? 2 : 1}]
    set bin 0
    foreach step [inject::phase_response $runs $pulses $ratio 16] {
        if {$step ne ""} {
            puts "phase_step_${name}_ps_$bin = [format %.2f [expr {$step * $period_ps}]]"
        }
        incr bin
    }
}

set points 0
regexp {Transient timepoints\s*=\s*(\d+)} $log -> points
puts "lock_runs = [llength $runs]"
puts "lock_transients = $transients"
puts "wall_s = [format %.1f $seconds]"
