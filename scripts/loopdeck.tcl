namespace eval loopdeck {
    variable folder ""
    variable waves waves.txt
    variable header ""
    variable netlist ""
    variable top ""
    variable vdd 1.8
    variable fref 100e6
    variable solver klu
    variable cpu_total 0.0

    # the tuning deck's reference rises at 2 ns and every 10 ns; 35 ns lies 2.9 ns into a high half, after the
    # replica chain has settled
    variable snapshot_time 35e-9
    variable snapshot_from 20e-9
    variable burst_clocks 22
    variable burst_period 0.15e-9

    # logic outputs in the order of the cosim vector
    variable logic_outputs {band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
        inj_en inj2_en div_sel0 div_sel1 div_invert div_align det_trim0 det_trim1 det_trim2 det_trim3 det_trim4
        sleep lock cal_fail rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 fine9}
}

# port names of the analog top, from its .subckt line and continuations
proc loopdeck::top_ports {} {
    variable top
    set handle [open $top]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    if {![regexp -line -nocase {^\.subckt\s+isovane\s+(.*)$} $text -> ports]} {
        error "no .subckt isovane line in $top"
    }
    return [regexp -all -inline {\S+} $ports]
}

proc loopdeck::build_logic {root vvp} {
    set sources [lsort [glob -directory [file join $root logic] isovane_*.sv]]
    if {[catch {exec iverilog -g2012 -s isovane_cosim -o $vvp {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
}

proc loopdeck::bits {value count} {
    set result {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# ngspice in batch mode in the run folder; any error line or a bad exit fails the bench
proc loopdeck::ngspice {name text} {
    variable folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set begin [clock milliseconds]
    set here [pwd]
    cd $folder
    set failed [catch {exec /usr/bin/time -f "ngspice_cpu_seconds = %U %S" ngspice -b $deck >& $log} message]
    cd $here
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$failed} {
        error "ngspice $name failed: [string range $message 0 300]; see $log"
    }
    set reversals [check_log $name $output $log]
    set points 0
    regexp {Transient timepoints = (\d+)} $output -> points
    if {![regexp {ngspice_cpu_seconds = ([0-9.]+) ([0-9.]+)} $output -> user system]} {
        error "ngspice $name: no CPU time in $log"
    }
    variable cpu_total
    set cpu [expr {$user + $system}]
    set cpu_total [expr {$cpu_total + $cpu}]
    return [dict create log $output seconds $seconds cpu $cpu points $points reversals $reversals]
}

# any error line fails the run, except the Icarus shim's time reversal reports, which are counted: Icarus
# cannot step back when ngspice rejects a step after the logic has advanced (doc/notes/cosim-time-reversal.md)
proc loopdeck::check_log {name output log} {
    set reversal {Error: time reversal \([^)]*\) in Icarus Shim VPI!}
    set reversals [regexp -all $reversal $output]
    foreach line [split [regsub -all $reversal $output ""] \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small|interrupted due to error} $line]} {
            error "ngspice $name: [string trim $line]; see $log"
        }
    }
    return $reversals
}

# name = value lines that the deck echoed
proc loopdeck::values {log} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# every name = value line, repeats kept, as {name value} pairs
proc loopdeck::values_all {log} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            lappend result [list $name $value]
        }
    }
    return $result
}

proc loopdeck::require {values names what} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$what printed no $name"
        }
    }
}

proc loopdeck::deck_head {title} {
    variable header
    variable netlist
    variable top
    return [join [list $title \
                      ".include \"$header\"" \
                      ".include \"$netlist\"" \
                      ".include \"$top\""] \n]
}

# the ring's start: a state the three stages cannot hold, so it leaves at once; the off band plates start
# where a long run leaves them, else the ring runs fast for hundreds of nanoseconds after power-up
proc loopdeck::ring_kick {} {
    set lines [list ".ic v(xdut.s1p)=0 v(xdut.s1n)=1.2 v(xdut.s2p)=1.2 v(xdut.s2n)=0 v(xdut.s3p)=0.6 v(xdut.s3n)=0.6"]
    foreach {stage side level} {1 n 1.045 2 p 1.045 3 p 0.52 3 n 0.52} {
        lappend lines ".ic [join [lmap bit {0 1 2 3 4} {string cat "v(xdut.xring.xst$stage.xbk$side.m$bit)=$level"}]]"
    }
    return [join $lines \n]
}

# analog top with the loads and the reference of the bench; the top's pins are wired by name, vss to ground.
# A reference phase step, when given, delays every edge from step_time on by step_shift.
proc loopdeck::dut_lines {ref_delay {step_time 0} {step_shift 0}} {
    variable vdd
    variable fref
    set period [expr {1.0 / $fref}]
    set edge 150e-12
    set high [expr {$period / 2 - $edge}]
    if {$step_shift == 0} {
        set reference "vref ref_source 0 pulse(0 $vdd $ref_delay $edge $edge $high $period)"
    } else {
        set points {0 0}
        for {set start $ref_delay} {$start < $step_time + 40 * $period} {set start [expr {$start + $period}]} {
            set shifted [expr {$start >= $step_time ? $start + $step_shift : $start}]
            lappend points $shifted 0 [expr {$shifted + $edge}] $vdd \
                [expr {$shifted + $edge + $high}] $vdd [expr {$shifted + 2 * $edge + $high}] 0
        }
        set reference "vref ref_source 0 pwl([join $points])"
    }
    set pins [lmap port [top_ports] {expr {$port eq "vss" ? 0 : $port}}]
    return [join [list \
        "vsupply vdd 0 pwl(0 0 1n $vdd)" \
        $reference \
        "rref ref_source ref_in 50" \
        "xdut [join $pins] isovane" \
        "cph0 ph0 0 20f" "cph1 ph1 0 20f" "cph2 ph2 0 20f" "cph3 ph3 0 20f" "cph4 ph4 0 20f" "cph5 ph5 0 20f" \
        "clogic_clk ref_clk 0 20f" "clogic_div div_out 0 5f" "clogic_early early 0 5f" "clogic_pol pol 0 5f"] \n]
}

# the analog top's wire estimates on the nets that a deck rebuilding part of the top holds
proc loopdeck::top_wires {lines} {
    variable top
    set present {}
    foreach line $lines {
        if {[regexp {^x\w*\s+(.*)\s+\S+$} $line -> nets]} {
            foreach net $nets {
                dict set present $net 1
            }
        }
    }
    set handle [open $top]
    set text [read $handle]
    close $handle
    set wires {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(c\w+)\s+(\S+)\s+vss\s+(\S+)\s*$} $line -> name node value] && [dict exists $present $node]} {
            lappend wires "$name $node 0 $value"
        }
    }
    if {[llength $wires] < 10} {
        error "the analog top gave only [llength $wires] wire estimates"
    }
    return $wires
}

# one free-running frequency point of the tuning run: the parameter changes, a run, and ph0's mean frequency
# over the given number of cycles after 5 ns, echoed under the label. first and last are cleared before the
# measures, because a failed meas keeps its old value and would repeat the previous point.
proc loopdeck::frequency_lines {changes stop cycles result label} {
    variable vdd
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "a frequency point needs a whole number of cycles, not '$cycles'"
    }
    if {![llength $changes] || [llength $changes] % 2} {
        error "a frequency point needs parameter and value pairs, not '$changes'"
    }
    set half [expr {$vdd / 2.0}]
    set lines {}
    foreach {name value} $changes {
        lappend lines "alterparam $name = $value"
    }
    lappend lines reset "tran 20p $stop 0 20p" "let first = 0" "let last = 0" \
        "meas tran first when v(ph0)=$half rise=1 td=5n" \
        "meas tran last when v(ph0)=$half rise=[expr {$cycles + 1}] td=5n" \
        "let $result = $cycles / (last - first) / 1e6" \
        "echo \"$label = \$&$result\""
    return [join $lines \n]
}

# free-running ring with the pulse path that loads it, without the divider and detector latches, whose dc
# point ngspice does not find; two bands, then two fine points on the chosen band, and when asked the phase
# response of the injection at the code for the target, in one ngspice process
proc loopdeck::tune {target {response 0}} {
    variable vdd
    variable fref
    variable folder
    set half [expr {$vdd / 2.0}]
    set period [expr {1.0 / $fref}]
    set ring_period [expr {1.0 / $target}]
    set lines [list [deck_head "isovane loop: free-running tuning"]]
    set blocks [list \
        "xref vdd 0 ref_in 0 ref_clk ref_p ref_n ref_buffer" \
        "xbias vdd 0 sleep vbn bias" \
        "xdac vdd 0 vbn sleep fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vring fine_dac" \
        "xring vdd 0 vring vbn sleep band0 band1 band2 band3 band4 inj1 inj2 ref_p ref_n repa_p repa_n repb_p repb_n s1p s1n s2p s2n s3p s3n ring_core" \
        "xrxa vdd 0 repa_p repa_n sleep trig_a phase_buffer" "xrxb vdd 0 repb_p repb_n sleep trig_b phase_buffer" \
        "xpulse1 vdd 0 trig_a enable inj1 pulse_gen" "xpulse2 vdd 0 trig_b enable inj2 pulse_gen"]
    set index 0
    foreach {inp inn} {s1p s1n s2n s2p s3p s3n s1n s1p s2p s2n s3n s3p} {
        lappend blocks "xph$index vdd 0 $inp $inn sleep ph$index phase_buffer" \
            "xtap$index vdd 0 $inp $inn sleep tap$index phase_buffer"
        incr index
    }

    # reference: the clock, or for the phase response held high with one falling edge a run at edge_at, where
    # the pulses fire, as in the model's block fit. Without the response the deck keeps the idle edge train of
    # its sign-off runs, so that the transistor mode simulates exactly what it did.
    if {$response} {
        set edges [list "vedge_at edge_at 0 1" \
                       "bedge edge_source 0 v = $vdd * min(max((v(edge_at) - time) / 150e-12 + 0.5, 0), 1)"]
    } else {
        set pwl {0 0}
        foreach edge [fit::response_edges $ring_period] {
            lappend pwl [expr {$edge - 75e-12}] 0 [expr {$edge + 75e-12}] $vdd [expr {$edge + 3e-9}] $vdd [expr {$edge + 3.15e-9}] 0
        }
        set edges [list "vedges edge_source 0 pwl([join $pwl])"]
    }
    lappend lines "vsupply vdd 0 $vdd" "vsleep sleep 0 0" "venable enable 0 0" \
        "vclock clock_source 0 pulse(0 $vdd 2n 150p 150p [expr {$period / 2 - 150e-12}] $period)" \
        {*}$edges "vmode mode 0 0" \
        "bref ref_source 0 v = v(mode)*v(edge_source) + (1-v(mode))*v(clock_source)" "rref ref_source ref_in 50" \
        {*}$blocks "cref_clk ref_clk 0 20f" \
        {*}[lmap index {0 1 2 3 4 5} {string cat "cph$index ph$index 0 20f"}] \
        {*}[top_wires $blocks]
    lappend lines ".ic v(s1p)=0 v(s1n)=1.1 v(s2p)=1.1 v(s2n)=0 v(s3p)=0.55 v(s3n)=0.55"

    # off band plates start where a long run leaves them, as in the osc bench, else the ring reads up to 0.4% low
    foreach {stage side level} {1 n 1.045 2 p 1.045 3 p 0.52 3 n 0.52} {
        lappend lines ".ic [join [lmap bit {0 1 2 3 4} {string cat "v(xring.xst$stage.xbk$side.m$bit)=$level"}]]"
    }
    lappend lines ".param band=16 fine=512"
    for {set bit 0} {$bit < 5} {incr bit} {
        set low [expr {1 << $bit}]
        lappend lines "vband$bit band$bit 0 \{$vdd*(floor(band/$low)-2*floor(band/[expr {2 * $low}]))\}"
    }
    for {set bit 0} {$bit < 10} {incr bit} {
        set low [expr {1 << $bit}]
        lappend lines "vfine$bit fine$bit 0 \{$vdd*(floor(fine/$low)-2*floor(fine/[expr {2 * $low}]))\}"
    }
    set target_mhz [expr {$target / 1e6}]
    set stop [format %.3gn [expr {5 + 10e3 / $target_mhz}]]
    set slow_stop [format %.3gn [expr {5 + 6e3 / (0.5 * $target_mhz)}]]

    # bands 0 and 16 at mid fine, the band from 1/f linear in the band code, then two fine points on it;
    # eight cycles after 5 ns read within 0.05% of a longer run
    # The tuning law bends, so the code from the two fine points missed 800 MHz by 0.27% at tt. One more point at
    # that code moves it along the same slope. The free ring then runs at the new code up to a quiet point of the
    # reference's high half, and every node is written for the start of the transistor run.
    variable snapshot_time
    variable snapshot_from
    set snapshot_run [expr {$response ? [join [list \
        [frequency_lines {fine $&code} $stop 8 f_code code_point_mhz] \
        "let code = floor(code + ($target_mhz - f_code) / ((f_high - f_low) / 512) + 0.5)" \
        "if code < 0" "  let code = 0" "end" "if code > 1023" "  let code = 1023" "end" \
        "alterparam fine = \$&code" reset \
        "tran 20p $snapshot_time $snapshot_from 20p" "wrdata snapshot_waves.txt v(ph0) v(ref_in)" \
        "set filetype=binary" "write snapshot.raw"] \n] : ""}]
    set response_run [expr {$response ? [join [list "echo \"response_fine = \$&code\"" "alterparam fine = \$&code" \
        reset "alter vmode dc = 1" "alter venable dc = $vdd" [fit::response_control $ring_period]] \n] : ""}]
    set measures [list \
        @FAST@ [frequency_lines {fine 512 band 0} $stop 8 f_fast band_point_mhz] \
        @SLOW@ [frequency_lines {band 16} $slow_stop 4 f_slow band_point_mhz] \
        @LOW@ [frequency_lines {band $&chosen fine 256} $stop 8 f_low fine_point_mhz] \
        @HIGH@ [frequency_lines {fine 768} $stop 8 f_high fine_point_mhz]]
    lappend lines [string map [list {*}$measures @TARGET@ $target_mhz @RESPONSE_RUN@ [string trim "$snapshot_run\n$response_run"]] {
.control
set wr_singlescale
set wr_vecnames
let f_fast = 0
let f_slow = 0
let chosen = 0
let f_low = 0
let f_high = 0
let code = 0
@FAST@
@SLOW@
let chosen = floor(16 * (1/@TARGET@ - 1/f_fast) / (1/f_slow - 1/f_fast))
if chosen < 0
  let chosen = 0
end
if chosen > 31
  let chosen = 31
end
echo "band_chosen = $&chosen"
@LOW@
@HIGH@

* code for the target, where the phase response of both pulses runs when asked
let code = floor(256 + (@TARGET@ - f_low) / ((f_high - f_low) / 512) + 0.5)
if code < 0
  let code = 0
end
if code > 1023
  let code = 1023
end
@RESPONSE_RUN@
rusage tranpoints
.endc
.end}]
    set run [ngspice tune [join $lines \n]]
    set found [values [dict get $run log]]
    require $found {band_chosen} "the tuning run"
    set bands [lsearch -all -inline -index 0 [values_all [dict get $run log]] band_point_mhz]
    set points [lsearch -all -inline -index 0 [values_all [dict get $run log]] fine_point_mhz]
    if {[llength $bands] != 2 || [llength $points] != 2} {
        error "the tuning run printed [llength $bands] band points and [llength $points] fine points, not 2 and 2"
    }
    foreach point [concat $bands $points] {
        if {[lindex $point 1] <= 0} {
            error "the tuning run measured [lindex $point 1] MHz for a [lindex $point 0]"
        }
    }
    if {[lindex $bands 1 1] >= [lindex $bands 0 1]} {
        error "band 16 runs at [lindex $bands 1 1] MHz, not below band 0 at [lindex $bands 0 1] MHz"
    }
    set low [lindex $points 0 1]
    set high [lindex $points 1 1]
    if {$high <= $low} {
        error "the fine code does not raise the frequency: $low MHz at 256, $high MHz at 768"
    }
    set slope [expr {($high - $low) / 512.0}]
    set fine [expr {256 + ($target_mhz - $low) / $slope}]
    if {$fine < 0 || $fine > 1023} {
        error "[format %.0f $target_mhz] MHz needs fine code [format %.1f $fine], outside 0 to 1023, at band [dict get $found band_chosen]"
    }

    set result [dict create band [dict get $found band_chosen] fine $fine slope_mhz $slope low_mhz $low high_mhz $high \
                    lsb_pct [expr {100.0 * $slope / $target_mhz}] points [dict get $run points] seconds [dict get $run seconds]]
    if {!$response} {
        return $result
    }

    # the injection's pull on the ring against its phase, for the model's step response
    require $found {response_fine} "the tuning run"
    set samples [fit::response_read $folder [fit::response_edges $ring_period] $half]
    set snapshot [snapshot_read $half]
    set free_pct [expr {100.0 * ($ring_period / [dict get $snapshot period] - 1)}]
    dict set result response_fine [dict get $found response_fine]
    dict set result response $samples
    dict set result lock_phase [response_zero [dict get $samples samples]]
    dict set result snapshot $snapshot
    dict set result free_detuning_pct $free_pct

    # the model's pull is fitted apart, so that a response the fit cannot follow leaves the transistor run standing
    if {[catch {fit::shape [dict get $samples samples]} shape]} {
        dict set result fit_error $shape
        return $result
    }
    return [dict merge $result [dict create pull [fit::pull_terms $shape] shape $shape]]
}

# the stable zero of the phase response, from the two samples (phase, gained) that straddle it from above: of
# every such pair around the half cycle, the one with the smallest step, which must be under 0.1 cycle, since a
# pair across the reset also changes sign
proc loopdeck::response_zero {samples} {
    if {[llength $samples] < 8} {
        error "[llength $samples] phase response samples, 8 needed for the lock point"
    }
    set folded {}
    foreach sample $samples {
        lassign $sample phase gained
        if {![string is double -strict $phase] || ![string is double -strict $gained] || $phase != $phase || $gained != $gained} {
            error "phase response sample '$sample' is not a phase and a gain"
        }
        lappend folded [list [expr {$phase - 0.5 * floor(2 * $phase)}] $gained]
    }
    set folded [lsort -real -index 0 $folded]
    lappend folded [list [expr {[lindex $folded 0 0] + 0.5}] [lindex $folded 0 1]]
    set best ""
    foreach first [lrange $folded 0 end-1] second [lrange $folded 1 end] {
        lassign $first x0 g0
        lassign $second x1 g1
        if {$g0 > 0 && $g1 <= 0 && $g0 - $g1 < 0.1 && ($best eq "" || $g0 - $g1 < [lindex $best 0])} {
            set best [list [expr {$g0 - $g1}] [expr {$x0 + ($x1 - $x0) * $g0 / ($g0 - $g1)}]]
        }
    }
    if {$best eq ""} {
        error "the phase response falls through zero nowhere between neighbouring samples"
    }
    set zero [lindex $best 1]
    return [expr {$zero - 0.5 * floor(2 * $zero)}]
}

# the logic through d_cosim, its pins bridged to the analog top; it starts from the presets of the settings,
# with the register port idle and no sleep request
proc loopdeck::logic_lines {settings} {
    variable vdd
    variable logic_outputs
    set half [expr {$vdd / 2.0}]
    set lines [list \
        ".model logic_in adc_bridge(in_low=$half in_high=$half rise_delay=20p fall_delay=20p)" \
        ".model logic_out dac_bridge(out_low=0 out_high=$vdd out_undef=$half t_rise=50p t_fall=50p)" \
        ".model logic_delay d_buffer(rise_delay=[dict get $settings logic_delay] fall_delay=[dict get $settings logic_delay])" \
        ".model align_delay d_buffer(rise_delay=[dict get $settings align_delay] fall_delay=[dict get $settings align_delay])" \
        ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"[dict get $settings vvp]\"\] delay=1p"]
    set burst [dict exists $settings hold]
    if {$burst} {
        lappend lines {*}[burst_lines [dict get $settings burst_start] [dict get $settings hold]]
    } else {
        lappend lines "vreset reset_source 0 pwl(0 0 25n 0 25.1n $vdd)" "rreset reset_source rst_n 1k"
    }
    set inputs {}
    foreach name {ref_clk rst_n early pol div_out} {
        set node [expr {$burst && $name eq "ref_clk" ? "logic_clock" : $name}]
        lappend lines "a$name \[$node\] \[d_$name\] logic_in"
        lappend inputs d_$name
    }
    set search [expr {[dict exists $settings trim_search] ? [dict get $settings trim_search] : 0}]
    # the register port reads the sequencer's step (address 9), which the bench takes as its tracking flag
    set constants [concat 0 0 {1 0 0 1} {0 0 0 0 0 0 0 0} 1 [bits [dict get $settings band] 5] \
                       [bits [dict get $settings fine] 9] [bits [dict get $settings trim] 5] \
                       [bits [dict get $settings ratio_code] 2] $search [expr {([dict get $settings fine] >> 9) & 1}]]
    set index 0
    foreach value $constants {
        lappend lines "vpreset$index preset$index 0 [expr {$value * $vdd}]" \
            "apreset$index \[preset$index\] \[d_preset$index\] logic_in"
        lappend inputs d_preset$index
        incr index
    }
    set outputs {}
    foreach name $logic_outputs {
        lappend outputs q_$name
        set model [expr {$name eq "div_align" ? "align_delay" : "logic_delay"}]
        if {$burst && ![regexp {^(lock|cal_fail|rdata\d)$} $name]} {
            lappend lines "abuffer_$name q_$name r_$name $model" "adac_$name \[r_$name\] \[h_$name\] logic_out" \
                "bhold_$name $name 0 V = v(bench_$name) * (1 - v(handover)) + v(h_$name) * v(handover)" \
                "cload_$name $name 0 2f"
            if {![dict exists $settings bench $name]} {
                lappend lines "vbench_$name bench_$name 0 [hold_level $settings $name]"
            }
        } else {
            lappend lines "abuffer_$name q_$name r_$name $model" "adac_$name \[r_$name\] \[$name\] logic_out" \
                "cload_$name $name 0 2f"
        }
    }
    if {$burst} {
        lappend lines ".model flag_out dac_bridge(out_low=0 out_high=$vdd out_undef=0 t_rise=10p t_fall=10p)"
        foreach bit {0 1 2 3} {
            lappend lines "aflag$bit \[q_rdata$bit\] \[step$bit\] flag_out"
        }
        lappend lines "btrack_flag track_flag 0 V = $vdd*(v(step0)>$half)*(v(step3)>$half)*(v(step1)<$half)*(v(step2)<$half)"
        dict for {name source} [expr {[dict exists $settings bench] ? [dict get $settings bench] : {}}] {
            lappend lines "[string index $source 0]bench_$name bench_$name 0 [string range $source 2 end]"
        }
    }
    lappend lines "alogic \[[join $inputs]\] \[[join $outputs]\] logic"

    # step 9, tracking, shows as rdata bits 0 and 3 with bits 1 and 2 low
    lappend lines "btracking tracking 0 V = $vdd*(v(rdata0)>$half)*(v(rdata3)>$half)*(v(rdata1)<$half)*(v(rdata2)<$half)"
    return [join $lines \n]
}

# A start in lock: the logic leaves reset at once and idles unclocked while the bench drives the analog top's pins.
# From burst_start a burst of fast clocks takes it through its preset, power-up, injection, restart and settle
# steps to tracking, and ref_clk clocks it from then on. The switch is taken from the step register (address 9),
# which reads one clock late, so one burst clock falls in tracking. Each burst clock is high when the flag
# switches the source, so the switch makes no rising edge.
proc loopdeck::burst_lines {start hold} {
    variable vdd
    variable burst_clocks
    variable burst_period
    set half [expr {$vdd / 2.0}]
    set points [list 0 0 $start 0]
    for {set index 0} {$index < $burst_clocks} {incr index} {
        set rise [expr {$start + 0.1e-9 + $index * $burst_period}]
        lappend points $rise 0 [expr {$rise + 10e-12}] $vdd [expr {$rise + 0.5 * $burst_period}] $vdd \
            [expr {$rise + 0.5 * $burst_period + 10e-12}] 0
    }
    if {[lindex $points end-1] + 0.6e-9 > $hold} {
        error "the logic's burst of $burst_clocks clocks ends within 0.6 ns of the hold at [format %.2f [expr {$hold * 1e9}]] ns"
    }
    return [list "vreset reset_source 0 pwl(0 0 50p 0 60p $vdd)" "rreset reset_source rst_n 1k" \
                "vhandover handover 0 pwl(0 0 [format %.6g $hold] 0 [format %.6g [expr {$hold + 50e-12}]] 1)" \
                "vburst burst 0 pwl([join [lmap value $points {format %.6g $value}]])" \
                "blogic_clock logic_clock 0 V = v(track_flag) > $half ? v(ref_clk) : v(burst)"]
}

proc loopdeck::hold_level {settings name} {
    variable vdd
    set fields {band band 5 fine fine 10 det_trim trim 5 div_sel ratio_code 2}
    foreach {prefix key count} $fields {
        if {[regexp "^$prefix\\d\$" $name]} {
            set bit [string range $name [string length $prefix] end]
            return [expr {[lindex [bits [dict get $settings $key] $count] $bit] * $vdd}]
        }
    }
    return 0
}

# the closed loop from power-up; the dc point of the latches is not found, so the run starts from zero with uic
# and the supply ramps. A run stops at its first event (a pulse or lock) plus the time given for it. With a step
# {shift cycles}, the reference is then delayed by shift from the middle of the next low half cycle on, and the
# run goes on for the given number of reference cycles.
proc loopdeck::loop_deck {title settings stop saved event after {step {}}} {
    variable solver
    variable vdd
    variable waves
    variable fref
    set half [expr {$vdd / 2.0}]
    set lines [list [deck_head $title] [dut_lines [dict get $settings ref_delay]] [ring_kick] [logic_lines $settings]]
    # ngspice drops trtol to 1 where XSPICE parts are present, which doubles the points for nothing here
    lappend lines ".option xtrtol=7" {*}[expr {$solver eq "klu" ? {".option klu"} : {}}] \
        ".save [join $saved]" ".control" "set wr_singlescale" "set wr_vecnames"
    if {$event ne ""} {
        lappend lines "stop when $event > $half"
    }
    lappend lines "tran 2p $stop 0 25p uic" \
        "let event_time = time\[length(time) - 1\]" \
        "echo \"event_time = \$&event_time\"" \
        "if event_time < [expr {$stop * 0.999}]" \
        "  delete all" \
        "  let end_time = event_time + $after" \
        "  stop when time > \$&end_time" \
        "  resume" \
        {*}[step_lines [dict get $settings ref_delay] $step] \
        "end" \
        "let end_time = time\[length(time) - 1\]" \
        "echo \"end_time = \$&end_time\"" \
        "wrdata $waves [join $saved]" "rusage tranpoints" ".endc" ".end"
    return [join $lines \n]
}

# the reference's pulse source moved by the step's shift in the middle of a low half cycle, where the old and
# the new waveform are both low, so the source does not jump
proc loopdeck::step_lines {ref_delay step {first 0} {second ""}} {
    variable vdd
    variable fref
    if {![llength $step]} {
        return {}
    }
    lassign $step shift cycles
    if {$second eq ""} {
        set second $vdd
    }
    set period [expr {1.0 / $fref}]
    set edge 150e-12
    set high [expr {$period / 2 - $edge}]
    if {$shift <= 0 || $shift > $period / 4 - 2 * $edge} {
        error "a reference step of [format %.1f [expr {$shift * 1e12}]] ps does not fit the low half cycle"
    }
    return [list \
        "  let cycle_index = floor((end_time - $ref_delay) * $fref)" \
        "  let step_at = $ref_delay + (cycle_index + 0.75) * $period" \
        "  if step_at < end_time + 1e-10" \
        "    let step_at = step_at + $period" \
        "  end" \
        "  delete all" \
        "  stop when time > \$&step_at" \
        "  resume" \
        "  alter @vref\[pulse\] = \[ [join [lmap value [list $first $second [expr {$ref_delay + $shift}] $edge $edge $high $period] {format %.6g $value}]] \]" \
        "  let step_time = time\[length(time) - 1\]" \
        "  echo \"step_time = \$&step_time\"" \
        "  let step_end = step_time + [expr {$cycles * $period}]" \
        "  delete all" \
        "  stop when time > \$&step_end" \
        "  resume"]
}

proc loopdeck::wave {data name} {
    if {![dict exists $data $name]} {
        error "the waveform file has no vector $name"
    }
    return [dict get $data $name]
}

proc loopdeck::read_waves {} {
    variable folder
    variable waves
    return [measure::read_wrdata [file join $folder $waves]]
}

# free-running up to the first injected pulse: its place on the ring
proc loopdeck::prerun {settings} {
    set saved {v(ref_in) v(xdut.s1p) v(xdut.s1n) v(xdut.inj1) v(inj_en)}
    set run [ngspice prerun [loop_deck "isovane loop: free-running prerun" $settings 300e-9 $saved v(xdut.inj1) 3e-9]]
    return [dict merge [prerun_figures $settings] [dict create points [dict get $run points] seconds [dict get $run seconds]]]
}

proc loopdeck::prerun_figures {settings} {
    variable vdd
    variable fref
    set half [expr {$vdd / 2.0}]
    set data [read_waves]
    set time [wave $data time]
    set pulses [measure::crossings $time [wave $data v(xdut.inj1)] $half rise]
    if {![llength $pulses]} {
        error "no injection pulse within the prerun"
    }
    set first [lindex $pulses 0]
    set trailing [lindex [measure::crossings $time [wave $data v(xdut.inj1)] $half fall] 0]
    set s1 [subtract [wave $data v(xdut.s1p)] [wave $data v(xdut.s1n)]]
    set rising [measure::crossings $time $s1 0 rise]

    # the period ends before injection is enabled: that edge kicked the behavioural ring by about 165 ps at ss,
    # a 1% error in a 16 ns window that turned the current's refit the wrong way; the phase is the pulse's own
    set end $first
    foreach edge [measure::crossings $time [wave $data v(inj_en)] $half rise] {
        if {$edge < $end} {
            set end $edge
        }
    }
    set before [lmap edge $rising {expr {$edge < $end - 0.3e-9 && $edge > $end - 16e-9 ? $edge : [continue]}}]
    if {[llength $before] < 10} {
        error "the ring gave too few cycles before the first pulse"
    }
    set period [expr {([lindex $before end] - [lindex $before 0]) / ([llength $before] - 1)}]
    set phase [expr {fmod(($trailing - [last_before $rising [expr {$first - 0.3e-9}]]) / $period, 1.0)}]
    set cycle [expr {int(floor(($first - [dict get $settings ref_delay]) * $fref))}]

    # pulse 1 follows the reference's falling edge by about a replica stage, as on transistors
    set falling [measure::crossings $time [wave $data v(ref_in)] $half fall]
    set after [expr {$first - [last_before $falling $first]}]
    if {$after > 3e-9} {
        error "pulse 1 comes [format %.2f [expr {$after * 1e9}]] ns after the reference's falling edge, not within 3 ns"
    }
    return [dict create phase $phase period $period first_pulse $first inject_cycle $cycle]
}

# reference delay that puts the first pulse's trailing edge at the wanted fraction of a ring period after an s1 rising crossing
proc loopdeck::start_shift {pre period wanted} {
    set ring [dict get $pre period]
    set fraction [expr {fmod($wanted - [dict get $pre phase] + 2.0, 1.0)}]
    return [expr {$fraction * $ring}]
}

proc loopdeck::subtract {first second} {
    if {[llength $first] != [llength $second]} {
        error "vectors of unequal length"
    }
    return [lmap a $first b $second {expr {$a - $b}}]
}

proc loopdeck::last_before {edges time} {
    set found ""
    foreach edge $edges {
        if {$edge >= $time} {
            break
        }
        set found $edge
    }
    if {$found eq ""} {
        error "no edge before [format %.3f [expr {$time * 1e9}]] ns"
    }
    return $found
}

proc loopdeck::first_after {edges time} {
    foreach edge $edges {
        if {$edge > $time} {
            return $edge
        }
    }
    error "no edge after [format %.3f [expr {$time * 1e9}]] ns"
}

proc loopdeck::mean {values} {
    if {![llength $values]} {
        error "mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc loopdeck::closed_loop {settings cycles {hold 0}} {
    variable fref
    set stop [expr {[dict get $settings ref_delay] + $cycles / $fref}]
    set after [expr {($hold + 0.5) / $fref}]
    set saved {v(ref_in) v(ph0) v(lock) v(early) v(div_out) v(div_invert) v(div_align) v(inj_en)
        v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(fine9)
        v(xdut.det_clk) v(xdut.inj1) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
        v(xdut.ref_p) v(xdut.ref_n) v(xdut.repa_p) v(xdut.repa_n) i(vsupply)}
    set event [expr {$hold ? "v(lock)" : ""}]
    set run [ngspice loop [loop_deck "isovane loop: closed loop" $settings $stop $saved $event $after]]
    set found [values [dict get $run log]]
    require $found {end_time} "the closed loop"
    dict set run stop [dict get $found end_time]
    return $run
}

# one row a reference cycle from the first pulse: fine code, ph0's phase against its final value, lock
proc loopdeck::write_trace {data reference phase_edges first_pulse} {
    variable folder
    variable vdd
    set time [wave $data time]
    set final [expr {[first_after $phase_edges [lindex $reference end-1]] - [lindex $reference end-1]}]
    set ring_period [expr {([lindex $phase_edges end] - [lindex $phase_edges end-8]) / 8.0}]
    set handle [open [file join $folder lock.csv] w]
    puts $handle "time_ns,fine,phase_error_ps,lock"
    foreach edge [lrange $reference 0 end-1] {
        if {$edge < $first_pulse - 1e-9} {
            continue
        }
        set offset [expr {[first_after $phase_edges $edge] - $edge - $final}]
        set offset [expr {$offset - $ring_period * round($offset / $ring_period)}]
        set index [lsearch -sorted -real -bisect $time [expr {$edge + 5e-9}]]
        set locked [expr {[lindex [wave $data v(lock)] $index] > $vdd / 2.0}]
        puts $handle [format "%.3f,%d,%.1f,%d" [expr {($edge - $first_pulse) * 1e9}] [code $data fine 10 $index] \
                          [expr {$offset * 1e12}] $locked]
    }
    close $handle
}

# figures of the settling run, from its waveforms
proc loopdeck::judge {run settings tune hold ratio {prefix settle}} {
    variable vdd
    variable fref
    set half [expr {$vdd / 2.0}]
    set data [read_waves]
    set time [wave $data time]
    set stop [dict get $run stop]
    set figures [dict create ${prefix}_points [dict get $run points] ${prefix}_cpu_s [format %.0f [dict get $run seconds]]]

    set pulses [measure::crossings $time [wave $data v(xdut.inj1)] $half rise]
    if {![llength $pulses]} {
        error "the $prefix run injected no pulse"
    }
    set first_pulse [lindex $pulses 0]
    set rises [measure::crossings $time [wave $data v(lock)] $half rise]
    set falls [measure::crossings $time [wave $data v(lock)] $half fall]
    if {![llength $rises] || ([llength $falls] && [lindex $falls end] > [lindex $rises end])} {
        dict set figures ${prefix}_lock_declared 0
        return $figures
    }
    set lock_time [lindex $rises end]
    set held [expr {floor(($stop - $lock_time) * $fref)}]
    dict set figures ${prefix}_lock_declared 1
    dict set figures ${prefix}_lock_losses [llength $falls]
    dict set figures ${prefix}_held_cycles [format %.0f $held]
    set cycles [expr {int(ceil(($lock_time - $first_pulse) * $fref))}]
    dict set figures ${prefix}_lock_cycles $cycles

    # the ring on the waveforms, from lock to the end
    set reference [measure::crossings $time [wave $data v(ref_in)] $half rise]
    set phase_edges [measure::crossings $time [wave $data v(ph0)] $half rise]
    set check [measure::lock_check $reference $phase_edges $lock_time $ratio]
    dict set figures ${prefix}_waveform_locked [dict get $check locked]
    dict set figures ${prefix}_phase_wander_ps [format %.2f [dict get $check max_phase_dev_ps]]
    dict set figures ${prefix}_frequency_error_pct [format %.4f [dict get $check freq_error_pct]]
    dict set figures ${prefix}_ok [expr {$held >= $hold && [dict get $check locked]}]

    write_trace $data $reference $phase_edges $first_pulse

    # settled code and the detector's skew over the last 16 cycles
    set window_end [lindex $reference end]
    set window_start [expr {$window_end - 16.0 / $fref}]
    set codes {}
    set index 0
    foreach t $time {
        if {$t >= $window_start && $t <= $window_end} {
            lappend codes [code $data fine 10 $index]
        }
        incr index
    }
    set settled [mean $codes]
    dict set figures ${prefix}_fine [format %.2f $settled]
    dict set figures ${prefix}_detuning_pct [format %.3f [expr {($settled - [dict get $tune fine]) * [dict get $tune lsb_pct]}]]
    set divided [measure::crossings $time [wave $data v(div_out)] $half rise]
    set skews {}
    foreach edge [measure::crossings $time [wave $data v(xdut.det_clk)] $half rise] {
        if {$edge >= $window_start} {
            set nearest [lindex $divided 0]
            foreach candidate $divided {
                if {abs($candidate - $edge) < abs($nearest - $edge)} {
                    set nearest $candidate
                }
            }
            lappend skews [expr {$nearest - $edge}]
        }
    }
    dict set figures ${prefix}_detector_skew_ps [format %.1f [expr {[mean $skews] * 1e12}]]
    return $figures
}

# header and netlist of the typical corner, for runs outside signoff
proc loopdeck::standalone {root folder} {
    global env
    file mkdir $folder
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt"
    puts $handle ".temp 27"
    puts $handle ".param vdd=1.8"
    close $handle
    set netlist [file join $folder cells.spice]
    set handle [open $netlist w]
    foreach block {ref_buffer bias fine_dac ring_core pulse_gen det_delay aligner divider bbpd phase_buffer} {
        set source [open [file join $root circuits $block.spice]]
        puts $handle [read $source]
        close $source
    }
    close $handle
    set init [file join $folder .spiceinit]
    set handle [open $init w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $handle
    array set env [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_VDD 1.8 \
                       SIGNOFF_CORNER tt SPICE_USERINIT_DIR $folder]
}

# decisions after the restart at zero detuning: they must alternate
proc loopdeck::decisions {run} {
    variable vdd
    variable fref
    set half [expr {$vdd / 2.0}]
    set data [read_waves]
    set time [wave $data time]
    set restart [measure::crossings $time [wave $data v(div_align)] $half fall]
    if {![llength $restart]} {
        error "div_align never fell"
    }
    set clock [measure::crossings $time [wave $data v(xdut.det_clk)] $half rise]
    set picks {}
    foreach edge $clock {
        if {$edge > [lindex $restart 0] + 1.0 / $fref && [llength $picks] < 10} {
            lappend picks [expr {[measure::value_at $time [wave $data v(early)] [expr {$edge + 2e-9}]] > $half}]
        }
    }
    if {[llength $picks] < 10} {
        error "only [llength $picks] decisions after the restart"
    }
    set changes 0
    foreach previous [lrange $picks 0 end-1] next [lrange $picks 1 end] {
        incr changes [expr {$previous != $next}]
    }
    return [dict create align_decisions [join $picks ""] align_changes $changes \
                align_points [dict get $run points] align_cpu_s [format %.0f [dict get $run seconds]]]
}

# the settling run: behavioural oscillator and divider, the other blocks transistors

namespace eval loopdeck {
    variable behavioural_blocks {bias fine_dac ring_core phase_buffer divider}
}

# the corner's netlist without the blocks that the behavioural models replace, then those models,
# the fine DAC's current refitted
proc loopdeck::settling_netlist {root ibase span {delays {}}} {
    variable folder
    variable netlist
    variable behavioural_blocks
    set replaced $behavioural_blocks
    if {[dict exists $delays det_delay]} {
        lappend replaced det_delay
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set kept {}
    set skipping 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set skipping 0
            foreach block $replaced {
                if {[string equal -nocase $name $block] || [string match -nocase ${block}_* $name]} {
                    set skipping 1
                }
            }
        }
        if {!$skipping} {
            lappend kept $line
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set skipping 0
        }
    }
    foreach block $behavioural_blocks {
        set handle [open [file join $root benches behavioural $block.spice]]
        set model [read $handle]
        close $handle
        if {[dict exists $delays $block]} {
            set delay [format %.1f [dict get $delays $block]]
            if {![regsub -line {^\.param delay_ps=\S+ } $model ".param delay_ps=$delay " model]} {
                error "the behavioural $block has no '.param delay_ps=...' line to fit"
            }
        }
        # the transistor replicas rise on the reference's falling edge, the behavioural replica a on its rising one,
        # which would put pulse 1 half a reference period from the detector clock
        if {$block eq "ring_core"} {
            set model [replica_on_falling_edge $model]
        }
        if {$block eq "fine_dac"} {
            if {![regsub -line {^\.param ibase=\S+ span=\S+$} $model ".param ibase=$ibase span=$span" model]} {
                error "the behavioural fine_dac has no '.param ibase=... span=...' line to fit"
            }
        }
        lappend kept $model
    }
    if {[dict exists $delays det_delay]} {
        lappend kept [behavioural_det_delay [dict get $delays det_delay]]
    }
    set path [file join $folder settling_cells.spice]
    set handle [open $path w]
    puts $handle [join $kept \n]
    close $handle
    return $path
}

# det_delay as a fixed delay from the reference's falling crossing at ref_p and ref_n to clk rising, the delay
# measured on the transistor run at its searched trim. A lossless line gives the delay exactly, which poles cannot
# over 1 to 3 ns. It is the lossy line model with no loss and its breakpoints off (rel above 2): the plain T line
# sets a breakpoint a delay after every point where its ports bend, which nearly doubled the settling run's points.
# Both ends are matched, so the level arrives once. The trim pins only load.
proc loopdeck::behavioural_det_delay {delay_ps} {
    if {![string is double -strict $delay_ps] || $delay_ps <= 0 || $delay_ps >= 10000} {
        error "the detector clock's delay must lie inside the reference period, not '$delay_ps' ps"
    }
    return [join [list \
        ".subckt det_delay vdd vss ref_p ref_n sleep t0 t1 t2 t3 t4 clk" \
        ".func hi(x) {smooth((x/v(vdd,vss) - 0.3)/0.4)}" \
        ".func smooth(u) {min(max(u,0),1)*min(max(u,0),1)*(3 - 2*min(max(u,0),1))}" \
        "cref_p ref_p vss 2f" "cref_n ref_n vss 2f" "csleep sleep vss 1f" \
        {*}[lmap index {0 1 2 3 4} {string cat "ct$index t$index vss 1f"}] \
        "bfire drive vss V = 1+tanh(v(ref_n,ref_p)/0.4)" \
        "rsource drive fire 50" \
        "oline fire vss late vss det_delay_line" \
        ".model det_delay_line ltra r=0 g=0 l=[format %.6g [expr {50 * $delay_ps * 1e-12}]] c=[format %.6g [expr {$delay_ps * 1e-12 / 50}]] len=1 rel=10 abs=1e12 nosteplimit" \
        "rline late vss 50" \
        "bclk clk vss V = v(vdd,vss)*0.5*(1+tanh((v(late,vss)-0.5)/0.15))*(1-hi(v(sleep,vss)))" \
        "cw_clk clk vss 8f" \
        ".ends"] \n]
}

proc loopdeck::replica_on_falling_edge {model} {
    set rising {xrap vss repa_p ref_n repa_n istage scale asleep ring_core_node
xran vss repa_n ref_p repa_p istage scale asleep ring_core_node}
    set falling {xrap vss repa_p ref_p repa_n istage scale asleep ring_core_node
xran vss repa_n ref_n repa_p istage scale asleep ring_core_node}
    if {[string first $falling $model] >= 0} {
        return $model
    }
    if {[string first $rising $model] < 0} {
        error "the behavioural ring_core's replica a lines are neither of the two known forms"
    }
    return [string map [list $rising $falling] $model]
}

proc loopdeck::behavioural_dac {root} {
    set handle [open [file join $root benches behavioural fine_dac.spice]]
    set model [read $handle]
    close $handle
    if {![regexp -line {^\.param ibase=(\S+) span=(\S+)$} $model -> ibase span]} {
        error "the behavioural fine_dac has no '.param ibase=... span=...' line"
    }
    return [list [number $ibase] $span]
}

proc loopdeck::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkg])?$} $text -> value suffix]} {
        return [expr {$value * ($suffix eq "" ? 1 : [dict get $scale [string tolower $suffix]])}]
    }
    error "not a number: $text"
}

# the behavioural ring's frequency is kf times the DAC current; one run at fine 256 gives kf,
# then ibase and span put the transistor ring's two tuning points on the line. The behavioural nodes
# have no dc path while the ring's current is zero, so the run starts from zero with uic.
proc loopdeck::fit_oscillator {root tune {delays {}}} {
    variable vdd
    variable netlist
    lassign [behavioural_dac $root] ibase span
    set saved_netlist $netlist
    set netlist [settling_netlist $root $ibase $span $delays]
    set half [expr {$vdd / 2.0}]
    set lines [list [deck_head "isovane loop: behavioural oscillator fit"] [dut_lines 2e-9] [ring_kick]]
    set pins [dict create div_sel1 1 rst_n 1]
    foreach value [bits [dict get $tune band] 5] bit {0 1 2 3 4} {
        dict set pins band$bit $value
    }
    foreach value [bits 256 10] bit {0 1 2 3 4 5 6 7 8 9} {
        dict set pins fine$bit $value
    }
    foreach name {inj_en inj2_en div_sel0 div_invert div_align det_trim0 det_trim1 det_trim2 det_trim3 det_trim4 sleep} {
        dict set pins $name 0
    }
    dict for {name value} $pins {
        lappend lines "vcode_$name $name 0 [expr {$value * $vdd}]"
    }
    variable solver
    lappend lines {*}[expr {$solver eq "klu" ? {".option klu"} : {}}] ".control" "tran 2p 100n 0 25p uic" \
        "meas tran first when v(ph0)=$half rise=1 td=80n" "meas tran last when v(ph0)=$half rise=9 td=80n" \
        "let mhz = 8 / (last - first) / 1e6" "echo \"fit_mhz = \$&mhz\"" ".endc" ".end"
    set run [ngspice fit [join $lines \n]]
    set netlist $saved_netlist
    set found [values [dict get $run log]]
    require $found {fit_mhz} "the oscillator fit"
    set kf [expr {[dict get $found fit_mhz] / ($ibase * (1 + $span * 256 / 1023.0))}]
    set low [dict get $tune low_mhz]
    set high [dict get $tune high_mhz]
    set ratio [expr {$high / $low}]
    set new_span [expr {($ratio - 1) / ((768 - $ratio * 256) / 1023.0)}]
    set new_ibase [expr {$low / ($kf * (1 + $new_span * 256 / 1023.0))}]
    return [dict create ibase $new_ibase span $new_span kf $kf]
}

# the whole analog top on transistors with the logic, from power-up at the codes for zero detuning: injection
# pulls the ring in, the divider restarts, the logic searches the detector trim with the integrator frozen (when
# the settings ask it to), and the run ends after the given number of tracked cycles, or with a step {shift
# cycles} that many reference cycles after a reference phase step that follows them
proc loopdeck::transistor_run {settings tracked {step {}}} {
    variable fref
    variable waves
    set waves transistor_waves.txt
    set saved {v(ref_in) v(ph0) v(lock) v(early) v(div_out) v(div_align) v(div_invert) v(inj_en) v(tracking) v(xdut.tap2)
        v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(fine9)
        v(det_trim0) v(det_trim1) v(det_trim2) v(det_trim3) v(det_trim4)
        v(xdut.det_clk) v(xdut.inj1) v(xdut.tap5) v(xdut.s1p) v(xdut.s1n) v(xdut.s3p) v(xdut.s3n)
        v(xdut.ref_p) v(xdut.ref_n) i(vsupply)}
    set after [expr {($tracked + 1.5) / $fref}]
    set limit 800e-9
    set stop [expr {$limit + $after + ([llength $step] ? [lindex $step 1] + 2 : 0) / $fref}]
    set run [ngspice transistor [loop_deck "isovane loop: transistor run" $settings $stop $saved v(tracking) $after $step]]
    set found [values [dict get $run log]]
    require $found {end_time event_time} "the transistor run"
    if {[dict get $found event_time] >= $limit} {
        error "the transistor run never reached tracking"
    }
    dict set run stop [dict get $found end_time]
    dict set run tracking [dict get $found event_time]
    dict set run tracked $tracked
    if {[llength $step]} {
        require $found {step_time} "the transistor run"
        dict set run step_time [dict get $found step_time]
        dict set run step_shift [lindex $step 0]
        dict set run step_cycles [lindex $step 1]
    }
    return $run
}

# the ring's mean period between the pulses of the given pairs of pulse edges, from the output's rising
# crossings that lie clear of the pulses (from 1.5 ns after one to 0.1 ns before the next)
proc loopdeck::between_pulses {crossings pulses} {
    set periods {}
    foreach start [lrange $pulses 0 end-1] stop [lrange $pulses 1 end] {
        set inside [lmap edge $crossings {expr {$edge > $start + 1.5e-9 && $edge < $stop - 0.1e-9 ? $edge : [continue]}}]
        if {[llength $inside] < 3} {
            error "[llength $inside] output crossings clear of the pulses at [format %.3f [expr {$start * 1e9}]] ns, 3 needed"
        }
        lappend periods [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}]
    }
    return [mean $periods]
}

proc loopdeck::code {data prefix count index} {
    variable vdd
    set code 0
    for {set bit 0} {$bit < $count} {incr bit} {
        if {[lindex [wave $data v($prefix$bit)] $index] > $vdd / 2.0} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# nearest divided edge to each detector clock, divided minus clock: negative when the divided edge is early
proc loopdeck::skews {divided clock_edges} {
    set result {}
    foreach edge $clock_edges {
        set nearest [lindex $divided 0]
        foreach candidate $divided {
            if {abs($candidate - $edge) < abs($nearest - $edge)} {
                set nearest $candidate
            }
        }
        lappend result [expr {$nearest - $edge}]
    }
    return $result
}

# the skew left by the trim search: mean of the last two detector clocks before tracking that ran on the final
# trim, with the integrator still frozen; divided minus clock
proc loopdeck::search_skew {data divided clocks window_start trim} {
    set time [wave $data time]
    set picked {}
    foreach edge $clocks {
        if {$edge >= $window_start} {
            break
        }
        if {[code $data det_trim 5 [lsearch -sorted -real -bisect $time $edge]] == $trim} {
            lappend picked $edge
        } else {
            set picked {}
        }
    }
    if {![llength $picked]} {
        error "no detector clock on the searched trim $trim before tracking"
    }
    return [mean [skews $divided [lrange $picked end-1 end]]]
}

# mean delay from each reference crossing to the next detector clock, which must come within a period
proc loopdeck::detector_delay {crossings clocks period} {
    set delays {}
    foreach edge $clocks {
        set start [last_before $crossings $edge]
        if {$edge - $start >= $period} {
            error "a detector clock at [format %.3f [expr {$edge * 1e9}]] ns lies a period or more after the reference"
        }
        lappend delays [expr {$edge - $start}]
    }
    return [mean $delays]
}

proc loopdeck::transistor_figures {run settings ratio} {
    variable vdd
    variable fref
    set half [expr {$vdd / 2.0}]
    set data [read_waves]
    set time [wave $data time]
    set ring_period [expr {1.0 / ($ratio * $fref)}]
    set tracked [dict get $run tracked]
    set figures [dict create transistor_points [dict get $run points] transistor_cpu_s [format %.0f [dict get $run seconds]] \
                     transistor_cosim_reversals [dict get $run reversals]]

    # the tracked cycles, from the reference edge after the sequencer reached tracking
    set track_start [dict get $run tracking]
    set reference [lmap edge [measure::crossings $time [wave $data v(ref_in)] $half rise] {
        expr {$edge >= $track_start ? $edge : [continue]}}]
    if {[llength $reference] < $tracked} {
        error "the transistor run has [llength $reference] tracked cycles, not $tracked"
    }
    set reference [lrange $reference 0 [expr {$tracked - 1}]]
    set window_start [lindex $reference 0]
    set window_end [expr {$window_start + $tracked / $fref}]
    set trim [code $data det_trim 5 [lsearch -sorted -real -bisect $time $window_start]]
    dict set figures transistor_trim $trim
    dict set figures trim_end [code $data det_trim 5 [lsearch -sorted -real -bisect $time $window_end]]
    set all_divided [measure::crossings $time [wave $data v(div_out)] $half rise]
    set all_clocks [measure::crossings $time [wave $data v(xdut.det_clk)] $half rise]
    if {[dict exists $settings trim_search] && [dict get $settings trim_search]} {
        dict set figures trim_start [dict get $settings trim]
        dict set figures trim_search_skew_ps [format %.1f [expr {[search_skew $data $all_divided $all_clocks $window_start $trim] * 1e12}]]
    }

    # right count: the divided edge once a reference cycle, within half a ring period of the detector clock
    set divided [lmap edge [measure::crossings $time [wave $data v(div_out)] $half rise] {
        expr {$edge >= $window_start - 2e-9 && $edge < $window_end + 5e-9 ? $edge : [continue]}}]
    set clock_edges [lmap edge [measure::crossings $time [wave $data v(xdut.det_clk)] $half rise] {
        expr {$edge >= $window_start && $edge < $window_end ? $edge : [continue]}}]
    if {[llength $divided] < $tracked - 1 || [llength $clock_edges] < $tracked - 1} {
        error "the transistor run has [llength $divided] divided edges and [llength $clock_edges] detector clocks in $tracked cycles"
    }
    set intervals [lmap a [lrange $divided 0 end-1] b [lrange $divided 1 end] {expr {($b - $a) / $ring_period}}]
    set skews [skews $divided $clock_edges]
    set worst_interval [lindex [lsort -real [lmap value $intervals {expr {abs($value - $ratio)}}]] end]
    set worst_skew [lindex [measure::worst $skews] 0]
    set skew [mean $skews]
    dict set figures transistor_divided_cycles [format %.4f [mean $intervals]]
    dict set figures skew_ps [format %.1f [expr {$skew * 1e12}]]
    dict set figures skew_abs_ps [format %.1f [expr {abs($skew) * 1e12}]]
    set count_ok [expr {$worst_interval < 0.5 && abs($worst_skew) < $ring_period / 2}]
    dict set figures transistor_count_ok $count_ok

    # right sign: the code follows the decisions, early down and late up, and the divided edge moves onto the
    # detector clock, or turns back and stays within 20 ps of it; a loop of the wrong sign runs it away
    set decisions [lmap edge $clock_edges {expr {[measure::value_at $time [wave $data v(early)] [expr {$edge + 2e-9}]] > $half}}]
    set reversals 0
    foreach previous [lrange $decisions 0 end-1] next [lrange $decisions 1 end] {
        incr reversals [expr {$previous != $next}]
    }
    set agree 0
    set steps 0
    foreach edge [lrange $clock_edges 0 end-1] next [lrange $clock_edges 1 end] decision [lrange $decisions 0 end-1] {
        set before [code $data fine 10 [lsearch -sorted -real -bisect $time [expr {$edge + 1e-9}]]]
        set after [code $data fine 10 [lsearch -sorted -real -bisect $time [expr {$next + 1e-9}]]]
        if {$after != $before} {
            incr steps
            incr agree [expr {($after < $before) == $decision}]
        }
    }
    set start_code [code $data fine 10 [lsearch -sorted -real -bisect $time $window_start]]
    set end_code [code $data fine 10 [lsearch -sorted -real -bisect $time $window_end]]
    set first_skew [mean [lmap value [lrange $skews 0 3] {expr {abs($value)}}]]
    set last_skew [mean [lmap value [lrange $skews end-3 end] {expr {abs($value)}}]]
    dict set figures transistor_reversals $reversals
    dict set figures transistor_fine_start $start_code
    dict set figures transistor_fine_end $end_code
    dict set figures transistor_steps $steps
    dict set figures transistor_steps_agreeing $agree
    dict set figures transistor_skew_first_ps [format %.1f [expr {$first_skew * 1e12}]]
    dict set figures transistor_skew_last_ps [format %.1f [expr {$last_skew * 1e12}]]
    set holding [expr {$reversals >= 2 && max($first_skew, $last_skew) <= 20e-12}]
    set sign_ok [expr {2 * $agree >= $steps && ($last_skew <= $first_skew + 2e-12 || $holding)}]
    dict set figures transistor_sign_ok $sign_ok

    # injection lock over the tracked cycles
    set phase_edges [measure::crossings $time [wave $data v(ph0)] $half rise]
    set check [measure::lock_check $reference $phase_edges $window_start $ratio]
    dict set figures transistor_injection_locked [dict get $check locked]
    dict set figures transistor_phase_wander_ps [format %.2f [dict get $check max_phase_dev_ps]]

    # power and spur over the tracked window
    set spur [measure::spur_dbc $time [wave $data v(ph0)] [expr {$ratio * $fref}] $fref $window_start $window_end]
    dict set figures spur_dbc [format %.2f [dict get $spur spur_dbc]]
    set current [measure::average $time [wave $data i(vsupply)] $window_start $window_end]
    dict set figures power_mw [format %.3f [expr {-$current * $vdd * 1e3}]]

    # the tap buffer's and the divider's delays, which the settling run's behavioural blocks take
    set invert [expr {[lindex [wave $data v(div_invert)] end] > $half}]
    set pair [expr {$invert ? [subtract [wave $data v(xdut.s3p)] [wave $data v(xdut.s3n)]] : [subtract [wave $data v(xdut.s3n)] [wave $data v(xdut.s3p)]]}]
    set s3_edges [measure::crossings $time $pair 0 rise]
    set tap_edges [measure::crossings $time [wave $data [expr {$invert ? "v(xdut.tap2)" : "v(xdut.tap5)"}]] $half rise]
    dict set figures transistor_div_invert $invert
    set buffer_delays {}
    set divider_delays {}
    foreach edge $divided {
        set tap [last_before $tap_edges $edge]
        lappend divider_delays [expr {$edge - $tap}]
        lappend buffer_delays [expr {$tap - [last_before $s3_edges $tap]}]
    }
    dict set figures tap_buffer_ps [format %.1f [expr {[mean $buffer_delays] * 1e12}]]
    dict set figures divider_delay_ps [format %.1f [expr {[mean $divider_delays] * 1e12}]]

    # the detector clock's delay from the reference's falling crossing, for the settling run's det_delay
    set reference_falls [measure::crossings $time [subtract [wave $data v(xdut.ref_n)] [wave $data v(xdut.ref_p)]] 0 rise]
    dict set figures det_delay_ps [format %.1f [expr {[detector_delay $reference_falls $clock_edges [expr {1.0 / $fref}]] * 1e12}]]

    # ph0 after the reference phase step, before each firing (falling) reference edge
    if {[dict exists $run step_time]} {
        set falling [measure::crossings $time [wave $data v(ref_in)] $half fall]
        set delays [measure::step_delays $time [wave $data v(ph0)] $half $falling [dict get $run step_time] \
                        [expr {1.0 / $fref}] $ring_period 0.5e-9 [dict get $run step_cycles]]
        dict set figures step_delays_ps [lmap value $delays {format %.2f [expr {$value * 1e12}]}]

        # the ring's own detuning in lock before the step, from its period between the last five pulses
        set pulses [lmap edge [measure::crossings $time [wave $data v(xdut.inj1)] $half rise] {
            expr {$edge < [dict get $run step_time] ? $edge : [continue]}}]
        set free [between_pulses $phase_edges [lrange $pulses end-4 end]]
        dict set figures step_detuning_pct [format %.3f [expr {100.0 * ($ring_period / $free - 1)}]]
        dict set figures step_final_ps [format %.2f [expr {[lindex $delays end] * 1e12}]]
    }
    dict set figures transistor_ok [expr {$count_ok && $sign_ok && [dict get $check locked]}]
    return $figures
}

# the transistor run started in lock

# node voltages at the last point of an ngspice binary raw file, as a dict
proc loopdeck::raw_last {path} {
    if {![file exists $path]} {
        error "no raw file $path"
    }
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set marker [string first "Binary:\n" $data]
    if {$marker < 0} {
        error "$path is not a binary raw file"
    }
    set header [encoding convertfrom ascii [string range $data 0 [expr {$marker - 1}]]]
    if {![regexp -line {^Flags:\s*real} $header]} {
        error "$path holds no real transient data"
    }
    if {![regexp -line {^No\. Variables:\s*(\d+)} $header -> count] || ![regexp -line {^No\. Points:\s*(\d+)} $header -> points]} {
        error "$path has no variable or point count"
    }
    set names {}
    set listing [string range $header [string first "Variables:" $header] end]
    foreach line [lrange [split $listing \n] 1 end] {
        if {[regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
            lappend names $name
        }
    }
    if {[llength $names] != $count} {
        error "$path lists [llength $names] variables, not $count"
    }
    set body [expr {$marker + 8}]
    set size [expr {8 * $count}]
    if {$points < 1 || [string length $data] < $body + $points * $size} {
        error "$path is cut short"
    }
    binary scan [string range $data [expr {$body + ($points - 1) * $size}] [expr {$body + $points * $size - 1}]] q$count values
    set result {}
    foreach name $names value $values {
        if {[regexp {^v\((.+)\)$} $name -> node]} {
            dict set result $node $value
        }
    }
    return $result
}

# .ic lines that put the analog top where the tuning deck's snapshot left the same blocks. Nodes named in
# skipped belong to the tuning deck's bench; a pin of the top keeps its name, the rest move under xdut.
proc loopdeck::state_ic {state ports skipped} {
    set lines {}
    set terms {}
    dict for {node value} $state {
        if {[string first # $node] >= 0 || $node in $skipped} {
            continue
        }
        if {![string is double -strict $value] || abs($value) > 10} {
            error "the snapshot holds [list $value] V at $node"
        }
        set name [expr {$node in $ports ? $node : "xdut.$node"}]
        lappend terms "v($name)=[format %.6g $value]"
        if {[llength $terms] == 8} {
            lappend lines ".ic [join $terms]"
            set terms {}
        }
    }
    if {[llength $terms]} {
        lappend lines ".ic [join $terms]"
    }
    if {[llength $lines] < 10} {
        error "the snapshot gave only [llength $lines] lines of initial conditions"
    }
    return $lines
}

# instance lines of the analog top, continuations joined, for the given instance names
proc loopdeck::top_instances {names} {
    variable top
    set handle [open $top]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set found {}
    foreach line [split $text \n] {
        set name [lindex [regexp -all -inline {\S+} $line] 0]
        if {$name in $names} {
            dict set found $name [regexp -all -inline {\S+} $line]
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "the analog top has no instance $name"
        }
    }
    return [lmap name $names {dict get $found $name}]
}

# The blocks that the tuning deck leaves out (aligner, divider, detector and det_delay) alone at the transistor
# run's start: their inputs from the ring held at the snapshot, the pins at the bench's levels at time zero. The
# whole top's operating point with only the snapshot held needs gmin and source stepping at ff (about 850 s), so
# the transistor run holds these nodes as well.
proc loopdeck::path_start {settings snapshot} {
    variable vdd
    variable folder
    set state [dict get $snapshot state]
    set levels [dict create vdd $vdd sleep 0 rst_n 0 div_invert 0 div_align 0]
    foreach bit {0 1} level [bits [dict get $settings ratio_code] 2] {
        dict set levels div_sel$bit [expr {$level * $vdd}]
    }
    foreach bit {0 1 2 3 4} level [bits [lindex [dict get $settings trim_probe] 0] 5] {
        dict set levels det_trim$bit [expr {$level * $vdd}]
    }

    set lines [list [deck_head "isovane loop: divider path at the transistor run's start"]]
    set held {}
    foreach instance [top_instances {xalign xdiv xbbpd xdet}] {
        lappend lines [join [lmap net $instance {expr {$net eq "vss" ? 0 : $net}}]]
        foreach net [lrange $instance 1 end-1] {
            if {$net eq "vss" || [dict exists $held $net]} {
                continue
            }
            if {[dict exists $levels $net]} {
                dict set held $net [dict get $levels $net]
            } elseif {[dict exists $state $net]} {
                dict set held $net [dict get $state $net]
            }
        }
    }
    foreach net {trig_a trig_b tap5 tap2 ref_p ref_n} {
        if {![dict exists $held $net]} {
            error "the snapshot holds no $net for the divider path's start"
        }
    }
    dict for {net level} $held {
        lappend lines "vheld_$net $net 0 [format %.6g $level]"
    }
    # det_delay's copy of the pol flop is never clocked, so its slave keeps whatever the operating point gives;
    # start it where the whole top's operating point left it at tt (q high)
    lappend lines ".nodeset v(xdet.xtap_pol.s)=0" \
        ".control" "op" "set filetype=binary" "write path_start.raw" ".endc" ".end"
    ngspice path_start [join $lines \n]

    set result {}
    dict for {node value} [raw_last [file join $folder path_start.raw]] {
        if {![dict exists $held $node]} {
            dict set result $node $value
        }
    }
    return $result
}

# time after the snapshot of the first falling reference edge (its mid point) that meets the ring at the lock
# point: phase_zero ring cycles after a rising crossing of ph0, within half a cycle from the earliest time
proc loopdeck::lock_edge {crossings period phase_zero snapshot earliest} {
    if {[llength $crossings] < 3} {
        error "[llength $crossings] crossings of ph0 before the snapshot, 3 needed"
    }
    if {$period <= 0 || $phase_zero < 0 || $phase_zero >= 0.5} {
        error "no lock edge from a period of $period s and a lock phase of $phase_zero"
    }
    set last [lindex $crossings end]
    if {$last > $snapshot || $snapshot - $last > 1.5 * $period} {
        error "the last crossing of ph0 lies [format %.3f [expr {($snapshot - $last) * 1e9}]] ns before the snapshot"
    }
    set edge [expr {$last + $phase_zero * $period - $snapshot}]
    set halves [expr {ceil(($earliest - $edge) / (0.5 * $period))}]
    return [expr {$edge + $halves * 0.5 * $period}]
}

# ph0's crossings and period in the snapshot run, and the state at its end
proc loopdeck::snapshot_read {level} {
    variable folder
    variable snapshot_time
    set data [measure::read_wrdata [file join $folder snapshot_waves.txt]]
    set crossings [measure::crossings [wave $data time] [wave $data v(ph0)] $level rise]
    if {[llength $crossings] < 8} {
        error "the snapshot run gave [llength $crossings] crossings of ph0, 8 needed"
    }
    set period [expr {([lindex $crossings end] - [lindex $crossings 0]) / ([llength $crossings] - 1)}]
    set high [measure::value_at [wave $data time] [wave $data v(ref_in)] $snapshot_time]
    if {$high < 0.9 * $level * 2} {
        error "the reference is not high at the snapshot ([format %.2f $high] V)"
    }
    return [dict create crossings $crossings period $period state [raw_last [file join $folder snapshot.raw]]]
}

# the analog top from the snapshot's state and the divider path's start, the first falling reference edge at edge
# (mid point). The bench holds the pins at first: injection on and div_invert the complement of pol from 1 ns (the
# operating point was not found with either from the start), the divider restarted from the second cycle, and the
# trim at two codes over the third and fourth; the skews of those two cycles give the trim of equal
# crossings, which the logic takes as its preset. The logic then bursts to tracking and takes the pins over. The run
# goes on for the tracked cycles, and with a step {shift cycles} the reference then moves by shift in a high half
# cycle and the run goes on.
proc loopdeck::lock_deck {settings snapshot edge tracked step saved} {
    variable vdd
    variable fref
    variable solver
    variable waves
    set half [expr {$vdd / 2.0}]
    set period [expr {1.0 / $fref}]
    set ramp 150e-12
    set delay [expr {$edge - $ramp / 2}]
    set pins [lmap port [top_ports] {expr {$port eq "vss" ? 0 : $port}}]
    set skipped {vdd sleep enable mode clock_source edge_source edge_at ref_source}
    foreach prefix {band fine} count {5 10} {
        for {set bit 0} {$bit < $count} {incr bit} {
            lappend skipped $prefix$bit
        }
    }

    # bench pins before the logic takes over
    set trim_switch [expr {$edge + 2.5 * $period}]
    set trim_estimate [expr {$edge + 3.5 * $period}]
    set measure [probe_end $edge]
    dict set settings burst_start [expr {$edge + 3.55 * $period}]
    dict set settings hold [expr {$edge + 3.97 * $period}]
    set align_on [expr {$edge + 0.55 * $period}]
    set align_off [expr {$edge + 1.55 * $period}]
    set enable "v pwl(0 0 1n 0 1.05n $vdd)"
    set bench [dict create inj_en $enable inj2_en $enable div_invert "b V = v(bench_inj_en) / $vdd * ($vdd - v(pol))" \
                   div_align "v pwl(0 0 $align_on 0 [expr {$align_on + 50e-12}] $vdd $align_off $vdd [expr {$align_off + 50e-12}] 0)"]
    lassign [dict get $settings trim_probe] first second
    set estimate_lines {}
    set ramp_end [expr {$trim_switch + 50e-12}]
    set estimate_end [expr {$trim_estimate + 50e-12}]
    foreach bit {0 1 2 3 4} a [bits $first 5] b [bits $second 5] {
        set a [expr {$a * $vdd}]
        set b [expr {$b * $vdd}]
        dict set bench det_trim$bit "b V = v(trim_probe$bit) + v(trim_estimate$bit)"
        lappend estimate_lines \
            "vtrim_probe$bit trim_probe$bit 0 pwl([join [lmap value [list 0 $a $trim_switch $a $ramp_end $b $trim_estimate $b $estimate_end 0] {format %.6g $value}]])" \
            "vtrim_estimate$bit trim_estimate$bit 0 pwl(0 0 [format %.6g $trim_estimate] 0 [format %.6g $estimate_end] 0)"
    }
    dict set settings bench $bench

    set lines [list [deck_head "isovane loop: transistor run started in lock"] \
        "vsupply vdd 0 $vdd" \
        "vref ref_source 0 pulse($vdd 0 [format %.6g $delay] $ramp $ramp [expr {$period / 2 - $ramp}] $period)" \
        "rref ref_source ref_in 50" \
        "xdut [join $pins] isovane" \
        {*}[lmap index {0 1 2 3 4 5} {string cat "cph$index ph$index 0 20f"}] \
        "clogic_clk ref_clk 0 20f" "clogic_div div_out 0 5f" "clogic_early early 0 5f" "clogic_pol pol 0 5f" \
        {*}$estimate_lines \
        {*}[state_ic [dict get $snapshot state] [top_ports] $skipped] \
        {*}[expr {[dict exists $snapshot path] ? [state_ic [dict get $snapshot path] [top_ports] {}] : {}}] \
        [logic_lines $settings]]

    set after [expr {($tracked + 1.5) / $fref}]
    set stop [expr {$edge + (6 + $tracked + ([llength $step] ? [lindex $step 1] + 2 : 0)) * $period}]
    lappend lines ".option xtrtol=7" {*}[expr {$solver eq "klu" ? {".option klu"} : {}}] \
        ".save [join $saved]" ".control" "set wr_singlescale" "set wr_vecnames" \
        "stop when time > [format %.6g $measure]" \
        "tran 2p [format %.6g $stop] 0 25p" \
        "let probe_stop = time\[length(time) - 1\]" \
        "echo \"probe_stop = \$&probe_stop\"" \
        {*}[trim_estimate_lines $settings [expr {$edge + 1.5 * $period}] [expr {$edge + 2.5 * $period}] \
                [expr {1.0 / ([dict get $settings ratio] * $fref)}] $trim_estimate] \
        "delete all" \
        "stop when v(tracking) > $half" \
        "resume" \
        "let event_time = time\[length(time) - 1\]" \
        "echo \"event_time = \$&event_time\"" \
        "if event_time < [format %.6g [expr {$stop * 0.999}]]" \
        "  delete all" \
        "  let end_time = event_time + $after" \
        "  stop when time > \$&end_time" \
        "  resume" \
        {*}[step_lines $delay $step $vdd 0] \
        "end" \
        "let end_time = time\[length(time) - 1\]" \
        "echo \"end_time = \$&end_time\"" \
        "wrdata $waves [join $saved]" "rusage tranpoints" ".endc" ".end"
    return [join $lines \n]
}

# control lines: the divided edge less the detector clock in the cycles from first and second (the detector
# clock's first rise after each, the divided edge's first rise from half a ring period before it), the trim unit
# from the two codes of trim_probe, and the code of equal crossings, built from the heaviest weight down and
# rounded to the nearest unit; it goes to the bench's trim and the logic's preset
proc loopdeck::trim_estimate_lines {settings first second ring_period from} {
    variable vdd
    set half [expr {$vdd / 2.0}]
    set weights [dict get $settings trim_weights]
    lassign [dict get $settings trim_probe] code_a code_b
    set units_a 0
    set units_b 0
    foreach weight $weights a [bits $code_a 5] b [bits $code_b 5] {
        incr units_a [expr {$weight * $a}]
        incr units_b [expr {$weight * $b}]
    }
    if {$units_a == $units_b} {
        error "trim codes $code_a and $code_b load the same units"
    }
    set total [tcl::mathop::+ {*}$weights]
    set lines {}
    foreach name {a b} start [list $first $second] {
        lappend lines "let clk_$name = 0" "let div_$name = 0" \
            "meas tran clk_$name when v(xdut.det_clk)=$half rise=1 td=[format %.6g $start]" \
            "let from_$name = clk_$name - [format %.6g [expr {$ring_period / 2}]]" \
            "meas tran div_$name when v(div_out)=$half rise=1 td=\$&from_$name" \
            "let skew_$name = div_$name - clk_$name" \
            "echo \"trim_probe_skew_$name = \$&skew_$name\""
    }
    lappend lines "let trim_unit = (skew_a - skew_b) / [expr {$units_b - $units_a}]" \
        "echo \"trim_probe_unit = \$&trim_unit\"" \
        "if trim_unit < 1e-13" "  let trim_unit = 1e-13" "end" \
        "let rest = $units_a + skew_a / trim_unit" \
        "if rest < 0" "  let rest = 0" "end" "if rest > $total" "  let rest = $total" "end" \
        "let trim_code = 0"
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set weight [lindex $weights $bit]
        lappend lines "let level$bit = 0" "if rest + 0.5 >= $weight" "  let level$bit = $vdd" "  let rest = rest - $weight" \
            "  let trim_code = trim_code + [expr {1 << $bit}]" "end" \
            "alter @vtrim_estimate$bit\[pwl\] = \[ 0 0 [format %.6g $from] 0 [format %.6g [expr {$from + 50e-12}]] \$&level$bit \]" \
            "alter vpreset[expr {29 + $bit}] dc = \$&level$bit"
    }
    lappend lines "echo \"trim_estimate = \$&trim_code\""
    return $lines
}

# end of the probe cycles, where the first transient stops for the trim
proc loopdeck::probe_end {edge} {
    variable fref
    return [expr {$edge + 3.4 / $fref}]
}

proc loopdeck::lock_run {settings snapshot edge tracked {step {}}} {
    variable waves
    variable fref
    set waves transistor_waves.txt
    set saved {v(ref_in) v(ph0) v(lock) v(early) v(div_out) v(div_align) v(div_invert) v(inj_en) v(tracking)
        v(xdut.tap2) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(fine9)
        v(det_trim0) v(det_trim1) v(det_trim2) v(det_trim3) v(det_trim4) v(band0) v(band1) v(band2) v(band3) v(band4)
        v(xdut.det_clk) v(xdut.inj1) v(xdut.tap5) v(xdut.s1p) v(xdut.s1n) v(xdut.s3p) v(xdut.s3n)
        v(xdut.ref_p) v(xdut.ref_n) v(pol) i(vsupply)}
    dict set snapshot path [path_start $settings $snapshot]
    set run [ngspice transistor [lock_deck $settings $snapshot $edge $tracked $step $saved]]
    dict set run measure [probe_end $edge]
    set found [values [dict get $run log]]
    require $found {end_time event_time probe_stop trim_probe_skew_a trim_probe_skew_b trim_probe_unit trim_estimate} "the transistor run"
    if {[dict get $found probe_stop] < [dict get $run measure] - 1e-12} {
        error "the transistor run stopped at [dict get $found probe_stop] s, before its probe cycles ended"
    }
    foreach name {trim_probe_skew_a trim_probe_skew_b} {
        if {abs([dict get $found $name]) > 0.5 / ([dict get $settings ratio] * $fref)} {
            error "the transistor run's $name is [dict get $found $name] s, the divided edge not restarted onto the detector clock"
        }
    }
    if {[dict get $found trim_probe_unit] <= 0} {
        error "a larger trim did not delay the detector clock: [dict get $found trim_probe_unit] s a unit"
    }
    foreach name {trim_probe_skew_a trim_probe_skew_b trim_probe_unit trim_estimate} {
        dict set run $name [dict get $found $name]
    }
    if {[dict get $found end_time] - [dict get $found event_time] < $tracked / $fref} {
        error "the transistor run never reached tracking"
    }
    dict set run stop [dict get $found end_time]
    dict set run tracking [dict get $found event_time]
    dict set run tracked $tracked
    if {[llength $step]} {
        require $found {step_time} "the transistor run"
        dict set run step_time [dict get $found step_time]
        dict set run step_shift [lindex $step 0]
        dict set run step_cycles [lindex $step 1]
    }
    return $run
}

# the settling run on the model's ring: reference buffer, replica stages, receivers, pulse generators, det_delay,
# aligner and detector on transistors, the oscillator and divider the phase-domain ring of model/isovane_ring.va

namespace eval loopdeck {
    variable settle_first_edge 5e-9
    variable settle_step 250e-12

    # det_delay's clock came 30 ps late at ss with the 250 ps step, so the step is held to the transistor run's
    # 25 ps from each firing edge until the tap's window closes
    variable settle_edge_step 25e-12
    variable settle_window {0.2e-9 2.4e-9}
    variable settle_source 200
    variable replica_prefixes {xf xsl xrep xcrep xcfa xcfb xpka xpkb xda xdb xdl xdm xba xbb cvrep cf csleep_n cdl_ cda_ crep}
}

# the replica stages of ring_core with their follower supply and loads, as a subcircuit whose ring rail is a port
proc loopdeck::replica_subcircuit {} {
    variable netlist
    variable replica_prefixes
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set inside 0
    set body {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+ring_core\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {![llength $body]} {
        error "the netlist holds no ring_core subcircuit"
    }
    set kept {}
    foreach line $body {
        set name [string tolower [lindex [string trim $line] 0]]
        foreach prefix $replica_prefixes {
            if {[string match $prefix* $name]} {
                lappend kept [string trim $line]
                break
            }
        }
    }
    foreach name {xrepa xrepb xfpass xcrep xdap xbap} {
        if {[lsearch -glob $kept "$name *"] < 0} {
            error "ring_core in the netlist has no $name"
        }
    }
    return [join [list ".subckt settle_replicas vdd vss vrail vbn sleep b0 b1 b2 b3 b4 ref_p ref_n repa_p repa_n repb_p repb_n" \
                      {*}$kept ".ends"] \n]
}

# the model's ring law near the start code and its pull, both from the tuning run: f = f_band0 (1 + fine_span F/1023)
# through the start code's own frequency with the slope of the two fine points
proc loopdeck::settle_parameters {tune target} {
    set code [dict get $tune response_fine]
    set slope [expr {[dict get $tune slope_mhz] * 1e6}]
    set at_code [expr {$target * (1 + [dict get $tune free_detuning_pct] / 100.0)}]
    set base [expr {$at_code - $slope * $code}]
    if {$base <= 0 || $slope <= 0} {
        error "no ring law from [format %.4g $at_code] Hz at code $code and [format %.4g $slope] Hz a code"
    }
    set parameters [dict create f_band0 $base band_slope 0 fine_span [expr {$slope * 1023 / $base}] \
                        temp_linear 0 temp_square 0 frequency_scale 1 wake_delay 0 wake_step 0 sampled 0]
    dict for {name value} [dict get $tune pull] {
        if {$name ne "phase_zero"} {
            dict set parameters $name $value
        }
    }
    return $parameters
}

# 10 to 90% rise time, mean over the rising edges of a waveform
proc loopdeck::rise_time {time values vdd} {
    set lows [measure::crossings $time $values [expr {0.1 * $vdd}] rise]
    set highs [measure::crossings $time $values [expr {0.9 * $vdd}] rise]
    set rises {}
    foreach high $highs {
        set low ""
        foreach candidate $lows {
            if {$candidate < $high} {
                set low $candidate
            }
        }
        if {$low ne "" && $high - $low < 0.5e-9} {
            lappend rises [expr {$high - $low}]
        }
    }
    if {[llength $rises] < 3} {
        error "[llength $rises] clean rising edges, 3 needed for a rise time"
    }
    return [mean $rises]
}

# The divided clock and the aligner's tap from the transistor run's tracked cycles, placed against the firing edge as
# they lie in the transistor lock. The model's ring locks at its own phase, which is not the transistor ring's
# (theta_tr, ph0's phase at the firing edge less the pull's zero), so the edges are referred to the model's lock
# point rather than to the ring's phase. The fit's error is the largest miss, over the cycles, of the lag that the
# ring's phase in that cycle gives.
proc loopdeck::divided_fit {figures run phase_zero ratio} {
    variable vdd
    variable fref
    set half [expr {$vdd / 2.0}]
    set data [read_waves]
    set time [wave $data time]
    set period [expr {1.0 / ($ratio * $fref)}]
    set start [dict get $run tracking]
    set stop [expr {[dict exists $run step_time] ? [dict get $run step_time] : [dict get $run stop]}]
    set firing [lmap edge [measure::crossings $time [wave $data v(ref_in)] $half fall] {
        expr {$edge > $start && $edge < $stop - 3e-9 ? $edge : [continue]}}]
    if {[llength $firing] < 4} {
        error "[llength $firing] tracked firing edges in the transistor run, 4 needed for the divided clock's fit"
    }
    set rings [measure::crossings $time [wave $data v(ph0)] $half rise]
    set divided [measure::crossings $time [wave $data v(div_out)] $half rise]
    set taps [measure::crossings $time [wave $data v(xdut.tap5)] $half rise]
    set delays {}
    set thetas {}
    set tap_sin 0.0
    set tap_cos 0.0
    set pi [expr {acos(-1)}]
    foreach edge $firing {
        set phase [expr {($edge - [last_before $rings $edge]) / $period}]
        set theta [expr {$phase - $phase_zero}]
        set theta [expr {$theta - round($theta)}]
        set lag [expr {[first_after $divided $edge] - $edge}]
        if {$lag > 0.5 / $fref} {
            error "the divided edge lags a firing edge by [format %.3f [expr {$lag * 1e9}]] ns"
        }
        lappend thetas $theta
        lappend delays $lag
        set tap [expr {([first_after $taps $edge] - $edge) / $period}]
        set tap_sin [expr {$tap_sin + sin(2 * $pi * $tap)}]
        set tap_cos [expr {$tap_cos + cos(2 * $pi * $tap)}]
    }
    set delay [mean $delays]
    set offset [expr {[mean $thetas] * $period}]
    set error [tcl::mathfunc::max {*}[lmap value $delays theta $thetas {expr {abs($value + $theta * $period - $delay - $offset)}}]]
    set tap_phase [expr {atan2($tap_sin, $tap_cos) / (2 * $pi)}]
    return [dict create divided_delay $delay fit_error $error lock_offset $offset tap_phase [expr {$tap_phase - floor($tap_phase)}] \
                tap_edge [rise_time $time [wave $data v(xdut.tap5)] $vdd] \
                divided_edge [rise_time $time [wave $data v(div_out)] $vdd] \
                invert [dict get $figures transistor_div_invert] cycles [llength $firing]]
}

# snapshot nodes of the blocks that the settling deck keeps, under the same names
proc loopdeck::settle_ic {state} {
    set lines {}
    set terms {}
    set top {ref_p ref_n ref_clk vbn repa_p repa_n repb_p repb_n trig_a trig_b inj1 inj2}
    dict for {node value} $state {
        set kept [expr {$node in $top || [regexp {^x(ref|bias|rxa|rxb|pulse1|pulse2)\.} $node]
                        || [regexp {^xring\.(vrep|ftail|fout|fdiode|sleep_n|da_[pn]|dl_[pn]|xrep[ab]\..*)$} $node]}]
        if {!$kept || [string first # $node] >= 0} {
            continue
        }
        if {![string is double -strict $value] || abs($value) > 10} {
            error "the snapshot holds [list $value] V at $node"
        }
        lappend terms "v($node)=[format %.6g $value]"
        if {[llength $terms] == 8} {
            lappend lines ".ic [join $terms]"
            set terms {}
        }
    }
    if {[llength $terms]} {
        lappend lines ".ic [join $terms]"
    }
    if {[llength $lines] < 5} {
        error "the snapshot gave only [llength $lines] lines of initial conditions for the settling deck"
    }
    return $lines
}

# The settling deck. The logic starts from presets at the zero-detuning code and searches the trim in lock; at
# tracking it is reset with the fine code stepped high and that trim. When it turns injection on again the reference
# is moved so that the ring stands a quarter period from a lock point, and the run goes on to lock and hold cycles.
proc loopdeck::settle_deck {settings parameters divided state limits} {
    variable vdd
    variable fref
    variable solver
    variable waves
    variable settle_first_edge
    variable settle_step
    variable settle_window
    variable settle_source
    variable settle_edge_step
    set half [expr {$vdd / 2.0}]
    set period [expr {1.0 / $fref}]
    set ratio [dict get $settings ratio]
    set ring_period [expr {$period / $ratio}]
    set ramp 150e-12
    set delay [expr {$settle_first_edge - $ramp / 2}]
    set model_delay [expr {($settle_first_edge - 0.25 * $period) * 1e9}]
    lassign $settle_window open shut

    # ring phase against the reference at time 0: the zero-detuning lock point
    dict set parameters phase_start [expr {-$ratio * $fref * $model_delay * 1e-9}]
    dict set parameters divided_delay [dict get $divided divided_delay]
    dict set parameters edge_window $shut
    dict set parameters edge_step $settle_edge_step
    dict set parameters divided_gain [expr {2.1972245773362196 / (2 * acos(-1) * $fref * [dict get $divided divided_edge])}]
    set tap_gain [expr {2.1972245773362196 / (2 * acos(-1) * [dict get $divided tap_edge] / $ring_period)}]
    set model_line ".model isovane_ring_model isovane_ring vdd=$vdd fref=$fref"
    dict for {name value} $parameters {
        append model_line " $name=[format %.10g $value]"
    }

    set blocks [list \
        "xref vdd 0 ref_in sleep ref_clk ref_p ref_n ref_buffer" \
        "xbias vdd 0 sleep vbn bias" \
        "xring vdd 0 vrail vbn sleep band0 band1 band2 band3 band4 ref_p ref_n repa_p repa_n repb_p repb_n settle_replicas" \
        "xrxa vdd 0 repa_p repa_n sleep trig_a phase_buffer" "xrxb vdd 0 repb_p repb_n sleep trig_b phase_buffer" \
        "xpulse1 vdd 0 trig_a inj_en inj1 pulse_gen" "xpulse2 vdd 0 trig_b inj2_en inj2 pulse_gen" \
        "xdet vdd 0 ref_p ref_n sleep det_trim0 det_trim1 det_trim2 det_trim3 det_trim4 det_clk det_delay" \
        "xalign vdd 0 trig_a trig_b tap5 div_align rst_n sleep pol restart aligner" \
        "xbbpd vdd 0 det_clk div_out div_outb early bbpd"]
    set invert [expr {[dict get $divided invert] ? "$vdd - v(div_invert)" : "v(div_invert)"}]
    set lines [list [deck_head "isovane loop: settling run on the model's ring"] [replica_subcircuit] \
        "vsupply vdd 0 $vdd" \
        "vref ref_source 0 pulse($vdd 0 [format %.6g $delay] $ramp $ramp [expr {$period / 2 - $ramp}] $period)" \
        "rref ref_source ref_in 50" \
        {*}$blocks {*}[top_wires $blocks] \
        "clogic_clk ref_clk 0 20f" "clogic_div div_out 0 5f" "clogic_early early 0 5f" "clogic_pol pol 0 5f" \
        "crestart_load restart 0 2f" \
        "vrail_model vrail 0 [format %.6g [dict get $state xring.vrail]]" \
        "vcommon common 0 [format %.6g [expr {0.5 * [dict get $state xring.vrail]}]]" \
        "xload1 common inj1 common 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1" \
        "xload2 common inj2 common 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1" \
        "vmodel_delay model_delay 0 [format %.6g $model_delay]" \
        "vmodel_temp model_temp 0 [dict get $settings temperature]" \
        "binvert model_invert 0 V = $invert" \
        "nring model_delay model_temp sleep inj_en inj2_en band0 band1 band2 band3 band4" \
        "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 div_sel0 div_sel1 model_invert restart" \
        "+ 0 0 0 0 0 model_clk model_early model_pol model_div phase detuning isovane_ring_model" \
        $model_line \
        "rdivided model_div div_out $settle_source" \
        "bdivided_b model_div_b 0 V = $vdd - v(model_div)" \
        "rdivided_b model_div_b div_outb $settle_source" \
        "vwindow window 0 pulse(0 1 [format %.6g [expr {$settle_first_edge + $open}]] 100p 100p [format %.6g [expr {$shut - $open - 100e-12}]] $period)" \
        "btap tap_model 0 V = v(window) * $vdd * 0.5 * (1 + tanh([format %.6g $tap_gain] * sin(6.283185307179586 * ($ratio * ($fref * time - 0.25) + v(phase) - [format %.6g [dict get $divided tap_phase]]))))" \
        "rtap tap_model tap5 $settle_source" \
        "btheta theta 0 V = v(phase) + [expr {$ratio * $fref * 1e-9}] * v(model_delay)" \
        {*}[settle_ic $state] \
        [settle_reset [logic_lines $settings]]]

    # presets of the second part: fine stepped high, trim from the search, no search
    set fine_bits [bits [dict get $settings fine_step] 10]
    set preset_lines {}
    foreach bit {0 1 2 3 4 5 6 7 8} {
        lappend preset_lines "alter vpreset[expr {20 + $bit}] dc = [expr {[lindex $fine_bits $bit] * $vdd}]"
    }
    lappend preset_lines "alter vpreset37 dc = [expr {[lindex $fine_bits 9] * $vdd}]" "alter vpreset36 dc = 0"
    foreach bit {0 1 2 3 4} {
        lappend preset_lines "let trim_level = (v(det_trim$bit)\[length(time) - 1\] gt $half) * $vdd" \
            "alter vpreset[expr {29 + $bit}] dc = \$&trim_level"
    }

    # the reference moves earlier by shift, in the middle of a flat part of its waveform, so no edge is made
    set move [list \
        "let theta_now = v(theta)\[length(time) - 1\]" \
        "let offset = theta_now - 0.25" \
        "let shift = (offset - 0.5 * floor(2 * offset)) * $ring_period" \
        "echo \"settle_theta_before = \$&theta_now\"" \
        "echo \"settle_shift = \$&shift\"" \
        "let moved = $delay - shift" \
        "alter @vref\[pulse\] = \[ $vdd 0 \$&moved $ramp $ramp [expr {$period / 2 - $ramp}] $period \]" \
        "let moved = [expr {$settle_first_edge + $open}] - shift" \
        "alter @vwindow\[pulse\] = \[ 0 1 \$&moved 100p 100p [format %.6g [expr {$shut - $open - 100e-12}]] $period \]" \
        "let moved = $model_delay - shift * 1e9" \
        "alter vmodel_delay dc = \$&moved"]

    lassign $limits search_limit inject_limit lock_limit hold
    set total [expr {$search_limit + 2e-9 + $inject_limit + $lock_limit + ($hold + 2) * $period}]
    set saved {v(ref_in) v(lock) v(inj_en) v(tracking) v(div_out) v(det_clk) v(early) v(pol) v(div_invert) v(restart)
        v(theta) v(tap5) v(rst_n) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(fine9)
        v(det_trim0) v(det_trim1) v(det_trim2) v(det_trim3) v(det_trim4)}
    lappend lines ".option xtrtol=7" {*}[expr {$solver eq "klu" ? {".option klu"} : {}}] \
        ".save [join $saved]" ".control" "set wr_singlescale" "set wr_vecnames" \
        "pre_osdi [dict get $settings osdi]" \
        "stop when v(tracking) > $half" \
        "stop when time > [format %.6g $search_limit]" \
        "tran 10p [format %.6g $total] 0 [format %.6g $settle_step] uic" \
        "let search_end = time\[length(time) - 1\]" \
        "echo \"search_end = \$&search_end\"" \
        "let tracking_now = v(tracking)\[length(time) - 1\]" \
        "if tracking_now > $half" \
        {*}[lmap line $preset_lines {string cat "  " $line}] \
        "  let reset_low = search_end + 0.2n" \
        "  let reset_fall = search_end + 0.25n" \
        "  let reset_high = search_end + 1.2n" \
        "  let reset_rise = search_end + 1.25n" \
        "  alter @vreset\[pwl\] = \[ 0 0 50p 0 60p $vdd \$&reset_low $vdd \$&reset_fall 0 \$&reset_high 0 \$&reset_rise $vdd \]" \
        "  delete all" \
        "  let reset_end = reset_rise + 1n" \
        "  stop when time > \$&reset_end" \
        "  resume" \
        "  delete all" \
        "  let give_up = reset_end + [format %.6g $inject_limit]" \
        "  stop when v(inj_en) > $half" \
        "  stop when time > \$&give_up" \
        "  resume" \
        "  let step_time = time\[length(time) - 1\]" \
        "  let inject_now = v(inj_en)\[length(time) - 1\]" \
        "  if inject_now > $half" \
        "    echo \"step_time = \$&step_time\"" \
        {*}[lmap line $move {string cat "    " $line}] \
        "    delete all" \
        "    let give_up = step_time + [format %.6g $lock_limit]" \
        "    stop when v(lock) > $half" \
        "    stop when time > \$&give_up" \
        "    resume" \
        "    let lock_stop = time\[length(time) - 1\]" \
        "    echo \"lock_stop = \$&lock_stop\"" \
        "    let lock_now = v(lock)\[length(time) - 1\]" \
        "    if lock_now > $half" \
        "      delete all" \
        "      let end_time = lock_stop + [format %.6g [expr {($hold + 1.5) * $period}]]" \
        "      stop when time > \$&end_time" \
        "      resume" \
        "    end" \
        "  end" \
        "end" \
        "let end_time = time\[length(time) - 1\]" \
        "echo \"end_time = \$&end_time\"" \
        "wrdata $waves [join $saved]" "rusage tranpoints" ".endc" ".end"
    return [join $lines \n]
}

# The logic leaves reset at once and a burst of eight fast clocks takes it through its preset and most of its
# power-up wait; ref_clk clocks it from its first rise, which turns injection on. The reset source has three more
# points far beyond the run, so that the control can place the second reset.
proc loopdeck::settle_reset {text} {
    variable vdd
    variable settle_first_edge
    set old_reset "vreset reset_source 0 pwl(0 0 25n 0 25.1n $vdd)"
    set old_clock {aref_clk [ref_clk] [d_ref_clk]}
    if {[string first $old_reset $text] < 0 || [string first $old_clock $text] < 0} {
        error "the logic lines hold no reset source or clock bridge of the known form"
    }
    set points {0 0 0.3n 0}
    for {set index 0} {$index < 8} {incr index} {
        set rise [expr {0.4e-9 + $index * 0.15e-9}]
        lappend points [format %.6g $rise] 0 [format %.6g [expr {$rise + 10e-12}]] $vdd \
            [format %.6g [expr {$rise + 75e-12}]] $vdd [format %.6g [expr {$rise + 85e-12}]] 0
    }
    set switch [format %.6g [expr {$settle_first_edge + 2.5e-9}]]
    return [string map [list $old_reset "vreset reset_source 0 pwl(0 0 50p 0 60p $vdd 1 $vdd 1.1 $vdd 1.2 $vdd 1.3 $vdd)" \
                            $old_clock {aref_clk [logic_clock] [d_ref_clk]}] $text]\n[join [list \
                "vburst burst 0 pwl([join $points])" \
                "blogic_clock logic_clock 0 V = time < $switch ? v(burst) : v(ref_clk)"] \n]
}

proc loopdeck::settle_run {settings parameters divided state limits} {
    variable waves
    set waves settle_waves.txt
    set run [ngspice settle [settle_deck $settings $parameters $divided $state $limits]]
    set found [values [dict get $run log]]
    require $found {search_end end_time} "the settling run"
    foreach name {search_end step_time settle_theta_before settle_shift lock_stop end_time} {
        if {[dict exists $found $name]} {
            dict set run $name [dict get $found $name]
        }
    }
    return $run
}

# Lock from the settling run's waveforms: declared by the logic after the step and never lost, held for hold
# reference cycles, the divided edge keeping its phase against the reference (the ring locked) and lying within a
# quarter ring period of the detector clock (the right crossing) over every held cycle. lock_cycles counts reference
# cycles from the step to the declaration.
proc loopdeck::lock_count {step stop rises falls reference divided clocks ratio hold} {
    variable fref
    foreach {name values} [list rises $rises falls $falls reference $reference divided $divided clocks $clocks] {
        foreach value $values {
            if {![string is double -strict $value]} {
                error "lock_count: $name holds [list $value], not a time"
            }
        }
    }
    foreach {name value} [list step $step stop $stop] {
        if {![string is double -strict $value]} {
            error "lock_count: $name is [list $value], not a time"
        }
    }
    if {$stop <= $step} {
        error "lock_count: the run stops at $stop s, not after the step at $step s"
    }
    set ring_period [expr {1.0 / ($ratio * $fref)}]
    set rises [lmap edge $rises {expr {$edge > $step ? $edge : [continue]}}]
    set falls [lmap edge $falls {expr {$edge > $step ? $edge : [continue]}}]
    set result [dict create declared 0 losses [llength $falls] ok 0]
    if {![llength $rises] || ([llength $falls] && [lindex $falls end] > [lindex $rises end])} {
        return $result
    }
    set lock_time [lindex $rises end]
    dict set result declared 1
    dict set result lock_cycles [expr {int(ceil(($lock_time - $step) * $fref))}]
    set held [expr {int(floor(($stop - $lock_time) * $fref))}]
    dict set result held_cycles $held

    set held_reference [lmap edge $reference {expr {$edge >= $lock_time && $edge < $stop - 0.5 / $fref ? $edge : [continue]}}]
    set check [measure::lock_check $held_reference $divided $lock_time $ratio -divided 1]
    dict set result waveform_locked [dict get $check locked]
    dict set result phase_wander_ps [format %.2f [dict get $check max_phase_dev_ps]]

    set held_clocks [lmap edge $clocks {expr {$edge >= $lock_time && $edge < $stop ? $edge : [continue]}}]
    if {[llength $held_clocks] < max($held - 1, 2)} {
        error "lock_count: [llength $held_clocks] detector clocks in $held held cycles"
    }
    set skews [skews $divided $held_clocks]
    set worst [lindex [measure::worst $skews] 0]
    dict set result worst_skew_ps [format %.1f [expr {$worst * 1e12}]]
    dict set result mean_skew_ps [format %.1f [expr {[mean $skews] * 1e12}]]
    set right [expr {abs($worst) < $ring_period / 4}]
    dict set result right_crossing $right
    dict set result ok [expr {$held >= $hold && [dict get $check locked] && $right}]
    return $result
}

proc loopdeck::settle_figures {run ratio hold} {
    variable vdd
    variable fref
    set half [expr {$vdd / 2.0}]
    set data [read_waves]
    set time [wave $data time]
    set figures [dict create settle_points [dict get $run points] settle_cpu_s [format %.0f [dict get $run cpu]]]
    set search_end [dict get $run search_end]
    dict set figures settle_trim [code $data det_trim 5 [lsearch -sorted -real -bisect $time $search_end]]
    if {![dict exists $run step_time]} {
        return $figures
    }
    set step [dict get $run step_time]
    dict set figures settle_step_ns [format %.3f [expr {$step * 1e9}]]
    dict set figures settle_fine_step [code $data fine 10 [lsearch -sorted -real -bisect $time [expr {$step + 1e-9}]]]
    dict set figures settle_theta_start [format %.4f [measure::value_at $time [wave $data v(theta)] [expr {$step + 0.1e-9}]]]
    set rises [measure::crossings $time [wave $data v(lock)] $half rise]
    set falls [measure::crossings $time [wave $data v(lock)] $half fall]
    set reference [measure::crossings $time [wave $data v(ref_in)] $half rise]
    set divided [measure::crossings $time [wave $data v(div_out)] $half rise]
    set clocks [measure::crossings $time [wave $data v(det_clk)] $half rise]
    set restarts [measure::crossings $time [wave $data v(restart)] $half rise]
    dict set figures settle_restarts [llength [lmap edge $restarts {expr {$edge > $step ? $edge : [continue]}}]]
    set count [lock_count $step [dict get $run end_time] $rises $falls $reference $divided $clocks $ratio $hold]
    dict for {name value} $count {
        dict set figures settle_$name $value
    }
    set end [lsearch -sorted -real -bisect $time [dict get $run end_time]]
    dict set figures settle_fine_end [code $data fine 10 $end]
    dict set figures settle_invert_end [expr {[lindex [wave $data v(div_invert)] $end] > $half}]
    return $figures
}
