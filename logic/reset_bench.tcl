#!/usr/bin/env tclsh
# usage: tclsh logic/reset_bench.tcl FOLDER
# the reset test in Icarus; prints the most outputs found unknown after reset

set logic [file dirname [file normalize [info script]]]
set build [file normalize [lindex $argv 0]]
if {$build eq ""} {
    puts stderr "reset_bench: give a build folder"
    exit 2
}
file mkdir $build
set image [file join $build test_reset.vvp]
set sources [lsort [glob -directory $logic isovane_*.sv]]
exec iverilog -g2012 -I [file join $logic tests] -s test_reset -o $image {*}$sources [file join $logic tests test_reset.sv] 2>@1
catch {exec vvp -n $image 2>@1} output
set handle [open [file join $build test_reset.log] w]
puts $handle $output
close $handle
if {![regexp -line {^unknown_outputs = (\d+)$} $output line]} {
    puts stderr "reset_bench: the reset test printed no count of unknown outputs"
    exit 1
}
puts $line
