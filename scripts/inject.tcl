package require Tcl 8.6

namespace eval inject {
    variable folder ""
    variable header ""
    variable netlist ""
    variable top ""
    variable vdd 1.8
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
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small|interrupted due to error} $line]} {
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

# ring core, bias, fine DAC, reference buffer, replica receivers and the three pulse generators of the top,
# with the twelve ring buffers; codes, reference period and pulse enables are parameters
proc inject::circuit {} {
    variable vdd
    set lines [list ".param band=16 fine=512 tref=10n tdelay=5n en1=1 en2=1" \
        "vsupply vdd 0 $vdd" "vsleep sleep 0 0" \
        "venable1 inj_en 0 {$vdd*en1}" "venable2 inj2_en 0 {$vdd*en2}" \
        "vref ref_source 0 pulse(0 $vdd {tdelay} 150p 150p {tref/2-150p} {tref})" "rref ref_source ref_in 50" \
        "xref vdd 0 ref_in 0 ref_clk ref_p ref_n ref_buffer" \
        "xbias vdd 0 sleep vbn bias" \
        "xdac vdd 0 vbn sleep fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vring fine_dac" \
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
        set low [expr {1 << $bit}]
        lappend lines "vband$bit band$bit 0 \{$vdd*(floor(band/$low)-2*floor(band/[expr {2 * $low}]))\}"
    }
    for {set bit 0} {$bit < 10} {incr bit} {
        set low [expr {1 << $bit}]
        lappend lines "vfine$bit fine$bit 0 \{$vdd*(floor(fine/$low)-2*floor(fine/[expr {2 * $low}]))\}"
    }
    lappend lines ".ic v(s1p)=0 v(s1n)=1.1 v(s2p)=1.1 v(s2n)=0 v(s3p)=0.55 v(s3n)=0.55"
    foreach {stage side level} {1 n 1.045 2 p 1.045 3 p 0.52 3 n 0.52} {
        lappend lines ".ic [join [lmap bit {0 1 2 3 4} {string cat "v(xring.xst$stage.xbk$side.m$bit)=$level"}]]"
    }
    return $lines
}

proc inject::head {title} {
    variable header
    variable netlist
    return [list $title ".include \"$header\"" ".include \"$netlist\""]
}

# free-running frequency at the current codes, three periods from 3 ns on
proc inject::frequency_lines {name} {
    return [list "reset" "tran 20p 11n 0 20p" \
        "meas tran first when v(s1p)=v(s1n) rise=1 td=3n" "meas tran last when v(s1p)=v(s1n) rise=4 td=3n" \
        "let $name = 3 / (last - first) / 1e6" "echo \"search_band = \$&band_now\"" "echo \"search_fine = \$&fine_now\"" \
        "echo \"search_mhz = \$&$name\""]
}

# band and fine codes for a target: the band whose mid-code frequency lies nearest above it, from a line of
# 1/f against band through bands 0 and 12, then the fine code from the fine gain
proc inject::code_lines {target} {
    return [list \
        "let band_now = floor((1 / $target - 1 / band_a_mhz) / ((1 / band_b_mhz - 1 / band_a_mhz) / 12))" \
        "if band_now < 0" "  let band_now = 0" "end" "if band_now > 31" "  let band_now = 31" "end" \
        "let fine_now = 512" "alterparam band = \$&band_now" "alterparam fine = 512" \
        {*}[frequency_lines mid_mhz] \
        "let fine_now = floor(512 + ($target / mid_mhz - 1) / fine_gain + 0.5)" \
        "if fine_now < 0" "  let fine_now = 0" "end" "if fine_now > 1023" "  let fine_now = 1023" "end" \
        "alterparam fine = \$&fine_now"]
}

# one run with the reference on and injection off: the ring stage from the period, both replicas from
# the reference's falling edge, the one the pulses follow; the follower starts where the ring's rail settles
proc inject::replica_lines {ratio} {
    return [list "alterparam en1 = 0" "alterparam en2 = 0" "alterparam tref = 10n" \
        "alterparam vstart = 1.15" "alterparam tdelay = 1n" "reset" "tran 20p 4n 0 20p" \
        "meas tran rail avg v(xring.vrail) from=2n to=4n" "alterparam vstart = \$&rail" \
        "alterparam tdelay = 3.5n" "reset" "tran 20p 13n 0 20p" \
        "meas tran first when v(s1p)=v(s1n) rise=1 td=3n" "meas tran last when v(s1p)=v(s1n) rise=5 td=3n" \
        "let period = (last - first) / 4" "let stage = period / 6" \
        "meas tran edge when v(ref_p)=v(ref_n) fall=1 td=8n" \
        "meas tran edge_a when v(repa_p)=v(repa_n) rise=1 td=8n" \
        "meas tran edge_b when v(repb_p)=v(repb_n) rise=1 td=8n" \
        "meas tran rail_mean avg v(xring.vrail) from=5n to=8.5n" \
        "meas tran follower_mean avg v(xring.vrep) from=5n to=8.5n" \
        "meas tran follower_low min v(xring.vrep) from=8.5n to=13n" \
        "let delay_a = (edge_a - edge) * 1e12" "let delay_b = (edge_b - edge_a) * 1e12" \
        "let stage_ps = stage * 1e12" "let ring_mhz = 1e-6 / period" \
        "let offset_mv = (follower_mean - rail_mean) * 1e3" "let droop_mv = (follower_mean - follower_low) * 1e3" \
        "echo \"replica_ratio = $ratio\"" "echo \"replica_band = \$&band_now\"" "echo \"replica_fine = \$&fine_now\"" \
        "echo \"replica_ring_mhz = \$&ring_mhz\"" "echo \"replica_stage_ps = \$&stage_ps\"" \
        "echo \"replica_delay_a_ps = \$&delay_a\"" "echo \"replica_delay_b_ps = \$&delay_b\"" \
        "echo \"replica_follower_offset_mv = \$&offset_mv\"" "echo \"replica_follower_droop_mv = \$&droop_mv\""]
}

# Bisection of one side of the lock range. Each run starts the reference where the ring's free-running
# phase puts the first falling edge, which the pulses follow, at the last locked phase, so a run near the edge starts close to its lock
# point, and judges lock on the ring's phase steps at the last two reference edges (judge_lock).
proc inject::bisection_lines {mode side steps high cycles tolerance} {
    set enable2 [expr {$mode eq "dual" ? 1 : 0}]
    set sign [expr {$side eq "plus" ? 1 : -1}]
    set lines [list "alterparam en1 = 1" "alterparam en2 = $enable2" "let low = 0" "let high = $high" "let step = 0" \
        "while step < $steps" \
        "  let detuning = (low + high) / 2" \
        "  let tref_now = 8 * (1 + $sign * detuning) / (free_mhz * 1e6)" \
        "  let first_edge = free_first + (5 - start_phase) * free_period" \
        "  let tdelay_now = first_edge - tref_now / 2" \
        "  let tstop = first_edge + $cycles * tref_now + free_period" \
        "  alterparam tref = \$&tref_now" "  alterparam tdelay = \$&tdelay_now" "  reset" \
        "  tran 20p \$&tstop 0 20p" \
        "  echo \"lock_pulses = [expr {$enable2 + 1}]\"" "  echo \"lock_side = $sign\"" "  let signed = $sign * detuning" "  echo \"lock_detuning = \$&signed\"" \
        "  let index = 0" "  let previous = 0" "  let last_step = 0" "  let before_step = 0" "  let fault = 0" \
        "  while index < $cycles" \
        "    let edge_time = first_edge + index * tref_now" \
        "    meas tran crossing when v(s1p)=v(s1n) rise=1 td=\$&edge_time" \
        "    if crossing < edge_time" "      let fault = 1" "    end" \
        "    if crossing > edge_time + 1.5 * free_period" "      let fault = 1" "    end" \
        "    let phase = (crossing - edge_time) / free_period" \
        "    let phase = phase - floor(phase)" \
        "    echo \"lock_phase = \$&phase\"" \
        "    if index > 0" \
        "      let change = phase - previous" "      let change = change - floor(change + 0.5)" \
        "      let before_step = last_step" "      let last_step = change" \
        "    end" \
        "    let previous = phase" "    let index = index + 1" \
        "  end" \
        "  if fault > 0" "    echo \"lock_fault = 1\"" "  end" \
        "  let locked = 0" \
        "  if abs(last_step) <= $tolerance" \
        "    if abs(last_step) <= 0.9 * abs(before_step) + 0.0003" "      let locked = 1" "    end" \
        "  end" \
        "  echo \"lock_step = \$&last_step\"" "  echo \"lock_held = \$&locked\"" \
        "  if locked > 0" "    let low = detuning" "    let start_phase = previous" "  else" "    let high = detuning" "  end" \
        "  let step = step + 1" \
        "end" \
        "echo \"edge_pulses = [expr {$enable2 + 1}]\"" "echo \"edge_side = $sign\"" "echo \"lock_low = \$&low\"" "echo \"lock_high = \$&high\""]
    return $lines
}

proc inject::deck {cycles tolerance searches} {
    set lines [head "isovane inject: replicas and lock range"]
    lappend lines ".param vstart=1.15" {*}[circuit] ".ic v(xring.vrail)={vstart} v(xring.vrep)={vstart}" \
        ".control" "set num_threads=1" "alterparam en1 = 0" "alterparam en2 = 0" "alterparam tdelay = 200n"

    # tuning line and fine gain
    lappend lines "let band_now = 0" "let fine_now = 512" "alterparam band = 0" "alterparam fine = 512" \
        {*}[frequency_lines band_a_mhz] \
        "let band_now = 12" "alterparam band = 12" {*}[frequency_lines band_b_mhz] \
        "let band_now = floor((1 / 800 - 1 / band_a_mhz) / ((1 / band_b_mhz - 1 / band_a_mhz) / 12))" \
        "if band_now < 0" "  let band_now = 0" "end" "if band_now > 31" "  let band_now = 31" "end" \
        "alterparam band = \$&band_now" {*}[frequency_lines mid_mhz] \
        "let fine_now = 768" "alterparam fine = 768" {*}[frequency_lines high_mhz] \
        "let fine_gain = (high_mhz / mid_mhz - 1) / 256" "echo \"fine_gain_pct = \$&fine_gain\""

    # replicas at 600 and 700 MHz, then 800 MHz, whose run also gives the free-running ring for the lock runs
    foreach ratio {6 7 8} {
        lappend lines {*}[code_lines [expr {$ratio * 100}]] {*}[replica_lines $ratio]
    }
    lappend lines "let free_mhz = ring_mhz" "let free_period = period" "let free_first = first" "let start_phase = 0.25" \
        "echo \"free_mhz = \$&free_mhz\""

    foreach {mode steps high} $searches {
        foreach side {plus minus} {
            lappend lines {*}[bisection_lines $mode $side $steps $high $cycles $tolerance]
        }
    }
    lappend lines "rusage everything" ".endc" ".end"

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

# The lock test of one run, as the deck makes it: the ring's phase step at the last reference edge must
# be within the tolerance (in ring periods) and shrinking, at most 0.9 of the step before plus 0.0003 of
# a period (a ring that has settled). A ring that slips keeps its step or grows it.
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
    set held [expr {abs($last) <= $tolerance && abs($last) <= 0.9 * abs($before) + 0.0003}]
    return [dict create held $held step $last]
}

# runs and edges from the log, in order; a run is {pulses side detuning phases span held}
proc inject::lock_records {pairs} {
    set runs {}
    set edges {}
    set run {}
    set edge {}
    foreach pair $pairs {
        lassign $pair name value
        switch -- $name {
            lock_pulses {
                if {[dict size $run] > 0} {
                    error "a lock run ended without its verdict"
                }
                set run [dict create pulses $value phases {}]
            }
            lock_side - lock_detuning - lock_step {
                dict set run [string range $name 5 end] $value
            }
            lock_phase {
                dict lappend run phases $value
            }
            lock_fault {
                error "a lock run missed a ring crossing after a reference edge"
            }
            lock_held {
                dict set run held $value
                foreach key {side detuning step} {
                    if {![dict exists $run $key]} {
                        error "a lock run printed no $key"
                    }
                }
                lappend runs $run
                set run {}
            }
            edge_pulses {
                set edge [dict create pulses $value]
            }
            edge_side - lock_low - lock_high {
                dict set edge $name $value
                if {$name eq "lock_high"} {
                    lappend edges $edge
                }
            }
        }
    }
    if {[dict size $run] > 0} {
        error "the log ends inside a lock run"
    }
    return [list $runs $edges]
}

# largest detuning held on one side, checked against the runs: one run at that detuning held (unless it
# is zero) and one at the upper bound did not; the bound must lie below the search's first bracket
proc inject::side_range {runs pulses side bracket} {
    set held {}
    set lost {}
    foreach run $runs {
        if {[dict get $run pulses] == $pulses && [dict get $run side] == $side} {
            set size [expr {abs([dict get $run detuning])}]
            if {[dict get $run held]} {
                lappend held $size
            } else {
                lappend lost $size
            }
        }
    }
    if {[llength $held] + [llength $lost] == 0} {
        error "no lock run with $pulses pulses on side $side"
    }
    if {[llength $lost] == 0} {
        error "every run held with $pulses pulses on side $side, up to the bracket of $bracket"
    }
    set low [expr {[llength $held] ? [tcl::mathfunc::max {*}$held] : 0.0}]
    set high [tcl::mathfunc::min {*}$lost]
    if {$low >= $high} {
        error "with $pulses pulses on side $side a run held at $low but one was lost at $high"
    }
    return [list $low $high]
}

# phase step per pulse against the ring's phase at the pulse, in half-period bins (the pulse shorts a
# stage, so the response repeats every half period); in ring periods, positive for a ring pulled late
proc inject::phase_response {runs pulses ratio bins} {
    set sums [lrepeat $bins 0.0]
    set counts [lrepeat $bins 0]
    foreach run $runs {
        if {[dict get $run pulses] != $pulses} {
            continue
        }
        set drift [expr {$ratio * [dict get $run detuning]}]
        set phases [dict get $run phases]
        foreach previous [lrange $phases 0 end-1] phase [lrange $phases 1 end] {
            set change [expr {$phase - $previous}]
            set change [expr {$change - floor($change + 0.5)}]
            set half [expr {2 * $previous - floor(2 * $previous)}]
            set bin [expr {min($bins - 1, int($half * $bins))}]
            lset sums $bin [expr {[lindex $sums $bin] + $change + $drift}]
            lset counts $bin [expr {[lindex $counts $bin] + 1}]
        }
    }
    return [lmap sum $sums count $counts {expr {$count ? $sum / $count : ""}}]
}
