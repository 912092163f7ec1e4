#!/usr/bin/env tclsh
set root [pwd]
source [file join $root scripts skew.tcl]

# usage: tclsh benches/skew.tcl ?CASES?
# CASES is all (the default) or corner (N = 8 at the corner's own temperature only).
# Outside signoff it runs at tt on the schematics, in build/skew.
set scope [expr {[llength $argv] ? [lindex $argv 0] : "all"}]
if {$scope ni {all corner}} {
    puts stderr "skew.tcl: unknown cases '$scope'"
    exit 2
}
if {![info exists env(SIGNOFF_DIR)]} {
    set folder [file join $root build skew]
    file mkdir $folder
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n.temp 27\n.param vdd=1.8"
    close $handle
    set netlist [file join $folder cells.spice]
    set handle [open $netlist w]
    foreach block {ref_buffer bias fine_dac ring_core pulse_gen det_delay aligner divider bbpd phase_buffer} {
        set source [open [file join $root circuits $block.spice]]
        puts $handle [read $source]
        close $source
    }
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $handle
    array set env [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_VDD 1.8 \
                       SIGNOFF_CORNER tt SIGNOFF_TEMP 27 SPICE_USERINIT_DIR $folder]
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "skew.tcl: $name is not set"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set top [file join $root circuits isovane.spice]
set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)

# the corner's own temperature with N = 8, 7 and 6; at tt also -40 and 125 C with the trim frozen
set runs [list [list main "" [list [dict create name n8 ratio 8]]]]
if {$env(SIGNOFF_CORNER) eq "tt" && $scope eq "all"} {
    set runs [list [list main "" [list [dict create name n8 ratio 8] [dict create name n7 ratio 7] \
                                         [dict create name n6 ratio 6]]] \
                  [list cold -40 [list [dict create name n8 ratio 8]]] \
                  [list hot 125 [list [dict create name n8 ratio 8]]]]
}

set cpu 0.0
set results {}
if {[catch {
    foreach run $runs {
        lassign $run label run_temp cases
        set deck [skew::deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $top $vdd $run_temp $cases]
        set log [skew::ngspice $folder skew_$label $deck]
        set values [skew::values $log]
        set cpu [expr {$cpu + [skew::need $values cpu_seconds]}]
        set index 0
        foreach case $cases {
            dict set results $label [dict get $case name] [skew::case_figures $values $index [dict get $case ratio]]
            incr index
        }
    }
} message]} {
    puts stderr "skew.tcl: $message"
    exit 1
}

set main [dict get $results main n8]
dict with main {}
puts "trim = $code"
puts "skew_ps = [format %.2f $searched]"
puts "skew_abs_ps = [format %.2f [expr {abs($searched)}]]"
puts "start_skew_ps = [format %.2f $measured]"
puts "start_early = $early"
puts "trim_step_ps = [format %.2f $step]"
puts "trim_residual_ps = [format %.2f $residual]"
puts "band = $band"
puts "fine = [format %.0f $fine]"
foreach ratio {7 6} {
    if {[dict exists $results main n$ratio]} {
        set other [dict get $results main n$ratio]
        puts "n${ratio}_trim = [dict get $other code]"
        puts "n${ratio}_skew_ps = [format %.2f [dict get $other searched]]"
        puts "n${ratio}_skew_abs_ps = [format %.2f [expr {abs([dict get $other searched])}]]"
        puts "n${ratio}_start_skew_ps = [format %.2f [dict get $other measured]]"
    }
}
if {[dict exists $results cold]} {
    set frozen {}
    foreach label {cold hot} {
        set case [dict get $results $label n8]
        lappend frozen [skew::skew_at [dict get $case table] $skew::start_code [dict get $case measured] $code]
    }
    lassign $frozen cold hot
    puts "cold_skew_ps = [format %.2f $cold]"
    puts "hot_skew_ps = [format %.2f $hot]"
    puts "drift_ps = [format %.2f [expr {abs([skew::larger_change $searched $cold $hot])}]]"
    puts "temperature_slope_ps_per_c = [format %.4f [expr {($hot - $cold) / 165.0}]]"
}
puts "cpu_s = [format %.0f $cpu]"
