package require Tcl 8.6

namespace eval inject {
    variable folder ""
    variable header ""
    variable netlist ""
    variable top ""
    variable vdd 1.8

    # phase response plan: coarse phases over the half period, then rounds of one sample either side of
    # the end of each mode's narrower side, at these offsets
    variable coarse 16
    variable refine {0.015625 0.0078125 0.00390625}

    # samples closer than this along the half period are not joined by a chord, because their scatter
    # would dominate its slope
    variable chord_gap 0.01

    # a sample's edge comes at least this many ring periods after the last, and the reference is high
    # for 3 ns before every falling edge
    variable spacing 4.5
    variable high_ns 3.0

    # confirming runs at the specification's detuning, four edges each
    variable confirm 0.015
    variable confirm_edges 4

    # a starting point with a node further than this outside the supply fails the bench
    variable start_margin 0.3

    # the fine DAC's output is taken at this rail voltage, and its resistance between the two below
    variable dac_rail 1.15
    variable dac_sweep {1.10 1.20}
}

# ngspice in batch mode in the run folder; any error line or a bad exit fails the bench
proc inject::ngspice {name text} {
    variable folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {![file exists $log]} {
        error "ngspice $name left no log"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$failed} {
        error "ngspice $name failed: [string range $message 0 300]; see $log"
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small|interrupted due to error|failed!} $line]} {
            error "ngspice $name: [string trim $line]; see $log"
        }
    }
    return $output
}

# every name = value line, repeats kept, as {name value} pairs
proc inject::values {log} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "unreadable value of $name: \"$value\""
            }
            lappend result [list $name $value]
        }
    }
    return $result
}

proc inject::all {pairs name} {
    return [lmap pair [lsearch -all -inline -index 0 -exact $pairs $name] {lindex $pair 1}]
}

proc inject::one {pairs name} {
    set found [all $pairs $name]
    if {[llength $found] == 0} {
        error "the run printed no $name"
    }
    return [lindex $found end]
}

# starting points

# The node voltages of every "Initial Transient Solution" table that batch ngspice prints, in order, each
# as a dict of node and volts. Branch currents are left out. A table with an unreadable row fails.
proc inject::start_points {log} {
    set points {}
    set point {}
    set state outside
    foreach line [split $log \n] {
        set text [string trim $line]
        switch -- $state {
            outside {
                if {$text eq "Initial Transient Solution"} {
                    set state title
                    set point [dict create]
                }
            }
            title {
                if {[regexp {^Node\s+Voltage$} $text]} {
                    set state rule
                } elseif {![regexp {^-+$} $text] && $text ne ""} {
                    error "a starting point's table has no header: \"$text\""
                }
            }
            rule {
                if {[regexp {^-+\s+-+$} $text]} {
                    set state rows
                } else {
                    error "a starting point's table has no rule under its header: \"$text\""
                }
            }
            rows {
                if {$text eq ""} {
                    if {[dict size $point] == 0} {
                        error "a starting point's table is empty"
                    }
                    lappend points $point
                    set state outside
                } elseif {[regexp {^(\S+)\s+(\S+)$} $text -> node value] && [string is double -strict $value]} {
                    if {![string match *#branch $node]} {
                        dict set point $node $value
                    }
                } else {
                    error "unreadable row of a starting point: \"$text\""
                }
            }
        }
    }
    if {$state eq "rows" && [dict size $point] > 0} {
        lappend points $point
    } elseif {$state ne "outside"} {
        error "the log ends inside a starting point's table"
    }
    return $points
}

# nodes of one starting point that lie more than margin outside 0 to vdd, furthest first, as {node volts}
proc inject::outside_supply {point vdd margin} {
    set outside {}
    dict for {node value} $point {
        set beyond [expr {max(-$value, $value - $vdd)}]
        if {$beyond > $margin} {
            lappend outside [list $node $value $beyond]
        }
    }
    return [lmap entry [lsort -real -decreasing -index 2 $outside] {lrange $entry 0 1}]
}

# fails unless exactly count starting points were printed and all of them lie within the supply
proc inject::check_starts {log count vdd margin} {
    set points [start_points $log]
    if {[llength $points] != $count} {
        error "the log holds [llength $points] starting points, not the $count transients run"
    }
    set index 0
    foreach point $points {
        set outside [outside_supply $point $vdd $margin]
        if {[llength $outside] > 0} {
            set named [lmap entry [lrange $outside 0 4] {format "%s at %.3g V" {*}$entry}]
            error "transient [incr index] starts with [llength $outside] nodes outside the supply: [join $named {, }]"
        }
        incr index
    }
    return [llength $points]
}

# phase response

proc inject::wrap {value} {
    return [expr {$value - floor($value + 0.5)}]
}

# One sample of the phase response, from the lead of the ring's last crossing ahead of the reference's
# falling edge and the span from that crossing to one after the pulses have settled, all in ps. Returns
# the phase of the crossing ahead of the edge in ring periods, in [0, 1), and the step that the pulses
# gave the ring, positive when they delay it.
proc inject::response_sample {lead span period} {
    foreach {name value} [list lead $lead span $span period $period] {
        if {![string is double -strict $value]} {
            error "a response sample's $name is not a number: \"$value\""
        }
    }
    if {$period <= 0} {
        error "a ring period must be positive, not $period"
    }
    if {$lead <= 0 || $lead > 1.2 * $period} {
        error "the crossing ahead of an edge leads it by $lead ps, not by up to a period"
    }
    if {$span < 2 * $period} {
        error "the crossing after the pulses comes $span ps after the one ahead of them, before the ring has settled"
    }
    return [list [lead_phase $lead $period] [wrap [expr {double($span) / $period}]]]
}

# phase of a crossing that leads an edge, in ring periods, in [0, 1)
proc inject::lead_phase {lead period} {
    set phase [expr {-double($lead) / $period}]
    return [expr {$phase - floor($phase)}]
}

# largest advance and largest delay of a list of {phase step} samples, stable or not, in ring periods,
# each positive when the response reaches that way
proc inject::extremes {samples} {
    if {[llength $samples] < 2} {
        error "a phase response needs at least 2 samples, got [llength $samples]"
    }
    set steps [lmap sample $samples {lindex $sample 1}]
    return [list [expr {-[tcl::mathfunc::min {*}$steps]}] [expr {[tcl::mathfunc::max {*}$steps]}]]
}

# Largest advance and delay at which the response leaves a stable lock point, in ring periods, each
# positive when the response reaches that way. Each sample is joined to the next one at least chord_gap
# further along the half period by a chord. A lock point on a chord is stable when the chord's slope lies between -2 and 0, because a
# phase error e becomes (1 + slope) e a reference cycle later. The stable chords' steps are merged into
# ranges, and the range that holds zero is returned. Near the largest advance the response can steepen
# beyond -2, where the ring alternates about its lock point and slips.
proc inject::stable_extremes {samples} {
    set folded [half_period $samples]
    if {[llength $folded] < 2} {
        error "a phase response needs at least 2 samples, got [llength $folded]"
    }
    variable chord_gap
    set ranges {}
    set count [llength $folded]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $folded $index] half step
        set gap 0.0
        for {set ahead 1} {$ahead < $count && $gap <= $chord_gap} {incr ahead} {
            set next [expr {$index + $ahead}]
            lassign [lindex $folded [expr {$next % $count}]] next_half next_step
            set gap [expr {$next_half - $half + ($next >= $count ? 0.5 : 0.0)}]
        }
        if {$gap <= $chord_gap} {
            continue
        }
        set slope [expr {($next_step - $step) / $gap}]
        if {$slope > -2 && $slope < 0} {
            lappend ranges [list $next_step $step]
        }
    }
    set merged {}
    foreach range [lsort -real -index 0 $ranges] {
        lassign $range low high
        if {[llength $merged] > 0 && $low <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max($high, [lindex $merged end 1])}]
        } else {
            lappend merged $range
        }
    }
    foreach range $merged {
        lassign $range low high
        if {$low <= 0 && $high >= 0} {
            return [list [expr {-$low}] $high]
        }
    }
    error "the phase response has no stable lock point at zero detuning"
}

# Lock range of one pulse mode at ratio N from its response, as fractions of the frequency: a slow ring
# needs an advance of N times its detuning each reference cycle, a fast one a delay. Returns the slow
# side, the fast side and the smaller of the two.
proc inject::lock_range {samples ratio} {
    lassign [stable_extremes $samples] advance delay
    set slow [expr {$advance / $ratio}]
    set fast [expr {$delay / $ratio}]
    return [list $slow $fast [expr {min($slow, $fast)}]]
}

# the samples by phase within the half period, the pulse's own period, as {half step}
proc inject::half_period {samples} {
    set folded [lmap sample $samples {
        lassign $sample phase step
        list [expr {(2 * $phase - floor(2 * $phase)) / 2.0}] $step
    }]
    return [lsort -real -index 0 $folded]
}

# the DAC's output from its sweep: current at the rail voltage and the resistance between the sweep's ends
proc inject::dac_output {pairs} {
    set currents [all $pairs dac_current]
    set voltages [all $pairs dac_voltage]
    if {[llength $currents] != 3 || [llength $voltages] != 3} {
        error "the DAC run printed [llength $currents] currents and [llength $voltages] voltages, not 3"
    }
    lassign $currents at low high
    lassign $voltages rail low_voltage high_voltage
    if {$at <= 0 || $low <= $high} {
        error "the DAC's output does not fall as its voltage rises: [join $currents {, }] A"
    }
    return [list $at [expr {($high_voltage - $low_voltage) / ($low - $high)}]]
}

# circuits

# the analog top's wire estimates on the nets that the bench builds
proc inject::top_wires {missing} {
    variable top
    set handle [open $top]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(c\w+)\s+(\S+)\s+vss\s+(\S+)\s*$} $line -> name node value] && $node ni $missing} {
            lappend lines "$name $node 0 $value"
        }
    }
    if {[llength $lines] < 10} {
        error "the analog top gave only [llength $lines] wire estimates"
    }
    return $lines
}

proc inject::head {title} {
    variable header
    variable netlist
    return [list $title ".include \"$header\"" ".include \"$netlist\""]
}

# bias and fine DAC at mid code into a rail held by the bench
proc inject::dac_deck {} {
    variable vdd
    variable dac_rail
    variable dac_sweep
    set lines [head "isovane inject: fine DAC output at mid code"]
    lappend lines "vsupply vdd 0 $vdd" "vsleep sleep 0 0" "vrail vring 0 $dac_rail" \
        "xbias vdd 0 sleep vbn bias" \
        "xdac vdd 0 vbn sleep fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vring fine_dac" \
        "cw_vbn vbn 0 10f"
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend lines "vfine$bit fine$bit 0 [expr {$bit == 9 ? $vdd : 0}]"
    }
    lappend lines ".control" "set num_threads=1"
    foreach voltage [list $dac_rail {*}$dac_sweep] {
        lappend lines "alter vrail dc = $voltage" "op" "let current = i(vrail)" \
            "echo \"dac_voltage = $voltage\"" "echo \"dac_current = \$&current\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Ring core, bias, reference buffer, replica receivers and the three pulse generators of the top, with the
# twelve ring buffers. The fine DAC is a bench current source with its measured output resistance, which
# halves the cost of a time point. Codes, enables and the reference are sources that the control block
# alters.
proc inject::circuit {dac_current dac_resistance} {
    variable vdd
    variable dac_rail
    set source [expr {$dac_current - ($vdd - $dac_rail) / $dac_resistance}]
    set lines [list "vsupply vdd 0 $vdd" "vsleep sleep 0 0" \
        "venable1 inj_en 0 pulse(0 0 1 100p 100p 1 2)" "venable2 inj2_en 0 pulse(0 0 1 100p 100p 1 2)" \
        "vref ref_source 0 pulse(0 $vdd 1 150p 150p 1n 2)" "rref ref_source ref_in 50" \
        "xref vdd 0 ref_in 0 ref_clk ref_p ref_n ref_buffer" \
        "xbias vdd 0 sleep vbn bias" \
        "idac vdd vring dc $source" "rdac vdd vring $dac_resistance" \
        "xring vdd 0 vring vbn sleep band0 band1 band2 band3 band4 inj1 inj2 ref_p ref_n" \
        "+ repa_p repa_n repb_p repb_n s1p s1n s2p s2n s3p s3n ring_core" \
        "xrxa vdd 0 repa_p repa_n sleep trig_a phase_buffer" "xrxb vdd 0 repb_p repb_n sleep trig_b phase_buffer" \
        "xpulse1 vdd 0 trig_a inj_en inj1 pulse_gen" "xpulse2 vdd 0 trig_b inj2_en inj2 pulse_gen" \
        "xpulse3 vdd 0 trig_a vdd pulse_det pulse_gen"]

    # det_delay's input, its first inverter, stands for the block
    lappend lines "cdet_input pulse_det 0 5f" "cref_clk ref_clk 0 20f"
    set index 0
    foreach {inp inn} {s1p s1n s2n s2p s3p s3n s1n s1p s2p s2n s3n s3p} {
        lappend lines "xph$index vdd 0 $inp $inn sleep ph$index phase_buffer" "cph$index ph$index 0 20f" \
            "xtap$index vdd 0 $inp $inn sleep tap$index phase_buffer"
        incr index
    }
    lappend lines {*}[top_wires {restart div_out div_outb det_clk}]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "vband$bit band$bit 0 0"
    }

    # ring start, band plates where a long run leaves them
    set start {s1p 0 s1n 1.1 s2p 1.1 s2n 0 s3p 0.55 s3n 0.55}
    lappend lines ".ic [join [lmap {node level} $start {string cat "v($node)=$level"}]]"
    foreach {stage side level} {1 n 1.045 2 p 1.045 3 p 0.52 3 n 0.52} {
        lappend lines ".ic [join [lmap bit {0 1 2 3 4} {string cat "v(xring.xst$stage.xbk$side.m$bit)=$level"}]]"
    }

    # The feedback resistor of every phase buffer is guessed near its level for the buffer's input.
    # Newton's method from the initial conditions alone can land on a second solution of the resistor's
    # model with tens of volts across it, which holds the receiver's output at a rail.
    set guesses {"v(xrxa.fb)=0.69" "v(xrxb.fb)=0.69"}
    set index 0
    foreach {inp inn} {s1p s1n s2n s2p s3p s3n s1n s1p s2p s2n s3n s3p} {
        set difference [expr {[dict get $start $inp] - [dict get $start $inn]}]
        set level [expr {$difference > 0 ? 0.69 : ($difference < 0 ? 0.29 : 0.49)}]
        lappend guesses "v(xph$index.fb)=$level" "v(xtap$index.fb)=$level"
        incr index
    }
    lappend lines ".nodeset [join $guesses]"
    return $lines
}

# control block

proc inject::band_set_lines {} {
    variable vdd
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set low [expr {1 << $bit}]
        lappend lines "let level = $vdd * (floor(band_now / $low) - 2 * floor(band_now / [expr {2 * $low}]))" \
            "alter vband$bit dc = \$&level"
    }
    return $lines
}

# the DAC's current at its rail voltage, as the bench source and its resistance give it
proc inject::current_set_lines {} {
    variable vdd
    variable dac_rail
    return [list "let source = current_now - ($vdd - $dac_rail) / dac_resistance" "alter idac dc = \$&source"]
}

# A crossing of stage 1 rising, the first after a time, checked to lie after it and within a period and
# a half. A failed measure keeps its old value, which lies before the time and fails the check.
proc inject::crossing_lines {name from} {
    return [list "meas tran $name when v(s1p)=v(s1n) rise=1 td=\$&$from" \
        "if $name < $from" "  let faults = faults + 1" "end" \
        "if $name > $from + 1.5 * period_guess" "  let faults = faults + 1" "end"]
}

# Free-running frequency at the present codes, three periods from 2.5 ns; the run stops once a ring at
# the lowest frequency expected has made them. The rail's mean starts the next transient's rail.
proc inject::frequency_lines {name lowest_mhz} {
    set stop [format %.3gn [expr {3.5 + 3.3e3 / $lowest_mhz}]]
    return [list {*}[band_set_lines] {*}[current_set_lines] "tran 20p $stop 0 20p" "let starts = starts + 1" \
        "let period_guess = 1e-6 / $lowest_mhz" "let from = 2.5n" {*}[crossing_lines first from] \
        "meas tran last when v(s1p)=v(s1n) rise=4 td=2.5n" \
        "let $name = 3 / (last - first) / 1e6" "meas tran rail_now avg v(xring.vrail) from=2.5n to=$stop" \
        "echo \"search_band = \$&band_now\"" "echo \"search_current = \$&current_now\"" \
        "echo \"search_mhz = \$&$name\""]
}

# band whose frequency at the DAC's mid-code current lies nearest above the target, from a line of 1/f
# against band through bands 0 and 12
proc inject::band_lines {target} {
    return [list \
        "let band_now = floor((1 / $target - 1 / band_a_mhz) / ((1 / band_b_mhz - 1 / band_a_mhz) / 12))" \
        "if band_now < 0" "  let band_now = 0" "end" "if band_now > 31" "  let band_now = 31" "end"]
}

# Current for a target from one run at the mid-code current and one at the current that a ring whose
# frequency followed the current would need: a power law through the two.
proc inject::current_lines {target} {
    return [list "let current_now = dac_current" {*}[frequency_lines mid_mhz [expr {0.8 * $target}]] \
        "let current_now = dac_current * $target / mid_mhz" {*}[frequency_lines near_mhz [expr {0.9 * $target}]] \
        "let exponent = ln(near_mhz / mid_mhz) / ln(current_now / dac_current)" \
        "if exponent < 0.3" "  let exponent = 0.3" "end" "if exponent > 1.5" "  let exponent = 1.5" "end" \
        "let current_now = current_now * exp(ln($target / near_mhz) / exponent)"]
}

# The replica transient at the present codes, injection off: the ring's period from crossings after
# 3.5 ns, both replicas from the reference's falling edge at 8.5 ns, the one the pulses follow. For N = 8
# the transient goes on into the phase response, so it is stopped at 11.5 ns and not ended.
proc inject::replica_lines {ratio} {
    variable vdd
    set stop [expr {$ratio == 8 ? "500n" : "11n"}]
    set lines [list {*}[band_set_lines] {*}[current_set_lines] \
        "alter @vref\[pulse\] = \[ 0 $vdd 3.5n 150p 150p 4.85n 1 \]"]
    if {$ratio == 8} {
        lappend lines "stop when time > 11.5n" "tran 20p $stop 0 20p"
    } else {
        lappend lines "tran 20p $stop 0 20p"
    }
    lappend lines "let starts = starts + 1" \
        "meas tran first when v(s1p)=v(s1n) rise=1 td=3.5n" "meas tran last when v(s1p)=v(s1n) rise=5 td=3.5n" \
        "let period = (last - first) / 4" "let stage = period / 6" \
        "meas tran edge when v(ref_p)=v(ref_n) fall=1 td=8n" \
        "meas tran edge_a when v(repa_p)=v(repa_n) rise=1 td=8n" \
        "meas tran edge_b when v(repb_p)=v(repb_n) rise=1 td=8n" \
        "meas tran rail_mean avg v(xring.vrail) from=5n to=8.5n" \
        "meas tran follower_mean avg v(xring.vrep) from=5n to=8.5n" \
        "meas tran follower_low min v(xring.vrep) from=8.5n to=11n" \
        "let delay_a = (edge_a - edge) * 1e12" "let delay_b = (edge_b - edge_a) * 1e12" \
        "let stage_ps = stage * 1e12" "let ring_mhz = 1e-6 / period" \
        "let offset_mv = (follower_mean - rail_mean) * 1e3" "let droop_mv = (follower_mean - follower_low) * 1e3" \
        "echo \"replica_ratio = $ratio\"" "echo \"replica_band = \$&band_now\"" \
        "echo \"replica_current = \$&current_now\"" \
        "echo \"replica_ring_mhz = \$&ring_mhz\"" "echo \"replica_stage_ps = \$&stage_ps\"" \
        "echo \"replica_delay_a_ps = \$&delay_a\"" "echo \"replica_delay_b_ps = \$&delay_b\"" \
        "echo \"replica_follower_offset_mv = \$&offset_mv\"" "echo \"replica_follower_droop_mv = \$&droop_mv\""
    return $lines
}

# Only the nodes that the control block reads are kept, which saved about a tenth of the bench's CPU.
# A reset forgets the list. The starting points that the bench checks are printed whole all the same.
proc inject::save_line {} {
    return "save v(s1p) v(s1n) v(ref_p) v(ref_n) v(repa_p) v(repa_n) v(repb_p) v(repb_n) v(xring.vrail) v(xring.vrep)"
}

# Places the next falling edge so that the ring's last crossing ahead of it lies at target_phase of a
# period before it, no earlier than earliest, from the last crossing before the present stop. The
# reference rises high_ns before the edge and falls once, or every period_now when that is set.
proc inject::place_lines {} {
    variable vdd
    variable high_ns
    return [list "let from = stop_time - 1.05 * period" {*}[crossing_lines last_crossing from] \
        "let offset = last_crossing + (1 - target_phase) * period" \
        "let count = ceil((earliest - offset) / period)" "if count < 0" "  let count = 0" "end" \
        "let edge_now = offset + count * period" \
        "let rise_now = edge_now - ${high_ns}n" "let width_now = ${high_ns}n - 150p" \
        "alter @vref\[pulse\] = \[ 0 $vdd \$&rise_now 150p 150p \$&width_now \$&period_now \]" \
        "let level_now = $vdd * enable2_now" "let switch_time = stop_time + 50p" \
        "alter @venable2\[pulse\] = \[ \$&level_was \$&level_now \$&switch_time 100p 100p 1 2 \]" \
        "let level_was = level_now"]
}

# runs on to a time and stops there
proc inject::run_to_lines {time} {
    return [list "delete all" "let stop_time = $time" "stop when time > \$&stop_time" "resume" \
        "let stop_time = time\[length(time) - 1\]"]
}

# Phase response of both pulses and of pulse 1 alone in the free-running transient at 800 MHz. Each
# sample is one falling edge placed at a chosen phase of the ring, with the modes taking turns, and the
# crossing ahead of the next edge is the one after the pulses. Coarse samples alternate between the two
# halves of the period, and each refining round adds a sample either side of the end of each mode's
# narrower side, as far as the samples so far show it.
proc inject::response_lines {} {
    variable vdd
    variable coarse
    variable refine
    variable spacing
    variable high_ns
    set lines [list "let stop_time = time\[length(time) - 1\]" \
        "meas tran free_first when v(s1p)=v(s1n) rise=1 td=3.5n" \
        "meas tran free_last when v(s1p)=v(s1n) rise=6 td=3.5n" \
        "let free_period = (free_last - free_first) / 5" "let period = free_period" \
        "let period_guess = period" "let free_mhz = 1e-6 / free_period" "echo \"free_mhz = \$&free_mhz\"" \
        "let free_period_ps = free_period * 1e12" "echo \"free_period_ps = \$&free_period_ps\"" \
        "let switch_time = stop_time + 50p" \
        "alter @venable1\[pulse\] = \[ 0 $vdd \$&switch_time 100p 100p 1 2 \]" \
        "let period_now = 1" "let level_was = 0" "let sample = 0" \
        "let earliest = stop_time + ${high_ns}n + 50p"]

    # plan: mode (1 pulse 1 alone, 2 both) and half-period phase of each coarse sample; refining samples
    # get their phase when they are reached
    set plan {}
    for {set index 0} {$index < $coarse} {incr index} {
        set half [expr {($index + 0.5) / (2.0 * $coarse)}]
        foreach mode {2 1} {
            lappend plan [list $mode [expr {$half + ($index % 2) * 0.5}] ""]
        }
    }
    foreach offset $refine {
        foreach side {-1 1} {
            foreach mode {2 1} {
                lappend plan [list $mode "" [expr {$side * $offset}]]
            }
        }
    }
    set total [llength $plan]
    lappend lines "let samples = $total"

    set index 0
    foreach entry $plan {
        lassign $entry mode phase refining
        lappend lines "let enable2_now = [expr {$mode == 2 ? 1 : 0}]" "let mode_now = $mode"
        if {$phase ne ""} {
            lappend lines "let target_phase = $phase"
        } else {
            lappend lines {*}[narrower_lines] \
                "let target_phase = best_half + $refining + 0.5 * (sample - 2 * floor(sample / 2))" \
                "let target_phase = target_phase - floor(target_phase)"
        }
        lappend lines {*}[place_lines] {*}[run_to_lines "edge_now + 2 * period"] \
            "let from = edge_now - 1.1 * period" {*}[crossing_lines crossing_now from] \
            "if crossing_now >= edge_now" "  let faults = faults + 1" "end" \
            "let from = edge_now - 2.1 * period" {*}[crossing_lines crossing_early from] \
            "let sample_mode\[sample\] = mode_now" "let sample_before\[sample\] = crossing_now" \
            "let phase_now = (crossing_now - edge_now) / period" \
            "let sample_half\[sample\] = (2 * phase_now - floor(2 * phase_now)) / 2" \
            "let sample_phase\[sample\] = phase_now - floor(phase_now)" \
            "if sample > 0" \
            "  let last_sample = sample - 1" \
            "  let change = (crossing_now - sample_before\[last_sample\]) / period" \
            "  let sample_step\[last_sample\] = change - floor(change + 0.5)" \
            {*}[insert_lines] \
            {*}[span_lines] \
            "end" \
            "let lead_ps = (edge_now - crossing_now) * 1e12" \
            "echo \"response_mode = \$&mode_now\"" "echo \"response_lead_ps = \$&lead_ps\"" \
            "let earliest = edge_now + $spacing * period" \
            "if earliest < stop_time + ${high_ns}n + 50p" "  let earliest = stop_time + ${high_ns}n + 50p" "end" \
            "let sample = sample + 1"
        incr index
    }
    return $lines
}

# the last sample's span from its own crossing ahead of the edge to the one ahead of this edge, and the
# period between this crossing and the one before it, which shows whether the ring had settled
proc inject::span_lines {} {
    return [list "  let span_ps = (crossing_now - sample_before\[last_sample\]) * 1e12" \
        "  let settled_ps = (crossing_now - crossing_early) * 1e12" \
        "  echo \"response_span_ps = \$&span_ps\"" "  echo \"response_period_ps = \$&settled_ps\""]
}

# The last sample, its step now known, goes into its mode's list of samples sorted by phase within the
# half period (32 places a mode), so that the scans below take one pass.
proc inject::insert_lines {} {
    return [list "  let mode_was = sample_mode\[last_sample\]" "  let base = 32 * (mode_was - 1)" \
        "  let position = sorted_count\[mode_was\]" "  let half_was = sample_half\[last_sample\]" \
        "  while position > 0" \
        "    let below = base + position - 1" \
        "    if sorted_half\[below\] <= half_was" "      break" "    end" \
        "    let above = below + 1" \
        "    let sorted_half\[above\] = sorted_half\[below\]" "    let sorted_step\[above\] = sorted_step\[below\]" \
        "    let sorted_phase\[above\] = sorted_phase\[below\]" \
        "    let position = position - 1" \
        "  end" \
        "  let slot = base + position" "  let sorted_half\[slot\] = half_was" \
        "  let sorted_step\[slot\] = sample_step\[last_sample\]" "  let sorted_phase\[slot\] = sample_phase\[last_sample\]" \
        "  let sorted_count\[mode_was\] = sorted_count\[mode_was\] + 1"]
}

# The sample at least chord_gap along the half period from the one at index from (a place in mode_now's
# sorted list), as index to, with the gap between them; direction 1 looks ahead and -1 back. Without
# one, gap stays at or under chord_gap.
proc inject::neighbour_lines {from to direction} {
    variable chord_gap
    return [list "let step_count = 1" "let gap = 0" \
        "while step_count < count" \
        "  let $to = $from + $direction * step_count" "  let wrap = 0" \
        "  if $to >= count" "    let $to = $to - count" "    let wrap = 0.5" "  end" \
        "  if $to < 0" "    let $to = $to + count" "    let wrap = 0.5" "  end" \
        "  let gap = $direction * (sorted_half\[base + $to\] - sorted_half\[base + $from\]) + wrap" \
        "  if gap > $chord_gap" "    break" "  end" \
        "  let step_count = step_count + 1" \
        "end"]
}

# slope of the chord from index first to index second along the half period, and stable set to 1 when
# it lies between -2 and 0
proc inject::stable_lines {first second} {
    return [list "let stable = 0" \
        "let slope = (sorted_step\[base + $second\] - sorted_step\[base + $first\]) / gap" \
        "if slope > -2" "  if slope < 0" "    let stable = 1" "  end" "end"]
}

proc inject::nearest_lines {index} {
    return [list "if abs(sorted_step\[base + $index\] - wanted) < nearest_error" \
        "  let nearest_error = abs(sorted_step\[base + $index\] - wanted)" \
        "  let nearest_phase = sorted_phase\[base + $index\]" "end"]
}

# The stable range of mode_now's response that holds zero, as the scans of the bench's figure read it:
# from the stable chord that crosses zero, ahead while the chords stay stable to the end of its
# advance (advance_half, advance_value) and back to the end of its delay (delay_half, delay_value). The
# sample in it whose step lies nearest wanted gives nearest_phase.
proc inject::range_lines {} {
    return [list "let base = 32 * (mode_now - 1)" "let count = sorted_count\[mode_now\]" \
        "let delay_value = -1" "let delay_half = 0.25" "let advance_value = -1" "let advance_half = 0.25" \
        "let nearest_error = 1" "let nearest_phase = 0.25" "let zero = -1" \
        "let scan = 0" \
        "while scan < count" \
        {*}[lmap line [neighbour_lines scan next 1] {string cat "  " $line}] \
        "  if gap > $inject::chord_gap" \
        "    if sorted_step\[base + scan\] >= 0" "      if sorted_step\[base + next\] <= 0" \
        {*}[lmap line [stable_lines scan next] {string cat "        " $line}] \
        "        if stable > 0" "          let zero = scan" "          break" "        end" \
        "      end" "    end" \
        "  end" \
        "  let scan = scan + 1" \
        "end" \
        "if zero >= 0" \
        "  let current = zero" "  let walked = 0" \
        "  while walked < count" \
        {*}[lmap line [neighbour_lines current next 1] {string cat "    " $line}] \
        "    if gap <= $inject::chord_gap" "      break" "    end" \
        {*}[lmap line [stable_lines current next] {string cat "    " $line}] \
        "    if stable < 1" "      break" "    end" \
        {*}[lmap line [nearest_lines current] {string cat "    " $line}] \
        "    let current = next" "    let walked = walked + 1" \
        "  end" \
        {*}[lmap line [nearest_lines current] {string cat "  " $line}] \
        "  let advance_value = -sorted_step\[base + current\]" "  let advance_half = sorted_half\[base + current\]" \
        "  let current = zero" "  let walked = 0" \
        "  while walked < count" \
        {*}[lmap line [neighbour_lines current next -1] {string cat "    " $line}] \
        "    if gap <= $inject::chord_gap" "      break" "    end" \
        {*}[lmap line [stable_lines next current] {string cat "    " $line}] \
        "    if stable < 1" "      break" "    end" \
        "    let current = next" "    let walked = walked + 1" \
        {*}[lmap line [nearest_lines current] {string cat "    " $line}] \
        "  end" \
        "  let delay_value = sorted_step\[base + current\]" "  let delay_half = sorted_half\[base + current\]" \
        "end"]
}

# the end of mode_now's narrower side as best_half
proc inject::narrower_lines {} {
    return [list "let wanted = 0" {*}[range_lines] "let best_half = advance_half" \
        "if delay_value < advance_value" "  let best_half = delay_half" "end"]
}

# Locked runs with both pulses at plus and minus the confirming detuning. Each enters at the phase of
# the sample in the stable range of both pulses whose step lies nearest the drift that the detuning asks
# for.
proc inject::confirm_lines {} {
    variable confirm
    variable confirm_edges
    variable spacing
    variable high_ns
    set lines [list "let enable2_now = 1" "let mode_now = 2"]
    set remaining [llength {1 -1}]
    foreach side {1 -1} {
        incr remaining -1
        lappend lines "let wanted = 8 * $side * $confirm" {*}[range_lines] "let target_phase = nearest_phase" \
            "let period_now = 8 * (1 + $side * $confirm) * free_period" \
            {*}[place_lines] "let first_edge = edge_now" \
            "echo \"confirm_side = $side\"" "echo \"confirm_entry = \$&target_phase\"" \
            "let edge_index = 0" \
            "while edge_index < $confirm_edges" \
            "  let edge_now = first_edge + edge_index * period_now" \
            {*}[lmap line [run_to_lines "edge_now - 0.05 * period"] {string cat "  " $line}] \
            "  let from = edge_now - 1.1 * period" \
            {*}[lmap line [crossing_lines crossing_now from] {string cat "  " $line}] \
            "  if crossing_now >= edge_now" "    let faults = faults + 1" "  end" \
            "  let lead_ps = (edge_now - crossing_now) * 1e12" "  echo \"confirm_lead_ps = \$&lead_ps\"" \
            {*}[expr {$side == 1 ? [list "  if edge_index = 0" "    let last_sample = sample - 1" \
                "    let from = edge_now - 2.1 * period" {*}[lmap line [crossing_lines crossing_early from] {string cat "    " $line}] \
                {*}[lmap line [span_lines] {string cat "  " $line}] "  end"] : {}}] \
            "  let edge_index = edge_index + 1" \
            "end"

        # the run's last pulse fires, and the next run is placed once the ring has settled from it
        if {$remaining > 0} {
            lappend lines {*}[run_to_lines "edge_now + 2 * period"] \
                "let earliest = edge_now + $spacing * period" \
                "if earliest < stop_time + ${high_ns}n + 50p" "  let earliest = stop_time + ${high_ns}n + 50p" "end"
        }
    }
    return $lines
}

proc inject::deck {dac_current dac_resistance} {
    set lines [head "isovane inject: replicas, phase response and lock range"]
    lappend lines ".param vstart=1.15" {*}[circuit $dac_current $dac_resistance] \
        ".ic v(xring.vrail)={vstart} v(xring.vrep)={vstart}" \
        ".control" "set num_threads=1" "let dac_current = $dac_current" "let dac_resistance = $dac_resistance" \
        "let faults = 0" "let starts = 0" "let rail_now = 1.15"
    foreach name {sample_mode sample_before sample_phase sample_half sample_step sorted_half sorted_step sorted_phase} {
        lappend lines "let $name = vector(64) * 0"
    }
    lappend lines "let sorted_count = vector(3) * 0"

    # tuning line
    lappend lines [save_line] "let current_now = dac_current" \
        "let band_now = 0" {*}[frequency_lines band_a_mhz 900] \
        "let band_now = 12" {*}[frequency_lines band_b_mhz 550]

    # The follower and the rail start every later transient where the tuning line left the rail. The
    # rail moves by under 10 mV over the bands and currents that follow, and each reset costs a reload.
    lappend lines "alterparam vstart = \$&rail_now" "reset" [save_line]

    # replicas at 600 and 700 MHz, then 800 MHz, whose transient runs on into the phase response
    foreach ratio {6 7 8} {
        set target [expr {$ratio * 100}]
        lappend lines {*}[band_lines $target] {*}[current_lines $target] {*}[replica_lines $ratio]
    }
    lappend lines {*}[response_lines] {*}[confirm_lines] \
        "echo \"bench_faults = \$&faults\"" "echo \"bench_starts = \$&starts\"" "rusage everything" ".endc" ".end"

    # a vector made after a tran lives in that tran's plot and is gone after the next, so every vector
    # that the control block sets is made before the first run
    set names {}
    foreach line $lines {
        foreach {match name} [regexp -all -inline {\mlet\s+(\w+)\s*=} $line] {
            lappend names $name
        }
    }
    set start [expr {[lsearch -exact $lines "set num_threads=1"] + 1}]
    set lines [linsert $lines $start {*}[lmap name [lsort -unique $names] {string cat "let $name = 0"}]]
    return [join $lines \n]
}

# The lock test of one run: the ring's phase step at the last reference edge must be within the
# tolerance (in ring periods) and shrinking, at most 0.9 of the step before plus 0.0003 of a period, or
# under 0.002 of a period. A ring that slips keeps its step or grows it. A settled ring steps by up to
# 0.0012 of a period from cycle to cycle in these runs, the solver's own scatter.
proc inject::judge_lock {phases tolerance} {
    if {[llength $phases] < 3} {
        error "a lock run needs at least 3 phases, got [llength $phases]"
    }
    foreach phase $phases {
        if {![string is double -strict $phase] || $phase < 0 || $phase >= 1} {
            error "a lock phase must lie in \[0, 1), not \"$phase\""
        }
    }
    set changes {}
    foreach previous [lrange $phases end-2 end-1] phase [lrange $phases end-1 end] {
        set change [expr {$phase - $previous}]
        lappend changes [expr {$change - floor($change + 0.5)}]
    }
    lassign $changes before last
    set held [expr {abs($last) <= $tolerance && (abs($last) <= 0.9 * abs($before) + 0.0003 || abs($last) <= 0.002)}]
    return [dict create held $held step $last]
}
