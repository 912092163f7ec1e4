#!/usr/bin/env tclsh

set logic [file dirname [file normalize [info script]]]
set build [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "build/logic"}]]
file mkdir $build

set sources [lsort [glob -directory $logic isovane_*.sv]]
set tests [lsort [glob -directory [file join $logic tests] test_*.sv]]
set failures 0

foreach test $tests {
    set name [file rootname [file tail $test]]
    set image [file join $build $name.vvp]
    set log [file join $build $name.log]

    # compile
    if {[catch {exec iverilog -g2012 -I [file join $logic tests] -s $name -o $image {*}$sources $test 2>@1} message]} {
        puts "FAIL $name: compile\n$message"
        incr failures
        continue
    }

    # run; a test passes on exit 0 and a summary with no failure
    set status [catch {exec vvp -n $image 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$status == 0 && [regexp -line {^(\d+) passed, 0 failed$} $output -> passed]} {
        puts "PASS $name: $passed checks"
    } else {
        foreach line [split $output \n] {
            if {[string match "FAIL *" $line]} {
                puts "  $line"
            }
        }
        puts "FAIL $name: see $log"
        incr failures
    }
}

puts "[expr {[llength $tests] - $failures}] passed, $failures failed"
exit [expr {$failures != 0}]
