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
# with the twelve ring buffers; codes, enables and the reference are sources that the control block alters
proc inject::circuit {} {
    variable vdd
    set lines [list "vsupply vdd 0 $vdd" "vsleep sleep 0 0" "venable1 inj_en 0 0" "venable2 inj2_en 0 0" \
        "vref ref_source 0 pulse(0 $vdd 200n 150p 150p 4.85n 10n)" "rref ref_source ref_in 50" \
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
        lappend lines "vband$bit band$bit 0 0"
    }
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend lines "vfine$bit fine$bit 0 0"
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

# Sources are set with alter, so that no code or reference change reloads the circuit (a reset costs
# 6 to 7 s of CPU). A reset restores the sources, so apply_lines sets them all again after one.
proc inject::code_set_lines {} {
    variable vdd
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set low [expr {1 << $bit}]
        lappend lines "let level = $vdd * (floor(band_now / $low) - 2 * floor(band_now / [expr {2 * $low}]))" \
            "alter vband$bit dc = \$&level"
    }
    for {set bit 0} {$bit < 10} {incr bit} {
        set low [expr {1 << $bit}]
        lappend lines "let level = $vdd * (floor(fine_now / $low) - 2 * floor(fine_now / [expr {2 * $low}]))" \
            "alter vfine$bit dc = \$&level"
    }
    return $lines
}

# the reference's rising edge starts at tdelay_now and its falling edge half a period later; with start
# high, the reference is high from the start and its first falling edge starts at tdelay_now
proc inject::reference_lines {{start low}} {
    variable vdd
    set levels [expr {$start eq "high" ? "$vdd 0" : "0 $vdd"}]
    return [list "let width_now = tref_now / 2 - 150p" \
        "alter @vref\[pulse\] = \[ $levels \$&tdelay_now 150p 150p \$&width_now \$&tref_now \]"]
}

proc inject::enable_lines {} {
    variable vdd
    return [list "let level = $vdd * enable1_now" "alter venable1 dc = \$&level" \
        "let level = $vdd * enable2_now" "alter venable2 dc = \$&level"]
}

proc inject::apply_lines {} {
    return [list {*}[code_set_lines] {*}[enable_lines] {*}[reference_lines]]
}

# free-running frequency at the current codes, three periods from 3 ns on; the run stops once a ring
# at the lowest frequency expected there has made them
proc inject::frequency_lines {name lowest_mhz} {
    set stop [format %.3gn [expr {3 + 4.2e3 / $lowest_mhz}]]
    return [list {*}[code_set_lines] "tran 20p $stop 0 20p" \
        "meas tran first when v(s1p)=v(s1n) rise=1 td=3n" "meas tran last when v(s1p)=v(s1n) rise=4 td=3n" \
        "let $name = 3 / (last - first) / 1e6" "echo \"search_band = \$&band_now\"" "echo \"search_fine = \$&fine_now\"" \
        "echo \"search_mhz = \$&$name\""]
}

# band and fine codes for a target: the band whose mid-code frequency lies nearest above it, from a line of
# 1/f against band through bands 0 and 12, then the fine code from the fine gain
proc inject::band_lines {target} {
    return [list \
        "let band_now = floor((1 / $target - 1 / band_a_mhz) / ((1 / band_b_mhz - 1 / band_a_mhz) / 12))" \
        "if band_now < 0" "  let band_now = 0" "end" "if band_now > 31" "  let band_now = 31" "end" \
        "let fine_now = 512"]
}

proc inject::fine_lines {target} {
    return [list "let fine_now = floor(512 + ($target / mid_mhz - 1) / fine_gain + 0.5)" \
        "if fine_now < 0" "  let fine_now = 0" "end" "if fine_now > 1023" "  let fine_now = 1023" "end"]
}

# one run with the reference on and injection off: the ring stage from the period, both replicas from
# the reference's falling edge, the one the pulses follow; the follower starts where the ring's rail settles
proc inject::replica_lines {ratio} {
    return [list "let enable1_now = 0" "let enable2_now = 0" "let tref_now = 10n" "let tdelay_now = 1n" \
        {*}[apply_lines] "tran 20p 4n 0 20p" \
        "meas tran rail avg v(xring.vrail) from=2n to=4n" "alterparam vstart = \$&rail" "reset" \
        "let tdelay_now = 3.5n" {*}[apply_lines] "tran 20p 13n 0 20p" \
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

# Bisection of one side of the lock range in as few transients as it can. A probe that follows a held one
# continues the same transient: the run is stopped shortly after the last reference edge, while the
# reference is low, and the reference's next rising edge and period are set to the new detuning, so the
# ring starts the probe at the lock point that it holds. Such a probe lasts two reference cycles. After a
# lost probe the next starts a new transient, whose first falling edge meets the ring's free-running phase
# at the phase it had before the pulses at the last edge locked in this search. The phase after the
# pulses must not be used there: at lock the pulses move the ring by a cycle's drift, eight times the
# detuning. The phase before the pulses is read from the ring's last crossing ahead of the edge. Until a
# probe has held there is no such phase, and the transient starts a quarter period out. Every new
# transient lasts five cycles, because near the edge of the range a ring entered even at the held lock
# point overshoots into the lock state half a period away and is still settling after three. Each probe
# judges lock on its last two phase steps (judge_lock). The first probe is at first, or at the middle of
# the bracket where first is empty. With confirm set, a first probe that holds ends the search: the side
# holds at least what the other side held.
proc inject::search_lines {mode side steps low high first confirm tolerance} {
    set enable2 [expr {$mode eq "dual" ? 1 : 0}]
    set sign [expr {$side eq "plus" ? 1 : -1}]
    set start [expr {$first eq "" ? "(low + high) / 2" : $first}]
    if {$confirm} {
        set high $start
    }
    set lines [list "let enable1_now = 1" "let enable2_now = $enable2" {*}[enable_lines] \
        "let low = $low" "let high = $high" "let detuning = $start" "let step = 0" "let fresh = 1" \
        "let start_now = 0.25" \
        "let longest = 8 * (1 + 0.06) / (free_mhz * 1e6)" \
        "while step < $steps" \
        "  let tref_now = 8 * (1 + $sign * detuning) / (free_mhz * 1e6)" \
        "  if fresh > 0" \
        "    let edge_time = free_first + (1 - start_now) * free_period" \
        "    let tdelay_now = edge_time" \
        {*}[lmap line [reference_lines high] {string cat "    " $line}] \
        "    let cycles_now = 5" "    let index = 0" \
        "    let stop_time = edge_time + cycles_now * tref_now + 1.5 * free_period + 50p" \
        "    let tstop = edge_time + (5 + 2 * $steps) * longest + 2 * free_period" \
        "    delete all" "    stop when time > \$&stop_time" "    tran 20p \$&tstop 0 20p" \
        "  else" \
        "    let tdelay_now = edge_time + tref_now / 2" \
        {*}[lmap line [reference_lines] {string cat "    " $line}] \
        "    let cycles_now = 2" "    let index = 1" \
        "    let stop_time = edge_time + 2 * tref_now + 1.5 * free_period + 50p" \
        "    delete all" "    stop when time > \$&stop_time" "    resume" \
        "  end" \
        "  echo \"lock_pulses = [expr {$enable2 + 1}]\"" "  echo \"lock_side = $sign\"" "  let signed = $sign * detuning" \
        "  echo \"lock_detuning = \$&signed\"" "  echo \"lock_fresh = \$&fresh\"" \
        "  let last_step = 0" "  let before_step = 0" "  let fault = 0" \
        "  if fresh < 1" "    echo \"lock_phase = \$&previous\"" "  end" \
        "  while index <= cycles_now" \
        "    let now = edge_time + index * tref_now" \
        "    meas tran crossing when v(s1p)=v(s1n) rise=1 td=\$&now" \
        "    if crossing < now" "      let fault = 1" "    end" \
        "    if crossing > now + 1.5 * free_period" "      let fault = 1" "    end" \
        "    let phase = (crossing - now) / free_period" \
        "    let phase = phase - floor(phase)" \
        "    echo \"lock_phase = \$&phase\"" \
        "    let ahead = now - 1.1 * free_period" \
        "    meas tran before when v(s1p)=v(s1n) rise=1 td=\$&ahead" \
        "    if before >= now" "      let fault = 1" "    end" \
        "    let entry = (before - now) / free_period" \
        "    let entry = entry - floor(entry)" \
        "    echo \"lock_before = \$&entry\"" \
        "    if index > 0" \
        "      let change = phase - previous" "      let change = change - floor(change + 0.5)" \
        "      let before_step = last_step" "      let last_step = change" \
        "    end" \
        "    let previous = phase" "    let index = index + 1" \
        "  end" \
        "  let edge_time = edge_time + cycles_now * tref_now" \
        "  if fault > 0" "    echo \"lock_fault = 1\"" "  end" \
        "  let locked = 0" \
        "  if abs(last_step) <= $tolerance" \
        "    if abs(last_step) <= 0.9 * abs(before_step) + 0.0003" "      let locked = 1" "    end" \
        "    if abs(last_step) <= 0.002" "      let locked = 1" "    end" \
        "  end" \
        "  echo \"lock_step = \$&last_step\"" "  echo \"lock_held = \$&locked\"" \
        "  if locked > 0" "    let low = detuning" "    let start_now = entry" "    let fresh = 0" \
        "  else" "    let high = detuning" "    let fresh = 1" "  end" \
        "  let detuning = (low + high) / 2" \
        "  let step = step + 1" \
        {*}[expr {$confirm ? [list "  if locked > 0" "    if step < 1.5" "      let step = $steps" "    end" "  end"] : {}}] \
        "end" \
        "echo \"edge_pulses = [expr {$enable2 + 1}]\"" "echo \"edge_side = $sign\"" "echo \"lock_low = \$&low\"" \
        "echo \"lock_high = \$&high\"" "let ${mode}_${side}_low = low" "let ${mode}_${side}_high = high"]
    return $lines
}

# searches is a list of mode, side, probes, bracket, first probe and confirm; a bracket's high end or a
# first probe given as mode_side is the lost or the held detuning of that earlier search
proc inject::deck {tolerance searches} {
    set lines [head "isovane inject: replicas and lock range"]
    lappend lines ".param vstart=1.15" {*}[circuit] ".ic v(xring.vrail)={vstart} v(xring.vrep)={vstart}" \
        ".control" "set num_threads=1" "let enable1_now = 0" "let enable2_now = 0"

    # tuning line and fine gain
    lappend lines "let band_now = 0" "let fine_now = 512" {*}[frequency_lines band_a_mhz 900] \
        "let band_now = 12" {*}[frequency_lines band_b_mhz 550] \
        {*}[band_lines 800] {*}[frequency_lines mid_mhz 650] \
        "let fine_now = 768" {*}[frequency_lines high_mhz 650] \
        "let fine_gain = (high_mhz / mid_mhz - 1) / 256" "echo \"fine_gain_pct = \$&fine_gain\"" \
        "let band_800 = band_now" "let mid_800 = mid_mhz"

    # replicas at 600 and 700 MHz, then 800 MHz, whose run also gives the free-running ring for the lock runs
    foreach ratio {6 7 8} {
        set target [expr {$ratio * 100}]
        if {$ratio == 8} {
            lappend lines "let band_now = band_800" "let mid_mhz = mid_800" {*}[fine_lines $target]
        } else {
            lappend lines {*}[band_lines $target] {*}[frequency_lines mid_mhz [expr {0.8 * $target}]] \
                {*}[fine_lines $target]
        }
        lappend lines {*}[replica_lines $ratio]
    }
    lappend lines "let free_mhz = ring_mhz" "let free_period = period" "let free_first = first" \
        "echo \"free_mhz = \$&free_mhz\""

    foreach {mode side steps low high first confirm} $searches {
        if {[regexp {^[a-z]+_[a-z]+$} $high]} {
            set high ${high}_high
        }
        if {[regexp {^[a-z]+_[a-z]+$} $first]} {
            set first ${first}_low
        }
        lappend lines {*}[search_lines $mode $side $steps $low $high $first $confirm $tolerance]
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
# a period, or under 0.002 of a period. A ring that slips keeps its step or grows it. A settled ring
# steps by up to 0.0012 of a period from cycle to cycle in these runs, the solver's own scatter.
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
            lock_side - lock_detuning - lock_step - lock_fresh {
                dict set run [string range $name 5 end] $value
            }
            lock_phase {
                dict lappend run phases $value
            }
            lock_before {
                dict lappend run befores $value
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

# The probes of one side replayed as the deck's bisection makes them: the first at first (or the middle
# of the bracket), each later one at the middle of what the verdicts before it left, and a new transient
# for the first probe and after each lost one; with confirm, nothing after a first probe that held. A
# new transient after a held probe must meet its first edge at the phase that the ring had before the
# pulses at the held probe's last edge, within entry_limit of a period. Returns the number of transients.
proc inject::check_search {runs pulses side low high first {confirm 0} {entry_limit 0.03}} {
    set probe [expr {$first eq "" ? ($low + $high) / 2.0 : $first}]
    set fresh 1
    set transients 0
    set count 0
    set ended 0
    set entry ""
    foreach run $runs {
        if {[dict get $run pulses] != $pulses || [dict get $run side] != $side} {
            continue
        }
        if {$ended} {
            error "a probe with $pulses pulses on side $side follows a confirming probe that held"
        }
        set size [expr {abs([dict get $run detuning])}]
        if {abs($size - $probe) > 1e-6} {
            error "probe [incr count] with $pulses pulses on side $side is at $size, not $probe"
        }
        if {![dict exists $run fresh] || [dict get $run fresh] != $fresh} {
            error "probe [incr count] with $pulses pulses on side $side should [expr {$fresh ? "start" : "continue"}] a transient"
        }
        if {$fresh && $entry ne ""} {
            if {![dict exists $run befores] || [llength [dict get $run befores]] == 0} {
                error "probe [expr {$count + 1}] with $pulses pulses on side $side printed no phase before its pulses"
            }
            set miss [expr {[lindex [dict get $run befores] 0] - $entry}]
            set miss [expr {$miss - floor($miss + 0.5)}]
            if {abs($miss) > $entry_limit} {
                error "probe [expr {$count + 1}] with $pulses pulses on side $side met its first edge at\
                    [lindex [dict get $run befores] 0], not at $entry"
            }
        }
        incr transients $fresh
        incr count
        if {$confirm && $count == 1 && [dict get $run held]} {
            set ended 1
        }
        if {[dict get $run held]} {
            if {![dict exists $run befores] || [llength [dict get $run befores]] == 0} {
                error "probe $count with $pulses pulses on side $side held but printed no phase before its pulses"
            }
            set entry [lindex [dict get $run befores] end]
            set low $size
            set fresh 0
        } else {
            set high $size
            set fresh 1
        }
        set probe [expr {($low + $high) / 2.0}]
    }
    if {$count == 0} {
        error "no probe with $pulses pulses on side $side"
    }
    return $transients
}

# largest detuning held on one side, checked against the runs: one run at that detuning held (unless it
# is zero) and one at the upper bound did not; the bound must lie below the search's first bracket. A
# confirming side whose one probe held has no upper bound, which is returned empty.
proc inject::side_range {runs pulses side bracket {confirm 0}} {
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
        if {$confirm && [llength $held] == 1} {
            return [list [lindex $held 0] ""]
        }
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
