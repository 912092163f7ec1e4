#!/usr/bin/env tclsh
set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts loopdeck.tcl]
source [file join $root model model.tcl]
source [file join $root model fit.tcl]

# usage: tclsh benches/loop.tcl MODE ?ARGUMENT?
#   transistor ?step?      the sign-off run: tuning with the phase response and a snapshot of the free ring, then
#                          the transistor run started in lock, ten tracked cycles, a T/8 reference step and ten more,
#                          compared with the model, then the settling run on the model's ring from the 1% step
#                          (step is accepted and changes nothing)
#   loop ?quarter|wrong?   the transistor run from power-up, then the settling run from a start a quarter period
#                          from a lock point, or at the wrong one, det_delay on transistors; over an hour of one core
#   whole                  the settling run with every block on transistors, about an hour of one core
#   align DELAY_NS         zero detuning with div_align delayed by the logic, first decisions after the restart
# Outside signoff it runs at tt on the schematics, in build/loop-MODE.
set mode [lindex $argv 0]
set argument [lindex $argv 1]
switch -- $mode {
    transistor {
        set start quarter
        if {$argument ni {"" step}} {
            puts stderr "loop.tcl: unknown transistor argument '$argument'"
            exit 2
        }
    }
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
set begin [clock milliseconds]

proc settle {root tune transistor run built settings ratio target zero lsb_pct} {
    global env
    set ::loopdeck::waves transistor_waves.txt
    set divided [loopdeck::divided_fit $transistor $run [dict get $tune pull phase_zero] $ratio]
    puts "settle_divided_delay_ps = [format %.1f [expr {[dict get $divided divided_delay] * 1e12}]]"
    puts "settle_divided_fit_error_ps = [format %.2f [expr {[dict get $divided fit_error] * 1e12}]]"
    puts "settle_lock_offset_ps = [format %.1f [expr {[dict get $divided lock_offset] * 1e12}]]"
    puts "settle_divided_edge_ps = [format %.1f [expr {[dict get $divided divided_edge] * 1e12}]]"
    puts "settle_tap_phase = [format %.4f [dict get $divided tap_phase]]"
    puts "settle_tap_edge_ps = [format %.1f [expr {[dict get $divided tap_edge] * 1e12}]]"
    set parameters [loopdeck::settle_parameters $tune $target]
    puts "settle_f_band0 = [format %.6g [dict get $parameters f_band0]]"
    puts "settle_fine_span = [format %.5f [dict get $parameters fine_span]]"

    # the trim starts where the transistor run left it and is searched again at the zero-detuning code
    set step_code [expr {int(round($zero + 1.0 / $lsb_pct))}]
    if {$step_code > 1023} {
        error "the 1% step needs fine code $step_code, past full scale"
    }
    dict set settings trim [dict get $transistor transistor_trim]
    dict set settings trim_search 1
    dict set settings fine_step $step_code
    dict set settings osdi [dict get $built osdi]
    dict set settings temperature [expr {[info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : 27}]
    set period [expr {1.0 / 100e6}]
    set hold 100

    # the logic's search moves the trim one code each two reference cycles, so the window holds a walk over the
    # whole range from any start
    set run [loopdeck::settle_run $settings $parameters $divided [dict get $tune snapshot state] \
                 [list [expr {80 * $period}] [expr {15 * $period}] [expr {300 * $period}] $hold]]
    set figures [loopdeck::settle_figures $run $ratio $hold]
    foreach name {search_end step_time settle_theta_before settle_shift} {
        if {[dict exists $run $name]} {
            puts "settle_run_$name = [dict get $run $name]"
        }
    }
    if {[dict get $divided fit_error] > 5e-12} {
        puts "no lock_cycles: the divided clock's fit misses a transistor cycle by more than 5 ps"
        dict set figures settle_ok 0
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
    return $figures
}

set fref 100e6
set ratio 8
set target [expr {$ratio * $fref}]
set period [expr {1.0 / $target}]

# logic, built from source for this run
set vvp [file join $env(SIGNOFF_DIR) isovane_cosim.vvp]
loopdeck::build_logic $root $vvp

# codes for 800 MHz, free running, with the injection's phase response and the snapshot at the code
set transistor_mode [expr {$mode eq "transistor"}]
set tune [loopdeck::tune $target $transistor_mode]
dict with tune {}
puts "band800 = $band"
puts "fine800 = [format %.2f $fine]"
puts "fine_lsb_pct = [format %.4f $lsb_pct]"
puts "tune_points = $points"
puts "tune_cpu_s = [format %.0f [expr {$::loopdeck::cpu_total}]]"

# the logic's presets; the trim starts at mid scale and is searched in lock with the integrator frozen
set zero [expr {int(round($fine))}]
set settings [dict create vvp $vvp band $band fine $zero trim 16 trim_search 1 \
                  ratio $ratio ratio_code 2 ref_delay 2e-9 logic_delay 0.5e-9 align_delay 0.5e-9]

# zero detuning, restart through a late div_align, on transistors
if {$mode eq "align"} {
    dict set settings trim_search 0
    dict set settings align_delay [expr {$argument * 1e-9}]
    set run [loopdeck::transistor_run $settings 10]
    dict for {name value} [loopdeck::decisions $run] {
        puts "$name = $value"
    }
    exit 0
}

# The whole loop on transistors would take over 30 minutes a corner, so two runs stand in its place (the
# specification's two-run form). The transistor run starts in lock from the tuning run's snapshot at the
# zero-detuning code, searches the trim, tracks ten cycles, and then follows a T/8 reference step for ten more.
if {$transistor_mode} {
    set response [dict get $tune response]
    foreach sample [dict get $response samples] {
        puts "response_sample: [format %.4f [lindex $sample 0]] [format %.4f [lindex $sample 1]]"
    }
    puts "response_spread = [format %.4f [dict get $response spread]]"
    puts "lock_phase = [format %.4f $lock_phase]"
    if {[info exists fit_error]} {
        puts "model pull fit failed: $fit_error"
    } else {
        puts "response_residual = [format %.4f [dict get $tune shape residual]]"
        dict for {name value} $pull {
            puts "[expr {[string match pull_* $name] ? $name : "pull_$name"}] = [format %.5g $value]"
        }
    }
    set zero $response_fine
    dict set settings fine $zero
    puts "fine_start = $zero"
    puts "free_detuning_pct = [format %.4f $free_detuning_pct]"
    puts "free_detuning_abs_pct = [format %.4f [expr {abs($free_detuning_pct)}]]"

    set tracked 10
    set step_fraction 0.125
    set step_cycles 10
    set earliest 3.0e-9
    dict set settings trim_search 0
    dict set settings trim_probe {16 31}
    dict set settings trim_weights $model::trim_weights
    set edge [loopdeck::lock_edge [dict get $snapshot crossings] [dict get $snapshot period] $lock_phase \
                  $::loopdeck::snapshot_time $earliest]
    puts "start_edge_ns = [format %.4f [expr {$edge * 1e9}]]"
    set run [loopdeck::lock_run $settings $snapshot $edge $tracked [list [expr {$step_fraction * $period}] $step_cycles]]
    foreach name {trim_probe_skew_a trim_probe_skew_b trim_probe_unit} {
        puts "${name}_ps = [format %.2f [expr {[dict get $run $name] * 1e12}]]"
    }
    puts "trim_estimate = [dict get $run trim_estimate]"
    set transistor [loopdeck::transistor_figures $run $settings $ratio]
    dict for {name value} $transistor {
        if {$name ne "step_delays_ps"} {
            puts "$name = $value"
        }
    }
    puts "step_delays_ps: [dict get $transistor step_delays_ps]"
    if {[info exists fit_error]} {
        puts "model step not run: the model's pull has no fit at this corner"
        puts "loop_cpu_s = [format %.0f $::loopdeck::cpu_total]"
        puts "loop_bench_s = [format %.0f [expr {([clock milliseconds] - $begin) / 1000.0}]]"
        exit 0
    }

    # the model's ring alone after the same step, its pull from the tuning run's phase response at this corner.
    # The model's step runs at zero detuning, and the transistor ring holds its own detuning in lock; in the phase
    # equation a detuning is a drift of N times it in each reference cycle, so it is taken off the pull's offset.
    set model_pull [dict remove $pull phase_zero]
    dict set model_pull pull_offset [expr {[dict get $model_pull pull_offset] - $ratio * [dict get $transistor step_detuning_pct] / 100.0}]
    set built [model::build $root [file join $env(SIGNOFF_DIR) model]]
    set model_step [model::step_response [file join $env(SIGNOFF_DIR) model] [dict get $built osdi] $model_pull $ratio \
                        $step_fraction $step_cycles]
    puts "model_step_delays_ps: [lmap value [dict get $model_step delay_ps] {format %.2f $value}]"
    set model_cpu [dict get $model_step cpu]
    puts "model_step_cpu_s = [format %.1f $model_cpu]"
    set error_pct [measure::step_error_pct [dict get $model_step delay_ps] [dict get $transistor step_delays_ps] \
                       [dict get $model_step step_ps]]
    if {[dict get $transistor transistor_ok]} {
        puts "model_error_pct = [format %.2f $error_pct]"
    } else {
        puts "model_error_pct_unlocked = [format %.2f $error_pct]"
    }

    # the settling run on the model's ring, fitted here, with the transistor run's divided clock and trim
    set settle [settle $root $tune $transistor $run $built $settings $ratio $target $zero $lsb_pct]
    if {[dict get $transistor transistor_ok] && [dict exists $settle settle_ok] && [dict get $settle settle_ok]} {
        puts "lock_cycles = [dict get $settle settle_lock_cycles]"
    }
    puts "loop_cpu_s = [format %.0f [expr {$::loopdeck::cpu_total + $model_cpu}]]"
    puts "loop_bench_s = [format %.0f [expr {([clock milliseconds] - $begin) / 1000.0}]]"
    exit 0
}

set tracked 16
set transistor [loopdeck::transistor_figures [loopdeck::transistor_run $settings $tracked] $settings $ratio]
dict for {name value} $transistor {
    puts "$name = $value"
}
set trim [dict get $transistor transistor_trim]

# preset 1% high, the transistor run's trim
set fine_preset [expr {int(round($fine + 1.0 / $lsb_pct))}]
if {$fine_preset > 1023} {
    puts stderr "loop.tcl: the 1% preset needs fine code $fine_preset, past full scale"
    exit 1
}
dict set settings fine $fine_preset
dict set settings trim $trim
dict set settings trim_search 0
set hold 100
set limit 100

# every block on transistors from the quarter-period start
if {$mode eq "whole"} {
    set ::loopdeck::waves whole_prerun_waves.txt
    set pre [loopdeck::prerun $settings]
    dict set settings ref_delay [expr {2e-9 + [loopdeck::start_shift $pre $period 0.25]}]
    set ::loopdeck::waves whole_waves.txt
    set cycles [expr {[dict get $pre inject_cycle] + $limit + $hold + 4}]
    dict for {name value} [loopdeck::judge [loopdeck::closed_loop $settings $cycles $hold] $settings $tune $hold $ratio whole] {
        puts "$name = $value"
    }
    exit 0
}

# settling run: the oscillator and the divider behavioural, fitted to this corner's tuning run, with the tap
# buffer's and the divider's delays from the transistor run; det_delay stays on transistors
set delays [dict create phase_buffer [dict get $transistor tap_buffer_ps] divider [dict get $transistor divider_delay_ps]]
set fit [loopdeck::fit_oscillator $root $tune $delays]
puts "fit_span = [format %.4f [dict get $fit span]]"
set ::loopdeck::netlist [loopdeck::settling_netlist $root [dict get $fit ibase] [dict get $fit span] $delays]
set ::loopdeck::waves settling_prerun_waves.txt
set pre [loopdeck::prerun $settings]

# the fit's run starts at its codes, the prerun at the logic's; refit the current where the prerun's
# free-running frequency at the preset misses the tuning run's line by more than 0.1%
set wanted_mhz [expr {[dict get $tune low_mhz] + [dict get $tune slope_mhz] * ($fine_preset - 256)}]
set found_mhz [expr {1e-6 / [dict get $pre period]}]
puts "settle_prerun_mhz = [format %.2f $found_mhz]"
if {abs($found_mhz / $wanted_mhz - 1) > 0.001} {
    dict set fit ibase [expr {[dict get $fit ibase] * $wanted_mhz / $found_mhz}]
    set ::loopdeck::netlist [loopdeck::settling_netlist $root [dict get $fit ibase] [dict get $fit span] $delays]
    set pre [loopdeck::prerun $settings]
    puts "settle_refit_mhz = [format %.2f [expr {1e-6 / [dict get $pre period]}]]"
}
set wanted [expr {$start eq "quarter" ? 0.25 : 0.5}]
set shift [loopdeck::start_shift $pre $period $wanted]
puts "settle_start_phase = [format %.4f [dict get $pre phase]]"
puts "settle_ref_shift_ps = [format %.1f [expr {$shift * 1e12}]]"
dict set settings ref_delay [expr {2e-9 + $shift}]

set ::loopdeck::waves settling_waves.txt
set cycles [expr {[dict get $pre inject_cycle] + $limit + $hold + 4}]
set settle [loopdeck::judge [loopdeck::closed_loop $settings $cycles $hold] $settings $tune $hold $ratio]
dict for {name value} $settle {
    puts "$name = $value"
}
if {[dict exists $settle settle_detuning_pct]} {
    puts "settle_detuning_abs_pct = [format %.3f [expr {abs([dict get $settle settle_detuning_pct])}]]"
}

# lock stands only where the transistors count right and correct the right way and the settling run held lock
if {[dict get $transistor transistor_ok] && [dict exists $settle settle_ok] && [dict get $settle settle_ok]} {
    puts "lock_cycles = [dict get $settle settle_lock_cycles]"
}
puts "loop_bench_s = [format %.0f [expr {([clock milliseconds] - $begin) / 1000.0}]]"
