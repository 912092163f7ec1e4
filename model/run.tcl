#!/usr/bin/env tclsh
set root [pwd]
source [file join $root model model.tcl]
source [file join $root model fit.tcl]
source [file join $root model figures.tcl]

# Outside signoff it runs at tt on the circuits, in build/model/run.
if {![info exists env(SIGNOFF_DIR)]} {
    fit::standalone $root [file join $root build model run]
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "run.tcl: $name is not set"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set corner_temperature $env(SIGNOFF_TEMP)
set fit::header $env(SIGNOFF_HEADER)
set fit::netlist $env(SIGNOFF_NETLIST)
set fit::top [file join $root circuits isovane.spice]
set fit::vdd $env(SIGNOFF_VDD)
set fit::temperature $corner_temperature
set model::vdd $env(SIGNOFF_VDD)
set fref $model::fref
set cpu 0.0

proc report {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# block fits on transistors
set fitted [fit::corner $folder $corner_temperature]
set cpu [expr {$cpu + [dict get $fitted cpu]}]
report fit_cpu_s [dict get $fitted cpu] %.0f
dict for {name value} [dict get $fitted figures] {
    report $name $value
}
set law [dict get $fitted law]
set parameters [dict get $fitted parameters]

# the model with the logic on Verilator
set built [model::build $root $folder verilator]
set cpu [expr {$cpu + [dict get $built build_cpu]}]
report build_cpu_s [dict get $built build_cpu] %.0f

# temperature ramp from -40 to 125 C in 2 ms at each ratio, from presets at -40 C with the trim searched in lock
set ramp_start 3e-6
set ramp_end [expr {$ramp_start + 2e-3}]
set worst 0.0
set held 1
foreach ratio {6 7 8} {
    if {[catch {fit::codes $law [expr {$ratio * $fref}] -40} codes]} {
        puts stderr "run.tcl: N = $ratio: $codes"
        set held 0
        continue
    }
    lassign $codes band fine
    set fine [expr {int(round($fine))}]
    set settings [dict merge $built [dict create stop [expr {$ramp_end + 0.5e-6}] parameters $parameters \
        inputs [model::presets $band $fine 16 $ratio 1] \
        temperature "pwl(0 -40 $ramp_start -40 $ramp_end 125 [expr {$ramp_end + 1e-6}] 125)" \
        control [figures::ramp_control $ramp_start $ramp_end]]]
    set run [model::ngspice $folder ramp$ratio [model::deck "isovane model: temperature ramp at N = $ratio" $settings]]
    set cpu [expr {$cpu + [dict get $run cpu]}]
    report ramp${ratio}_cpu_s [dict get $run cpu] %.0f
    report ramp${ratio}_points [dict get $run points] %d
    set result [figures::ramp [model::values [dict get $run log]] $ramp_start]
    report ramp${ratio}_band $band %d
    report ramp${ratio}_fine $fine %d
    dict for {name value} $result {
        report ramp${ratio}_$name $value
    }
    if {![dict get $result held]} {
        set held 0
    }
    set worst [expr {max($worst, [dict get $result detuning_pct])}]
}
if {$held} {
    report ramp_detuning_pct $worst
} else {
    puts stderr "run.tcl: lock fell during a ramp, so ramp_detuning_pct is not printed"
}

# standby: 1 ms asleep with a 10 C shift, wake and relock, then back
set shift [expr {$corner_temperature + 10 > 125 ? -10 : 10}]
if {[catch {fit::codes $law [expr {8 * $fref}] $corner_temperature} codes]} {
    puts stderr "run.tcl: standby: $codes, so relock_cycles is not printed"
    set codes {}
}
if {[dict get $fitted wake_problem] ne ""} {
    puts stderr "run.tcl: standby: the wake fit failed ([dict get $fitted wake_problem]), so relock_cycles is not printed"
    set codes {}
}
if {[llength $codes]} {
    lassign $codes band fine
    set plan [figures::relock_plan $corner_temperature $shift]

    # the pull is applied at each edge, as the transistor ring takes it: averaged, the phase trails the code by a
    # continuous decay and the first reversal of the slew comes late
    set settings [dict merge $built [dict create stop [dict get $plan stop] parameters [dict merge $parameters {sampled 1}] \
        inputs [dict merge [model::presets $band [expr {int(round($fine))}] 16 8 1] [dict create sleep_req [dict get $plan sleep_req]]] \
        temperature [dict get $plan temperature] control [dict get $plan control]]]
    set run [model::ngspice $folder relock [model::deck "isovane model: standby and relock" $settings]]
    set cpu [expr {$cpu + [dict get $run cpu]}]
    report relock_cpu_s [dict get $run cpu] %.0f
    report relock_points [dict get $run points] %d
    # a loop that does not lock again is a result, printed as no figure; a measure that did not run fails the bench
    if {[catch {figures::relock [model::values [dict get $run log]] $plan $fref} relock]} {
        if {![regexp {^(no lock after wake|the loop was not locked|lock stayed high)} $relock]} {
            puts stderr "run.tcl: $relock"
            exit 1
        }
        puts stderr "run.tcl: $relock, so relock_cycles is not printed"
    } else {
        dict for {name value} $relock {
            report $name $value
        }
    }
}

# noise budget, at the slow corner where the specification judges jitter
set budget [file join $root model noise_budget.py]
if {![file exists $budget]} {
    puts stderr "run.tcl: model/noise_budget.py is missing"
    exit 1
}
if {$corner eq "ss"} {
    set begin [clock milliseconds]
    set timer [expr {[file executable /usr/bin/time] ? [list /usr/bin/time -f "noise_cpu_seconds = %U %S"] : {}}]
    if {[catch {exec {*}$timer python3 $budget --corner $corner --out [file join $folder noise] 2>@1} output]} {
        puts stderr "run.tcl: the noise budget failed: $output"
        exit 1
    }
    set noise_seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    regexp {noise_cpu_seconds = ([0-9.]+) ([0-9.]+)} $output -> user system
    if {[info exists user]} {
        set noise_seconds [expr {$user + $system}]
    }
    set cpu [expr {$cpu + $noise_seconds}]
    report noise_cpu_s $noise_seconds %.0f
    if {![regexp -line {^\s*jitter_ps\s*=\s*([-+0-9.eE]+)\s*$} $output -> jitter]} {
        puts stderr "run.tcl: the noise budget printed no jitter_ps"
        exit 1
    }
    report jitter_ps $jitter
}
report model_seconds $cpu %.0f
