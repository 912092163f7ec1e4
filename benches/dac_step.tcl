#!/usr/bin/env tclsh
set root [pwd]
source [file join $root scripts measure.tcl]

namespace eval dac_step {
    variable tests_run 0
    variable tests_failed 0
}

# phase kick of a code step

# Least-squares line through edge times against their index: {intercept period}.
proc dac_step::fit {indices edges} {
    measure::check_numbers fit indices $indices 2
    measure::check_numbers fit edges $edges 2
    if {[llength $indices] != [llength $edges]} {
        measure::fail fit "[llength $indices] indices but [llength $edges] edges"
    }
    set count [llength $edges]
    set mean_index 0.0
    set mean_edge 0.0
    foreach index $indices edge $edges {
        set mean_index [expr {$mean_index + $index / double($count)}]
        set mean_edge [expr {$mean_edge + $edge / double($count)}]
    }
    set spread 0.0
    set product 0.0
    foreach index $indices edge $edges {
        set spread [expr {$spread + ($index - $mean_index) ** 2}]
        set product [expr {$product + ($index - $mean_index) * ($edge - $mean_edge)}]
    }
    set period [expr {$product / $spread}]
    return [list [expr {$mean_edge - $period * $mean_index}] $period]
}

# The edges before the step and those after it has settled each give a line, from two edges or more. The kick is the later line less
# the earlier one at the step's instant, so a pure change of frequency reads zero and a late edge reads positive.
# Returns {kick period_before period_after} in seconds.
proc dac_step::kick {edges step before settle after} {
    measure::check_numbers kick edges $edges 8
    measure::check_ascending kick edges $edges
    foreach name {step before settle after} {
        measure::check_number kick $name [set $name]
    }
    if {$before <= 0 || $settle < 0 || $after <= 0} {
        measure::fail kick "windows must be positive: before $before, settle $settle, after $after"
    }
    if {[lindex $edges 0] > $step - $before || [lindex $edges end] < $step + $settle + $after} {
        measure::fail kick "edges \[[lindex $edges 0], [lindex $edges end]\] do not cover the windows around $step"
    }
    set early_index {}
    set early {}
    set late_index {}
    set late {}
    set index 0
    foreach edge $edges {
        if {$edge >= $step - $before && $edge < $step} {
            lappend early_index $index
            lappend early $edge
        } elseif {$edge >= $step + $settle && $edge <= $step + $settle + $after} {
            lappend late_index $index
            lappend late $edge
        }
        incr index
    }
    if {[llength $early] < 2 || [llength $late] < 2} {
        measure::fail kick "[llength $early] edges before and [llength $late] after the step at $step, 2 each needed"
    }
    lassign [fit $early_index $early] early_start early_period
    lassign [fit $late_index $late] late_start late_period
    set position [expr {($step - $early_start) / $early_period}]
    set shift [expr {$late_start + $late_period * $position - $step}]
    return [list $shift $early_period $late_period]
}

# self-test

proc dac_step::expect {name script expected tolerance} {
    variable tests_run
    variable tests_failed
    incr tests_run
    if {[catch {uplevel 1 $script} result]} {
        incr tests_failed
        puts "FAIL $name: $result"
        return
    }
    foreach value $result wanted $expected {
        if {![string is double -strict $value] || abs($value - $wanted) > $tolerance} {
            incr tests_failed
            puts "FAIL $name: got $result, expected $expected"
            return
        }
    }
}

proc dac_step::expect_error {name script} {
    variable tests_run
    variable tests_failed
    incr tests_run
    if {![catch {uplevel 1 $script} result]} {
        incr tests_failed
        puts "FAIL $name: no error, got $result"
    }
}

# edges of a ring at period_before that jumps by shift at step and runs at period_after from there
proc dac_step::synthetic {start period_before step shift period_after count} {
    set edges {}
    set time $start
    for {set index 0} {$index < $count} {incr index} {
        lappend edges $time
        if {$time < $step && $time + $period_before >= $step} {
            set left [expr {$step - $time}]
            set time [expr {$step + $shift + ($period_before - $left) * $period_after / $period_before}]
        } elseif {$time < $step} {
            set time [expr {$time + $period_before}]
        } else {
            set time [expr {$time + $period_after}]
        }
    }
    return $edges
}

proc dac_step::self_test {} {
    variable tests_run
    variable tests_failed
    set period 1.25e-9
    set faster [expr {$period / 1.00054}]

    expect "line through exact edges" {fit {0 1 2 3} {1e-9 2e-9 3e-9 4e-9}} {1e-9 1e-9} 1e-18
    expect "pure frequency step reads zero" {
        lrange [kick [synthetic 0 $period 10.3e-9 0 $faster 30] 10.3e-9 6e-9 2e-9 6e-9] 0 0
    } {0} 1e-16
    expect "late jump of 3 ps reads +3 ps" {
        lrange [kick [synthetic 0 $period 10.3e-9 3e-12 $faster 30] 10.3e-9 6e-9 2e-9 6e-9] 0 0
    } {3e-12} 1e-16
    expect "early jump of 6 ps reads -6 ps" {
        lrange [kick [synthetic 0 $period 10.3e-9 -6e-12 $period 30] 10.3e-9 6e-9 2e-9 6e-9] 0 0
    } {-6e-12} 1e-16
    expect "periods on either side" {
        lrange [kick [synthetic 0 $period 10.3e-9 1e-12 $faster 30] 10.3e-9 6e-9 2e-9 6e-9] 1 2
    } [list $period $faster] 1e-18
    expect "worst of +2 and -3 ps" {lindex [measure::worst {2e-12 -3e-12}] 0} {-3e-12} 1e-18
    expect "worst of -3 and +2 ps" {lindex [measure::worst {-3e-12 2e-12}] 0} {-3e-12} 1e-18
    expect_error "garbled edge" {kick [lreplace [synthetic 0 $period 10.3e-9 0 $period 30] 4 4 x] 10.3e-9 6e-9 2e-9 6e-9}
    expect_error "too few edges" {kick {1e-9 2e-9 3e-9} 2.5e-9 1e-9 0 1e-9}
    expect_error "one edge before the step" {kick [synthetic 0 $period 10.3e-9 0 $period 30] 10.3e-9 1.2e-9 2e-9 6e-9}
    expect "two edges a side read the jump" {
        lrange [kick [synthetic 0 $period 10.3e-9 2e-12 $faster 30] 10.3e-9 2.6e-9 2e-9 2.6e-9] 0 0
    } {2e-12} 1e-16
    expect_error "step outside the edges" {kick [synthetic 0 $period 10.3e-9 0 $period 30] 60e-9 6e-9 2e-9 6e-9}
    expect_error "edges out of order" {kick [lreverse [synthetic 0 $period 10.3e-9 0 $period 30]] 10.3e-9 6e-9 2e-9 6e-9}
    expect_error "missing data file" {measure::read_wrdata /nonexistent/dac_step.txt}

    puts "dac_step: [expr {$tests_run - $tests_failed}] passed, $tests_failed failed"
    return [expr {$tests_failed == 0}]
}

if {[lindex $argv 0] eq "test"} {
    exit [expr {[dac_step::self_test] ? 0 : 1}]
}

# bench

# Outside signoff the run is at tt on the schematics, in build/dac_step.
if {![info exists env(SIGNOFF_DIR)]} {
    set folder [file join $root build dac_step]
    file mkdir $folder
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n.temp 27\n.param vdd=1.8"
    close $handle
    set netlist [file join $folder cells.spice]
    set handle [open $netlist w]
    foreach block {bias fine_dac ring_core phase_buffer} {
        set source [open [file join $root circuits $block.spice]]
        puts $handle [read $source]
        close $source
    }
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $handle
    array set env [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_VDD 1.8 \
                       SPICE_USERINIT_DIR $folder]
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "dac_step.tcl: $name is not set"
        exit 2
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]
set vdd $env(SIGNOFF_VDD)

# Codes across the major carry both ways, and the two-step carry that the loop once made. The band puts the
# ring near 800 MHz at tt. The fine mirror settles within 3 ns of a step.
set band 8
set codes {511 512 511 512 510}
set first_step 6e-9
set spacing 7e-9
set before 4e-9
set settle 3e-9
set after 4e-9
set edge 60e-12
set stop [expr {$first_step + ([llength $codes] - 2) * $spacing + $settle + $after + 1.5e-9}]

# A code bit is driven like a logic output: a source with a real edge into a minimum inverter, so the pin sees
# the inverter's impedance.
set lines [list "fine DAC code steps across the major carry" \
               ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\"" \
               "vdd vddr 0 {vdd}" "vbuffer vddb 0 {vdd}" "vss vss 0 0" "vsleep sleep 0 0" "vinj inj 0 0" \
               "vref_p ref_p 0 0" "vref_n ref_n 0 {vdd}"]
for {set bit 0} {$bit < 5} {incr bit} {
    lappend lines "vb$bit b$bit 0 [expr {($band >> $bit) & 1 ? $vdd : 0}]"
}
for {set bit 0} {$bit < 10} {incr bit} {
    set level [expr {([lindex $codes 0] >> $bit) & 1}]
    set points [list 0 [expr {$level ? 0 : $vdd}]]
    for {set index 1} {$index < [llength $codes]} {incr index} {
        set next [expr {([lindex $codes $index] >> $bit) & 1}]
        if {$next != $level} {
            set time [expr {$first_step + ($index - 1) * $spacing}]
            lappend points [format %.4g [expr {$time - $edge / 2}]] [expr {$level ? 0 : $vdd}] \
                [format %.4g [expr {$time + $edge / 2}]] [expr {$next ? 0 : $vdd}]
            set level $next
        }
    }
    lappend lines "vcode$bit code$bit 0 pwl([join $points])" \
        "xdrvp$bit f$bit code$bit vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1" \
        "xdrvn$bit f$bit code$bit vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=1 m=1" \
        "cf$bit f$bit vss 3f"
}
lappend lines \
    "xbias vddr vss sleep vbn bias" \
    "xdac vddr vss vbn sleep f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 vring fine_dac" \
    "xring vddr vss vring vbn sleep b0 b1 b2 b3 b4 inj inj ref_p ref_n repa_p repa_n repb_p repb_n s1p s1n s2p s2n s3p s3n ring_core"
set index 0
foreach {name plus minus} {ph0 s1p s1n ph1 s2n s2p ph2 s3p s3n ph3 s1n s1p ph4 s2p s2n ph5 s3n s3p} {
    lappend lines "x$name vddb vss $plus $minus sleep $name phase_buffer" "c$name $name vss 20f" \
        "xtap$index vddb vss $plus $minus sleep tap$index phase_buffer" "ctap$index tap$index vss 5f"
    incr index
}
lappend lines \
    ".ic v(s1p)=0 v(s1n)=1.1 v(s2p)=1.1 v(s2n)=0 v(s3p)=0.55 v(s3n)=0.55" \
    ".control" "set num_threads=1" "option noinit" "save v(ph0) v(f9)" \
    "tran 10p [format %.4g $stop]" \
    "wrdata [file join $folder dac_step.txt] v(ph0) v(f9)" \
    ".endc" ".end"
set deck [file join $folder dac_step.sp]
set handle [open $deck w]
puts $handle [join $lines \n]
close $handle

set log [file join $folder dac_step.log]
file delete -force [file join $folder dac_step.txt]
set begin [clock milliseconds]
set here [pwd]
cd $folder
set failed [catch {exec ngspice -b $deck >& $log} message]
cd $here
set handle [open $log]
set output [read $handle]
close $handle
if {$failed} {
    puts stderr "dac_step.tcl: ngspice failed: [string range $message 0 300]; see $log"
    exit 1
}
foreach line [split $output \n] {
    if {[regexp {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small|interrupted due to error} $line]} {
        puts stderr "dac_step.tcl: [string trim $line]; see $log"
        exit 1
    }
}

# edges and steps
if {[catch {
    set data [measure::read_wrdata [file join $folder dac_step.txt] {v(ph0) v(f9)}]
    set times [dict get $data time]
    set half [expr {$vdd / 2}]
    set edges [measure::crossings $times [dict get $data v(ph0)] $half rise]
    set steps [lsort -real [concat [measure::crossings $times [dict get $data v(f9)] $half rise] \
                                [measure::crossings $times [dict get $data v(f9)] $half fall]]]
    if {[llength $steps] != [llength $codes] - 1} {
        error "f9 switched [llength $steps] times, [expr {[llength $codes] - 1}] expected"
    }
    set kicks {}
    for {set index 1} {$index < [llength $codes]} {incr index} {
        set from [lindex $codes [expr {$index - 1}]]
        set to [lindex $codes $index]
        lassign [dac_step::kick $edges [lindex $steps [expr {$index - 1}]] $before $settle $after] shift early late
        set change [expr {100 * ($early / $late - 1)}]
        puts "kick_${from}_${to}_ps = [format %.3f [expr {$shift * 1e12}]]"
        puts "frequency_change_${from}_${to}_pct = [format %.4f $change]"
        # a step that moved the frequency the wrong way, or by more than ten LSB, did not switch the DAC as coded
        set lsb [expr {$change / ($to - $from)}]
        if {$lsb <= 0 || $lsb > 0.3} {
            error "step $from to $to changed the frequency by $change%, not $to-$from LSB"
        }
        lappend kicks $shift
    }
    set frequency [expr {1e-6 / [lindex [dac_step::fit {0 1 2} [lrange $edges end-2 end]] 1]}]
} message]} {
    puts stderr "dac_step.tcl: $message"
    exit 1
}
puts "f_mhz = [format %.2f $frequency]"
puts "kick_ps = [format %.3f [expr {abs([lindex [measure::worst $kicks] 0]) * 1e12}]]"
puts "cpu_s = [format %.1f [expr {([clock milliseconds] - $begin) / 1000.0}]]"
