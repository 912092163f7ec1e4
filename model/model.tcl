namespace eval model {
    variable vdd 1.8
    variable fref 100e6

    # det_delay's trim loads in units, bit 0 first, read from its schematic when this file is sourced
    variable trim_weights {}
    variable circuits [file join [file dirname [file dirname [file normalize [info script]]]] circuits]

    # delay of one trim unit at tt: the pulse bench's range over the 28 units of code 31 (56.7 ps, schematic).
    # Its printed mean step, 1.83 ps, is that range over 31 codes and is not a unit
    variable trim_unit 2.025e-12

    # parameters before any fit: a ring near the transistors' tt tuning, for decks that need no fit
    variable defaults {
        f_band0 1.05e9 band_slope 0.06 fine_span 0.27 temp_linear 0 temp_square 0 frequency_scale 1
        pull_offset 0 pull_sin1 0.06 pull_steepness 0 pull_shift 0 single_share 0.6
        skew_slope 0
        wake_delay 10e-9 wake_step 0.3 wake_tau 20e-9 wake_offset 0 wake_release 0 wake_offset_tau 2e-6
        phase_start 0.2 count_start 3
    }

    # wrapper inputs in the order of to_logic, and outputs in the order of from_logic
    variable logic_inputs {ref_clk rst_n early pol div_out sleep_req wr addr0 addr1 addr2 addr3
        wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 use_presets
        band_preset0 band_preset1 band_preset2 band_preset3 band_preset4
        fine_preset0 fine_preset1 fine_preset2 fine_preset3 fine_preset4 fine_preset5 fine_preset6 fine_preset7
        fine_preset8 trim_preset0 trim_preset1 trim_preset2 trim_preset3 trim_preset4 ratio_preset0 ratio_preset1
        trim_search fine_preset9}
    variable logic_outputs {band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
        inj_en inj2_en div_sel0 div_sel1 div_invert div_align det_trim0 det_trim1 det_trim2 det_trim3 det_trim4
        sleep lock cal_fail rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 fine9}
}

# the model's trim parameters for a weight list and a unit, with the detector's zero at code 16 at 27 C.
# Every weight must be at most one more than the sum below it, else the sequencer's search from the top
# leaves loads it cannot reach
proc model::trim_parameters {{weights {}} {unit {}}} {
    variable trim_weights
    variable trim_unit
    if {$weights eq {}} {
        set weights $trim_weights
    }
    if {$unit eq {}} {
        set unit $trim_unit
    }
    if {![string is list $weights] || [llength $weights] != 5} {
        error "model::trim_parameters: \"$weights\" is not a list of five trim weights"
    }
    if {![string is double -strict $unit] || $unit <= 0 || $unit > 1e-10} {
        error "model::trim_parameters: trim unit \"$unit\" is not a delay between 0 and 100 ps"
    }
    set parameters [dict create skew_trim_unit $unit]
    set below 0
    set bit 0
    foreach weight $weights {
        if {![string is integer -strict $weight] || $weight < 1} {
            error "model::trim_parameters: weight \"$weight\" of bit $bit is not a positive integer"
        }
        if {$weight > $below + 1} {
            error "model::trim_parameters: weight $weight of bit $bit leaves a gap above the $below units below it"
        }
        dict set parameters trim_weight$bit $weight
        incr below $weight
        incr bit
    }
    dict set parameters skew_offset [expr {-[trim_units 16 $weights] * $unit}]
    return $parameters
}

# the trim capacitors' multipliers in det_delay's schematic (xc0 to xc4 from trim_node to trim0 to trim4)
proc model::circuit_trim_weights {path} {
    if {![file exists $path]} {
        error "model::circuit_trim_weights: no $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set weights {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set found [regexp -all -inline -line "^xc$bit\\s+trim_node\\s+trim$bit\\s+\\S+.*\\smult=(\\d+)\\s" "$text "]
        if {[llength $found] != 2} {
            error "model::circuit_trim_weights: $path holds [expr {[llength $found] / 2}] trim capacitors of bit $bit, not 1"
        }
        lappend weights [lindex $found 1]
    }
    return $weights
}

set model::trim_weights [model::circuit_trim_weights [file join $model::circuits det_delay.spice]]

# load of a trim code in units
proc model::trim_units {code {weights {}}} {
    variable trim_weights
    if {$weights eq {}} {
        set weights $trim_weights
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "model::trim_units: code \"$code\" is outside 0 to 31"
    }
    set total 0
    foreach weight $weights level [bits $code 5] {
        incr total [expr {$level * $weight}]
    }
    return $total
}

# detector skew that a trim code adds, s
proc model::trim_skew {code {weights {}} {unit {}}} {
    set parameters [trim_parameters $weights $unit]
    set weights [lmap bit {0 1 2 3 4} {dict get $parameters trim_weight$bit}]
    return [expr {[trim_units $code $weights] * [dict get $parameters skew_trim_unit]}]
}

proc model::bits {value count} {
    set result {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# the Verilog-A ring and the logic, compiled from source into the run folder. The logic is built for Icarus
# (vvp) or, with simulator verilator, as a d_cosim library (library)
proc model::build {root folder {simulator icarus}} {
    file mkdir $folder
    set osdi [file join $folder isovane_ring.osdi]
    if {[catch {exec openvaf [file join $root model isovane_ring.va] -o $osdi 2>@1} message]} {
        error "openvaf failed: $message"
    }
    set sources [lsort [glob -directory [file join $root logic] isovane_*.sv]]
    switch -- $simulator {
        icarus {
            set vvp [file join $folder isovane_cosim.vvp]
            if {[catch {exec iverilog -g2012 -s isovane_cosim -o $vvp {*}$sources 2>@1} message]} {
                error "iverilog failed: $message"
            }
            return [dict create osdi $osdi vvp $vvp]
        }
        verilator {
            return [dict merge [dict create osdi $osdi] [verilate $root $folder $sources]]
        }
        default {
            error "model::build: simulator \"$simulator\" is neither icarus nor verilator"
        }
    }
}

# the logic as a Verilator library for d_cosim, built by ngspice's vlnggen script in the folder
proc model::verilate {root folder sources} {
    set script [vlnggen]
    set wrapper [file join $root logic isovane_vlng.v]
    set library [file join $folder isovane_vlng.so]
    file delete -force $library [file join $folder isovane_vlng_obj_dir]
    set log [file join $folder verilator.log]
    set timer [expr {[file executable /usr/bin/time] ? [list /usr/bin/time -f "build_cpu_seconds = %U %S"] : {}}]
    set here [pwd]
    cd $folder
    set begin [clock milliseconds]

    # --x-initial-edge, else Verilator applies the reset one clock late
    set failed [catch {exec {*}$timer ngspice -b -- $script -Wno-ASCRANGE -Wno-fatal --x-initial-edge \
        --top-module isovane_vlng $wrapper {*}$sources >& $log} message]
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    cd $here
    set handle [open $log]
    set output [read $handle]
    close $handle

    # vlnggen quits with status 0 after a failed step, so the library itself is the test
    if {$failed || ![file exists $library] || [regexp -line {^%Error} $output]} {
        error "the Verilator build failed; see $log"
    }
    if {[regexp {build_cpu_seconds = ([0-9.]+) ([0-9.]+)} $output -> user system]} {
        set seconds [expr {$user + $system}]
    }
    return [dict create library $library build_cpu $seconds]
}

# vlnggen from ngspice's installed share/ngspice/scripts folder
proc model::vlnggen {} {
    set binary [auto_execok ngspice]
    if {$binary eq ""} {
        error "ngspice is not on the path"
    }
    set prefix [file dirname [file dirname [file normalize [lindex $binary 0]]]]
    set script [file join $prefix share ngspice scripts vlnggen]
    if {![file exists $script]} {
        error "ngspice's vlnggen script is not at $script"
    }
    return $script
}

# ngspice in batch mode in the folder; an error line or a bad exit fails the run. cpu is user and system
# time of the process and its threads (the logic runs in one), or the wall time where /usr/bin/time is absent
proc model::ngspice {folder name text} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set here [pwd]
    cd $folder
    set begin [clock milliseconds]
    set timer [expr {[file executable /usr/bin/time] ? [list /usr/bin/time -f "ngspice_cpu_seconds = %U %S"] : {}}]
    set failed [catch {exec {*}$timer ngspice -b $deck >& $log} message]
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    cd $here
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$failed} {
        error "ngspice $name failed: [string range $message 0 300]; see $log"
    }
    foreach line [split $output \n] {
        # a measure that finds nothing leaves its value cleared, and the caller judges it
        if {[regexp {^\s*Error: measure|failed!$} $line]} {
            continue
        }
        # Icarus cannot step back when ngspice rejects a step (doc/notes/cosim-time-reversal.md)
        if {[regexp {^\s*Error: time reversal \([^)]*\) in Icarus Shim VPI!\s*$} $line]} {
            continue
        }
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small|interrupted due to error} $line]} {
            error "ngspice $name: [string trim $line]; see $log"
        }
    }
    set points 0
    regexp {Transient timepoints = (\d+)} $output -> points
    set cpu $seconds
    if {[regexp {ngspice_cpu_seconds = ([0-9.]+) ([0-9.]+)} $output -> user system]} {
        set cpu [expr {$user + $system}]
    }
    return [dict create log $output seconds $seconds points $points cpu $cpu]
}

# name = value lines, the last of each name kept
proc model::values {log} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

set model::defaults [dict merge $model::defaults [model::trim_parameters]]

proc model::require {values names what} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$what printed no $name"
        }
        if {![fit::is_number [dict get $values $name]]} {
            error "$what printed $name = [dict get $values $name], not a number"
        }
    }
}

# the model deck: the ring model and the logic through d_cosim.
# settings: osdi, vvp or library (from model::build), stop, and optionally parameters (of the model), inputs
# (logic input name to a level in volts or a source such as pwl(...)), temperature and ref_delay (levels or
# sources, in C and ns), step (the largest time step), saved, control (lines run after the transient), rdata
# (1 bridges rdata out)
proc model::deck {title settings} {
    variable vdd
    variable fref
    variable defaults
    variable logic_inputs
    variable logic_outputs
    set half [expr {$vdd / 2.0}]
    set parameters [dict merge $defaults [expr {[dict exists $settings parameters] ? [dict get $settings parameters] : {}}]]
    set inputs [dict create rst_n "pwl(0 0 20n 0 20.1n $vdd)" use_presets $vdd trim_search 0 sleep_req 0]
    foreach name [lrange $logic_inputs 1 end] {
        if {$name ni {ref_clk early pol div_out} && ![dict exists $inputs $name]} {
            dict set inputs $name 0
        }
    }
    if {[dict exists $settings inputs]} {
        set inputs [dict merge $inputs [dict get $settings inputs]]
    }

    # div_out is tied low unless the logic must count: each of its edges costs the solver time points
    set counting [expr {[dict exists $settings count] && [dict get $settings count]}]
    if {!$counting} {
        dict set inputs div_out 0
    }
    set temperature [expr {[dict exists $settings temperature] ? [dict get $settings temperature] : 27}]
    set delay [expr {[dict exists $settings ref_delay] ? [dict get $settings ref_delay] : 0}]
    set step [expr {[dict exists $settings step] ? [dict get $settings step] : "5n"}]

    set lines [list $title "vref_delay ref_delay 0 $delay" "vtemp temp 0 $temperature"]

    # ring model
    set model_line ".model isovane_ring_model isovane_ring vdd=$vdd fref=$fref"
    dict for {name value} $parameters {
        append model_line " $name=$value"
    }
    lappend lines "nring ref_delay temp sleep inj_en inj2_en band0 band1 band2 band3 band4" \
        "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 div_sel0 div_sel1 div_invert div_align" \
        "+ det_trim0 det_trim1 det_trim2 det_trim3 det_trim4 ref_clk early pol div_out phase detuning isovane_ring_model" \
        $model_line

    # logic: the adc_bridge needs in_low = in_high, else a slow input passes through x and clocks twice.
    # Inputs held at a level are tied digitally, because every bridge is evaluated at each time point.
    # The outputs change 2.5 ns after the reference edge and ramp for 2.45 ns, so the solver, which restarts
    # from a tenth of its last step at each breakpoint, has recovered by the falling edge.
    lappend lines \
        ".model logic_in adc_bridge(in_low=$half in_high=$half rise_delay=20p fall_delay=20p)" \
        ".model logic_clock adc_bridge(in_low=$half in_high=$half rise_delay=100p fall_delay=100p)" \
        ".model logic_out dac_bridge(out_low=0 out_high=$vdd out_undef=$half t_rise=2.45n t_fall=2.45n)" \
        ".model logic_high d_pullup(load=1f)" ".model logic_low d_pulldown(load=1f)" \
        [cosim_model $settings]
    set digital {}
    foreach name $logic_inputs {
        set value [expr {[dict exists $inputs $name] ? [dict get $inputs $name] : ""}]
        if {[string is double -strict $value]} {
            lappend lines "a$name d_$name [expr {$value > $half ? "logic_high" : "logic_low"}]"
        } else {
            if {$value ne ""} {
                lappend lines "v$name $name 0 $value"
            }
            lappend lines "a$name \[$name\] \[d_$name\] [expr {$name eq "ref_clk" ? "logic_clock" : "logic_in"}]"
        }
        lappend digital d_$name
    }
    # one dac_bridge instance for every output: separate instances cost a quarter more CPU a time point
    set outputs {}
    set bridged [expr {[dict exists $settings rdata] && [dict get $settings rdata] ? $logic_outputs
                       : [lsearch -all -inline -not -glob $logic_outputs rdata*]}]
    foreach name $logic_outputs {
        lappend outputs d_$name
    }
    lappend lines "adac \[[join [lmap name $bridged {string cat d_$name}]]\] \[[join $bridged]\] logic_out"
    # the Verilator wrapper pads each direction with one spare node
    if {[dict exists $settings library]} {
        lappend lines "aspare_in d_spare_in logic_low"
        lappend digital d_spare_in
        lappend outputs d_spare_out
    }
    lappend lines "alogic \[[join $digital]\] \[[join $outputs]\] logic"

    set saved [expr {[dict exists $settings saved] ? [dict get $settings saved] : {v(phase) v(detuning) v(lock)}}]
    lappend lines ".option xtrtol=7" ".save [join $saved]" ".control" "set num_threads=1" \
        "pre_osdi [dict get $settings osdi]" \
        "tran 0.1n [dict get $settings stop] 0 $step uic"
    if {[dict exists $settings control]} {
        lappend lines {*}[dict get $settings control]
    }
    lappend lines "rusage tranpoints" ".endc" ".end"
    return [join $lines \n]
}

# the d_cosim model of the logic: the Verilator library when the settings name one, else Icarus on the vvp file
proc model::cosim_model {settings} {
    if {[dict exists $settings library]} {
        return ".model logic d_cosim simulation=\"[dict get $settings library]\" delay=2.5n"
    }
    return ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"[dict get $settings vvp]\"\] delay=2.5n"
}

# logic inputs for a start from presets
proc model::presets {band fine trim ratio {search 0}} {
    variable vdd
    set ratio_code [dict get {6 0 7 1 8 2} $ratio]
    set inputs [dict create use_presets $vdd trim_search [expr {$search * $vdd}]]
    foreach {prefix value count} [list band_preset $band 5 fine_preset $fine 10 trim_preset $trim 5 ratio_preset $ratio_code 2] {
        set bit 0
        foreach level [bits $value $count] {
            dict set inputs $prefix$bit [expr {$level * $vdd}]
            incr bit
        }
    }
    return $inputs
}

# response of the ring model alone to a reference phase step, codes held and the injection on: the output's
# delay (ps) against its place before the step, just before each of the reference edges that follow it.
# The ring runs exactly at ratio x fref, and each pull is applied at its edge.
proc model::step_response {folder osdi parameters {ratio 8} {step_fraction 0.125} {cycles 20}} {
    variable vdd
    variable fref
    variable defaults
    set parameters [dict merge $defaults $parameters]
    set ring_period [expr {1.0 / ($ratio * $fref)}]
    set step_s [expr {$step_fraction * $ring_period}]
    dict set parameters frequency_scale [expr {$ratio * $fref / [dict get $parameters f_band0]}]
    dict set parameters sampled 1
    dict set parameters wake_delay 0
    dict set parameters wake_step 0
    dict set parameters wake_offset 0

    # the step is taken in the middle of the reference cycle before edge 10
    set first 10
    set step_time [expr {($first - 1 + 0.25 + 0.5) / $fref}]
    set select [dict get {6 {0 0} 7 {1 0} 8 {0 1}} $ratio]
    set levels [dict create sleep 0 inj_en $vdd inj2_en $vdd div_sel0 [expr {[lindex $select 0] * $vdd}] \
                    div_sel1 [expr {[lindex $select 1] * $vdd}] div_invert 0 div_align 0]
    set lines [list "isovane model: reference phase step" \
                   "vref_delay ref_delay 0 pwl(0 0 $step_time 0 [expr {$step_time + 0.1e-9}] [expr {$step_s * 1e9}])" \
                   "vtemp temp 0 27"]
    dict for {name level} $levels {
        lappend lines "v$name $name 0 $level"
    }
    foreach name {band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
        det_trim0 det_trim1 det_trim2 det_trim3 det_trim4} {
        lappend lines "v$name $name 0 0"
    }
    set model_line ".model isovane_ring_model isovane_ring vdd=$vdd fref=$fref"
    dict for {name value} $parameters {
        append model_line " $name=$value"
    }
    lappend lines "nring ref_delay temp sleep inj_en inj2_en band0 band1 band2 band3 band4" \
        "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 div_sel0 div_sel1 div_invert div_align" \
        "+ det_trim0 det_trim1 det_trim2 det_trim3 det_trim4 ref_clk early pol div_out phase detuning isovane_ring_model" \
        $model_line ".control" "set num_threads=1" "pre_osdi $osdi" \
        "tran 0.1n [expr {($first + $cycles + 1) / $fref}] 0 1n uic"
    set times {}
    for {set edge [expr {$first - 1}]} {$edge < $first + $cycles} {incr edge} {
        set delay [expr {$edge >= $first ? $step_s : 0}]
        set time [expr {($edge + 0.25 - 0.05) / $fref + $delay}]
        lappend times $time
        lappend lines "let phase_at = 0" "meas tran phase_at find v(phase) at=$time" "echo \"edge_phase = \$&phase_at\""
    }
    lappend lines "rusage tranpoints" ".endc" ".end"
    set run [ngspice $folder step_response [join $lines \n]]
    set phases {}
    foreach line [split [dict get $run log] \n] {
        if {[regexp {^edge_phase = (\S+)$} [string trim $line] -> value]} {
            lappend phases $value
        }
    }
    if {[llength $phases] != $cycles + 1} {
        error "the step response printed [llength $phases] phases, not [expr {$cycles + 1}]"
    }
    return [dict create step_ps [expr {$step_s * 1e12}] \
                delay_ps [step_delays $phases $ring_period] cpu [dict get $run cpu] points [dict get $run points]]
}

# output delays (ps) after a step, from the ring phase (cycles) sampled before it and at each edge after it
proc model::step_delays {phases ring_period} {
    if {[llength $phases] < 2} {
        error "step_delays needs the phase before the step and at least one after it"
    }
    foreach value $phases {
        if {![fit::is_number $value]} {
            error "step_delays: '$value' is not a phase"
        }
    }
    set before [lindex $phases 0]
    return [lmap value [lrange $phases 1 end] {expr {($before - $value) * $ring_period * 1e12}}]
}
