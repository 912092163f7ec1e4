#!/usr/bin/env tclsh
set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts loopdeck.tcl]

# usage: tclsh benches/loop.tcl MODE ?ARGUMENT?
#   loop ?quarter|wrong?   the closed loop from a start a quarter period from a lock point, or at the wrong one
#   whole                  the settling run with every block on transistors, about an hour of one core
#   align DELAY_NS         zero detuning with div_align delayed by the logic, first decisions after the restart
# Outside signoff it runs at tt on the schematics, in build/loop-MODE.
set mode [lindex $argv 0]
set argument [lindex $argv 1]
switch -- $mode {
    loop {
        set start [expr {$argument eq "" ? "quarter" : $argument}]
        if {$start ni {quarter wrong}} {
            puts stderr "loop.tcl: unknown start '$start'"
            exit 2
        }
    }
    whole {
        set start quarter
    }
    align {
        if {![string is double -strict $argument] || $argument <= 0} {
            puts stderr "loop.tcl: align needs a delay in ns"
            exit 2
        }
    }
    default {
        puts stderr "loop.tcl: unknown mode '$mode'"
        exit 2
    }
}
if {![info exists env(SIGNOFF_DIR)]} {
    loopdeck::standalone $root [file join $root build loop-$mode[string map {. p} $argument]]
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "loop.tcl: $name is not set"
        exit 2
    }
}

set ::loopdeck::folder $env(SIGNOFF_DIR)
set ::loopdeck::header $env(SIGNOFF_HEADER)
set ::loopdeck::netlist $env(SIGNOFF_NETLIST)
set ::loopdeck::top [file join $root circuits isovane.spice]
set ::loopdeck::vdd $env(SIGNOFF_VDD)

set fref 100e6
set ratio 8
set target [expr {$ratio * $fref}]
set period [expr {1.0 / $target}]

# logic, built from source for this run
set vvp [file join $env(SIGNOFF_DIR) isovane_cosim.vvp]
loopdeck::build_logic $root $vvp

# codes for 800 MHz, free running
set tune [loopdeck::tune $target]
dict with tune {}
puts "band800 = $band"
puts "fine800 = [format %.2f $fine]"
puts "fine_lsb_pct = [format %.4f $lsb_pct]"
puts "tune_points = $points"

# preset 1% high
set fine_preset [expr {int(round($fine + 1.0 / $lsb_pct))}]
if {$fine_preset > 511} {
    puts stderr "loop.tcl: the 1% preset needs fine code $fine_preset, past full scale"
    exit 1
}
set settings [dict create vvp $vvp band $band fine $fine_preset trim 8 ratio $ratio ratio_code 2 \
                  ref_delay 2e-9 logic_delay 0.5e-9 align_delay 0.5e-9]

# zero detuning, restart through a late div_align, on transistors
if {$mode eq "align"} {
    dict set settings fine [expr {int(round($fine))}]
    dict set settings align_delay [expr {$argument * 1e-9}]
    set run [loopdeck::transistor_run $settings]
    dict for {name value} [loopdeck::decisions $run] {
        puts "$name = $value"
    }
    exit 0
}

# the whole loop on transistors from the quarter-period start
if {$mode eq "whole"} {
    set ::loopdeck::waves whole_prerun_waves.txt
    set pre [loopdeck::prerun $settings]
    dict set settings ref_delay [expr {2e-9 + [loopdeck::start_shift $pre $period 0.25]}]
    dict set settings trim [loopdeck::trim_for_zero_skew $pre $tune 8]
    puts "whole_trim = [dict get $settings trim]"
    set ::loopdeck::waves whole_waves.txt
    set cycles [expr {[dict get $pre inject_cycle] + 204}]
    dict for {name value} [loopdeck::judge [loopdeck::closed_loop $settings $cycles 100] $settings $tune 100 $ratio whole] {
        puts "$name = $value"
    }
    exit 0
}

# the whole loop on transistors would take over 30 minutes a corner, so two runs stand in its place
# (the specification's two-run form): ten reference cycles on transistors alone, then the settling run
# with the oscillator and the divider behavioural, fitted to this corner's tuning run

# ten cycles on transistors
set transistor [loopdeck::transistor_figures [loopdeck::transistor_run $settings] $settings $tune $ratio]
dict for {name value} $transistor {
    puts "$name = $value"
}

# settling run
set fit [loopdeck::fit_oscillator $root $tune]
puts "fit_span = [format %.4f [dict get $fit span]]"
set ::loopdeck::netlist [loopdeck::settling_netlist $root [dict get $fit ibase] [dict get $fit span]]
set ::loopdeck::waves settling_prerun_waves.txt
set pre [loopdeck::prerun $settings]

# the fit's run starts at its codes, the prerun at the logic's; refit the current where the prerun's
# free-running frequency at the preset misses the tuning run's line by more than 0.1%
set wanted_mhz [expr {[dict get $tune low_mhz] + [dict get $tune slope_mhz] * ($fine_preset - 128)}]
set found_mhz [expr {1e-6 / [dict get $pre period]}]
puts "settle_prerun_mhz = [format %.2f $found_mhz]"
if {abs($found_mhz / $wanted_mhz - 1) > 0.001} {
    dict set fit ibase [expr {[dict get $fit ibase] * $wanted_mhz / $found_mhz}]
    set ::loopdeck::netlist [loopdeck::settling_netlist $root [dict get $fit ibase] [dict get $fit span]]
    set pre [loopdeck::prerun $settings]
    puts "settle_refit_mhz = [format %.2f [expr {1e-6 / [dict get $pre period]}]]"
}
set wanted [expr {$start eq "quarter" ? 0.25 : 0.5}]
set shift [loopdeck::start_shift $pre $period $wanted]
puts "settle_start_phase = [format %.4f [dict get $pre phase]]"
puts "settle_ref_shift_ps = [format %.1f [expr {$shift * 1e12}]]"
puts "settle_prerun_skew_ps = [format %.1f [expr {[dict get $pre skew] * 1e12}]]"
dict set settings ref_delay [expr {2e-9 + $shift}]
dict set settings trim [loopdeck::trim_for_zero_skew $pre $tune 8]
puts "settle_trim = [dict get $settings trim]"

set hold 100
set limit 100
set ::loopdeck::waves settling_waves.txt
set cycles [expr {[dict get $pre inject_cycle] + $limit + $hold + 4}]
set settle [loopdeck::judge [loopdeck::closed_loop $settings $cycles $hold] $settings $tune $hold $ratio]
dict for {name value} $settle {
    puts "$name = $value"
}

# lock stands only where the transistors count right and correct the right way and the settling run held lock
if {[dict get $transistor transistor_ok] && [dict exists $settle settle_ok] && [dict get $settle settle_ok]} {
    puts "lock_cycles = [dict get $settle settle_lock_cycles]"
}
