#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts wake.tcl]

namespace eval standby {}

# Count of the divider after its restart, from edge times. Each divided edge is clocked by the last rise of the
# counted tap before it, because the divider's clock to output is shorter than a ring period. The count is right
# when every divided edge follows the one before by ratio ring periods and its clocking edge is the crossing that
# the polarity check designates, the one that rose within half a ring period before the aligner sampled the tap.
# The other crossing, or the same one a ring period late, falls outside that window.
proc standby::divided_count {divided taps samples after ring_period ratio} {
    foreach {name values minimum} [list divided $divided 1 taps $taps 1 samples $samples 1] {
        measure::check_numbers divided_count $name $values $minimum
        measure::check_ascending divided_count $name $values
    }
    foreach {name value} [list after $after ring_period $ring_period ratio $ratio] {
        measure::check_number divided_count $name $value
    }
    if {$ring_period <= 0 || $ratio <= 0} {
        error "standby::divided_count: ring_period and ratio must be positive, not $ring_period and $ratio"
    }
    set edges [lmap edge $divided {expr {$edge > $after ? $edge : [continue]}}]
    if {[llength $edges] < 3} {
        error "standby::divided_count: [llength $edges] divided edges after the restart, at least 3 needed"
    }
    set leads {}
    foreach edge $edges {
        set clocking ""
        foreach tap $taps {
            if {$tap >= $edge} {
                break
            }
            set clocking $tap
        }
        if {$clocking eq "" || $edge - $clocking > $ring_period} {
            error "standby::divided_count: no tap rise within a ring period before the divided edge at $edge"
        }
        set nearest ""
        foreach sample $samples {
            if {$nearest eq "" || abs($sample - $clocking) < abs($nearest - $clocking)} {
                set nearest $sample
            }
        }
        lappend leads [expr {$nearest - $clocking}]
    }
    set cycles [lmap first [lrange $edges 0 end-1] next [lrange $edges 1 end] {expr {($next - $first) / $ring_period}}]
    set worst_cycles [lindex $cycles 0]
    foreach value $cycles {
        if {abs($value - $ratio) > abs($worst_cycles - $ratio)} {
            set worst_cycles $value
        }
    }
    set middle [expr {$ring_period / 4.0}]
    set worst_lead [lindex $leads 0]
    foreach value $leads {
        if {abs($value - $middle) > abs($worst_lead - $middle)} {
            set worst_lead $value
        }
    }
    set right [expr {abs($worst_cycles - $ratio) < 0.5 && $worst_lead > 0 && $worst_lead < 2 * $middle}]
    return [dict create edges [llength $edges] cycles $cycles leads $leads worst_cycles $worst_cycles \
        worst_lead $worst_lead right $right]
}

# Mean frequency of the whole cycles in the settled tail of each segment, a segment being {start end} and its
# tail what lies past start + settle.
proc standby::segment_frequencies {cycles segments settle} {
    wake::check_cycles segment_frequencies $cycles
    measure::check_number segment_frequencies settle $settle
    if {[llength $segments] == 0} {
        error "standby::segment_frequencies: no segment"
    }
    set result {}
    foreach segment $segments {
        measure::check_numbers segment_frequencies segment $segment 2
        lassign $segment first last
        if {[llength $segment] != 2 || $first + $settle >= $last} {
            error "standby::segment_frequencies: segment '$segment' has no tail past a settling time of $settle"
        }
        set count 0
        set span 0.0
        foreach start [dict get $cycles starts] end [dict get $cycles ends] {
            if {$start >= $first + $settle && $end <= $last} {
                incr count
                set span [expr {$span + $end - $start}]
            }
        }
        if {$count == 0} {
            error "standby::segment_frequencies: no whole cycle in the tail of segment '$segment'"
        }
        lappend result [expr {$count / $span}]
    }
    return $result
}

# Codes for the target from four points, two bands at two fine codes each: {band fine frequency} in any order.
# The period is taken as linear in the band code at each fine code, and the frequency as linear in the fine
# code within a band. The band is the slowest that reaches the target at mid fine, as the sequencer picks it.
proc standby::choose_codes {points target bands full} {
    if {[llength $points] != 4} {
        error "standby::choose_codes: [llength $points] points, 4 needed"
    }
    foreach point $points {
        measure::check_numbers choose_codes point $point 3
        if {[llength $point] != 3 || [lindex $point 2] <= 0} {
            error "standby::choose_codes: point '$point' is not a band, a fine code and a positive frequency"
        }
    }
    foreach {name value} [list target $target bands $bands full $full] {
        measure::check_number choose_codes $name $value
    }
    set band_codes [lsort -integer -unique [lmap point $points {lindex $point 0}]]
    set fine_codes [lsort -integer -unique [lmap point $points {lindex $point 1}]]
    if {[llength $band_codes] != 2 || [llength $fine_codes] != 2} {
        error "standby::choose_codes: the points must span two bands and two fine codes"
    }
    lassign $band_codes fast slow
    lassign $fine_codes low high
    foreach band $band_codes {
        foreach fine $fine_codes {
            set matches [lsearch -all -inline -regexp $points "^$band $fine "]
            if {[llength $matches] != 1} {
                error "standby::choose_codes: [llength $matches] points at band $band, fine $fine"
            }
            set period($band,$fine) [expr {1.0 / [lindex $matches 0 2]}]
        }
    }
    foreach fine $fine_codes {
        if {$period($slow,$fine) <= $period($fast,$fine)} {
            error "standby::choose_codes: band $slow is not slower than band $fast at fine $fine"
        }
    }
    foreach band $band_codes {
        if {$period($band,$high) >= $period($band,$low)} {
            error "standby::choose_codes: fine $high is not faster than fine $low at band $band"
        }
    }
    set chosen ""
    for {set band 0} {$band < $bands} {incr band} {
        set share [expr {double($band - $fast) / ($slow - $fast)}]
        foreach fine $fine_codes {
            set frequency($fine) [expr {1.0 / ($period($fast,$fine) + $share * ($period($slow,$fine) - $period($fast,$fine)))}]
        }
        if {($frequency($low) + $frequency($high)) / 2 >= $target} {
            set chosen $band
            set at_low $frequency($low)
            set at_high $frequency($high)
        }
    }
    if {$chosen eq ""} {
        error "standby::choose_codes: no band reaches [expr {$target / 1e6}] MHz at mid fine"
    }
    set fine [expr {round($low + ($high - $low) * ($target - $at_low) / ($at_high - $at_low))}]
    if {$fine < 0 || $fine > $full} {
        error "standby::choose_codes: [expr {$target / 1e6}] MHz needs fine code $fine at band $chosen, outside 0 to $full"
    }
    return [list $chosen $fine]
}

# The fine code moved along the search's fine slope, the mean of both bands' relative slopes, so that a ring held
# at the given frequency comes to the target.
proc standby::refine_fine {fine held target points full} {
    foreach {name value} [list fine $fine held $held target $target full $full] {
        measure::check_number refine_fine $name $value
    }
    if {$held <= 0 || $target <= 0} {
        error "standby::refine_fine: held and target frequencies must be positive"
    }
    set slopes {}
    foreach band [lsort -integer -unique [lmap point $points {lindex $point 0}]] {
        set pair [lsort -integer -index 1 [lsearch -all -inline -index 0 $points $band]]
        if {[llength $pair] != 2} {
            error "standby::refine_fine: band $band has [llength $pair] search points, 2 needed"
        }
        lassign $pair low high
        lappend slopes [expr {([lindex $high 2] / [lindex $low 2] - 1) / ([lindex $high 1] - [lindex $low 1])}]
    }
    set slope [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
    if {$slope <= 0} {
        error "standby::refine_fine: the fine code does not raise the frequency"
    }
    set refined [expr {round($fine + ($target / $held - 1) / $slope)}]
    if {$refined < 0 || $refined > $full} {
        error "standby::refine_fine: fine code $refined is outside 0 to $full"
    }
    return $refined
}

# Wake time against the held frequency, or the run's length after the wake when the ring ends the run outside
# the tolerance; the second element says which.
proc standby::wake_figure {cycles t_wake t_end f_held tolerance_pct} {
    measure::check_number wake_figure t_end $t_end
    if {$t_end <= $t_wake} {
        error "standby::wake_figure: the run ends at $t_end, not after the wake at $t_wake"
    }
    if {[catch {wake::wake_time $cycles $t_wake $f_held $tolerance_pct} time options]} {
        if {[dict get $options -errorcode] ne {WAKE wake_time} || ![string match "*still outside*" $time]} {
            return -options $options $time
        }
        return [list [expr {$t_end - $t_wake}] 0]
    }
    return [list $time 1]
}

# Norton equivalent of the fine DAC at volt, from its output current at the voltages around it: the current
# there and the output resistance of a straight line through the points.
proc standby::norton {volts currents volt} {
    measure::check_numbers norton volts $volts 2
    measure::check_numbers norton currents $currents [llength $volts]
    measure::check_ascending norton volts $volts
    measure::check_number norton volt $volt
    if {[llength $currents] != [llength $volts]} {
        error "standby::norton: [llength $volts] voltages and [llength $currents] currents"
    }
    if {$volt < [lindex $volts 0] || $volt > [lindex $volts end]} {
        error "standby::norton: $volt V lies outside the points, [lindex $volts 0] to [lindex $volts end] V"
    }
    set count [llength $volts]
    set mean_volt [expr {[tcl::mathop::+ {*}$volts] / $count}]
    set mean_current [expr {[tcl::mathop::+ {*}$currents] / $count}]
    set covariance 0.0
    set variance 0.0
    foreach v $volts i $currents {
        set covariance [expr {$covariance + ($v - $mean_volt) * ($i - $mean_current)}]
        set variance [expr {$variance + ($v - $mean_volt) ** 2}]
    }
    if {$variance == 0} {
        error "standby::norton: the voltages are all [lindex $volts 0] V"
    }
    set slope [expr {$covariance / $variance}]
    if {$slope >= 0} {
        error "standby::norton: the output current does not fall as the voltage rises"
    }
    return [dict create current [expr {$mean_current + $slope * ($volt - $mean_volt)}] resistance [expr {-1.0 / $slope}]]
}

if {[info exists standby_procedures_only]} {
    return
}

set blocks {ref_buffer bias fine_dac ring_core pulse_gen det_delay aligner divider bbpd phase_buffer}

# usage: tclsh benches/standby.tcl ?asleep?, the whole bench or the analog top asleep alone
set mode [lindex $argv 0]
if {$mode ni {"" asleep}} {
    puts stderr "standby.tcl: unknown mode '$mode'"
    exit 2
}

# Outside signoff it runs at tt on the schematics, in build/standby-tt.
if {![info exists env(SIGNOFF_DIR)]} {
    set folder [file join $root build standby-tt]
    file mkdir $folder
    set handle [open [file join $folder header.spice] w]
    puts $handle ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n.temp 27\n.param vdd=1.8"
    close $handle
    set handle [open [file join $folder cells.spice] w]
    foreach block $blocks {
        set source [open [file join $root circuits $block.spice]]
        puts $handle [read $source]
        close $source
    }
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $handle
    array set env [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder cells.spice] SIGNOFF_VDD 1.8 SPICE_USERINIT_DIR $folder]
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "standby.tcl: $name is not set"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

set target_mhz 800
set search_bands {4 20}
set search_lengths {7.5e-9 7.5e-9 9.5e-9 9.5e-9}
set search_settle 4.5e-9
set target_tolerance_pct 1.0
set held_stop 16e-9
set held_window 6e-9
set end_window 10e-9
set wake_at 5e-9
set wake_stop 160e-9
set settle_tolerance_pct 0.05
set wake_tolerance_pct 0.3
set delays_ns {10 20 30 40 50 60 80 100}
set asleep_from 25e-9
set asleep_to 45e-9
set still_from 50e-9
set still_to 60e-9
set ratio 8
set invert_load 27.5e-9
set invert_align 27.5e-9
set invert_stop 65.5e-9

# CPU time of the finished child processes, from the kernel's account of this process
proc children_seconds {} {
    set handle [open /proc/self/stat]
    set fields [split [lindex [split [read $handle] ")"] end]]
    close $handle
    return [expr {([lindex $fields 14] + [lindex $fields 15]) / double([exec getconf CLK_TCK])}]
}

# ngspice in batch mode in the run folder; a bad exit or an error line fails the bench
proc ngspice {name text} {
    global folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set here [pwd]
    cd $folder
    set before [children_seconds]
    set failed [catch {exec ngspice -b $deck >& $log} message]
    set seconds [expr {[children_seconds] - $before}]
    cd $here
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$failed} {
        error "ngspice $name failed: [string range $message 0 300]; see $log"
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small|interrupted due to error} $line]
                || [regexp -nocase {meas.*(fail|out of interval|not found)} $line]} {
            error "ngspice $name: [string trim $line]; see $log"
        }
    }
    set points 0
    regexp {Transient timepoints = (\d+)} $output -> points
    return [dict create log $output seconds $seconds points $points]
}

# every name = value line, repeats kept, as {name value} pairs
proc printed {log} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            lappend result [list $name $value]
        }
    }
    return $result
}

proc found {values name what} {
    set matches [lsearch -all -inline -index 0 $values $name]
    if {[llength $matches] == 0} {
        error "$what printed no $name"
    }
    return [lindex $matches end 1]
}

# the analog top's subcircuit: its ports and its lines, continuations joined
proc read_top {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } elseif {[string trim $line] ne "" && ![string match {\**} [string trim $line]]} {
            lappend lines [string trim $line]
        }
    }
    set header [lsearch -inline -regexp $lines {(?i)^\.subckt\s+isovane\s}]
    if {$header eq ""} {
        error "$path holds no .subckt isovane"
    }
    set body {}
    set inside 0
    foreach line $lines {
        if {$line eq $header} {
            set inside 1
        } elseif {$inside && [regexp {(?i)^\.ends} $line]} {
            set inside 0
        } elseif {$inside} {
            lappend body $line
        }
    }
    return [dict create ports [lrange $header 2 end] body $body]
}

# The oscillator of the analog top: every instance but the detector path and the divider, whose inputs load
# only the tap buffers' outputs and never reach the ring through their differential first stage. Wire estimates
# on nets that no kept instance reaches are dropped, and so are ports that none reaches.
proc oscillator {top dropped} {
    set kept {}
    set wires {}
    foreach line [dict get $top body] {
        if {[regexp {(?i)^x} $line]} {
            if {[lindex $line end] ni $dropped} {
                lappend kept $line
            }
        } elseif {[regexp {(?i)^c} $line]} {
            lappend wires $line
        } else {
            error "the analog top has a line the standby bench cannot place: $line"
        }
    }
    set nets {}
    foreach line $kept {
        foreach net [lrange $line 1 end-1] {
            dict set nets $net 1
        }
    }
    set lines {}
    foreach line $wires {
        if {[dict exists $nets [lindex $line 1]]} {
            lappend lines $line
        }
    }
    set ports [lmap port [dict get $top ports] {expr {[dict exists $nets $port] ? $port : [continue]}}]
    return [dict create ports $ports lines [list ".subckt isovane_oscillator [join $ports]" {*}$kept {*}$lines ".ends"]]
}

# bench side of each port of the analog top: supplies, reference, codes, held logic inputs and next-stage loads
proc port_lines {ports codes} {
    global vdd
    set lines {}
    foreach port $ports {
        if {$port in {vdd vss ref_in sleep}} {
            continue
        }
        if {[regexp {^(band|fine|det_trim|div_sel)(\d)$} $port -> name bit]} {
            set level [expr {[dict exists $codes $name] ? ([dict get $codes $name] >> $bit) & 1 : 0}]
            lappend lines "v$port $port 0 [expr {$level * $vdd}]"
        } elseif {$port in {inj_en inj2_en div_invert div_align}} {
            lappend lines "v$port $port 0 0"
        } elseif {$port eq "rst_n"} {
            lappend lines "v$port $port 0 $vdd"
        } elseif {[regexp {^ph\d$} $port]} {
            lappend lines "c$port $port 0 20f"
        } elseif {$port eq "ref_clk"} {
            lappend lines "c$port $port 0 20f"
        } elseif {$port in {div_out early pol}} {
            lappend lines "c$port $port 0 5f"
        } else {
            error "the analog top has a port $port that the standby bench does not drive or load"
        }
    }
    return $lines
}

# fine codes from the width of the top's fine port, so the search follows the DAC
proc fine_scale {top point} {
    set bits [llength [lsearch -all -regexp [dict get $top ports] {^fine\d+$}]]
    if {$bits < 2} {
        error "the analog top has $bits fine ports"
    }
    set full [expr {(1 << $bits) - 1}]
    return [expr {round([dict get {quarter 0.25 middle 0.5 three_quarters 0.75 full 1.0} $point] * ($full + 1)) - ($point eq "full")}]
}

proc reference_lines {level} {
    global vdd
    return [list "vref ref_source 0 pulse(0 $level 2n 150p 150p 4.85n 10n)" "rref ref_source ref_in 50"]
}

# node voltages of the first operating point that ngspice printed in a log
proc first_operating_point {log} {
    set lines [split $log \n]
    set start [lsearch -regexp $lines {^\s*Initial Transient Solution\s*$}]
    if {$start < 0} {
        error "the log holds no operating point"
    }
    set nodes [dict create]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp {^\s*(Node|-+)\s} $line] || [regexp {^\s*-+\s*$} $line]} {
            continue
        }
        if {[string trim $line] eq ""} {
            if {[dict size $nodes] > 0} {
                break
            }
            continue
        }
        if {![regexp {^\s*(\S+)\s+(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "unparsed line in the operating point: $line"
        }
        if {[string first # $name] < 0} {
            dict set nodes $name $value
        }
    }
    if {[dict size $nodes] == 0} {
        error "the operating point lists no node"
    }
    return $nodes
}

# Flattened blocks of the analog top with their wire estimates, the bench's supplies and reference, and the
# ports that the bench holds or loads. Code ports are left to the caller.
proc deck_lines {title top dropped} {
    global vdd env
    set blocks [oscillator $top $dropped]
    set lines [list "isovane standby: $title" ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""]
    lappend lines {*}[lrange [dict get $blocks lines] 1 end-1]
    lappend lines "vsupply vdd 0 $vdd" "vground vss 0 0" {*}[reference_lines $vdd]
    set ports {}
    foreach line [port_lines [dict get $blocks ports] {det_trim 8 div_sel 2}] {
        if {![regexp {^v(band|fine)\d} $line]} {
            lappend ports $line
        }
    }
    return [list $lines $ports]
}

# one source for each code bit, stepping through the codes of the segments
proc code_sources {name bits codes starts} {
    global vdd
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set level [expr {(([lindex $codes 0] >> $bit) & 1) * $vdd}]
        set points [list 0 $level]
        foreach code [lrange $codes 1 end] start [lrange $starts 1 end] {
            set next [expr {(($code >> $bit) & 1) * $vdd}]
            lappend points $start $level [expr {$start + 100e-12}] $next
            set level $next
        }
        lappend lines "v$name$bit $name$bit 0 pwl([join $points])"
    }
    return $lines
}

proc ring_kick {{plates 1}} {
    set lines [list ".ic v(s1p)=0 v(s1n)=\{1.1*kick\} v(s2p)=\{1.1*kick\} v(s2n)=0 v(s3p)=\{0.55*kick\} v(s3n)=\{0.55*kick\}"]

    # The off band capacitors' floating plates start where a long run leaves them, else the ring reads up to 0.6%
    # slow and creeps up for microseconds. Without the kick they start low with the parked ring.
    if {!$plates} {
        return $lines
    }
    foreach {stage side level} {1 n 1.045 2 p 1.045 3 p 0.52 3 n 0.52} {
        lappend lines ".ic [join [lmap bit {0 1 2 3 4} {string cat "v(xring.xst$stage.xbk$side.m$bit)=\{$level*kick\}"}]]"
    }
    return $lines
}

# The oscillator awake, its codes stepped through the search points in one transient, so one operating point
# serves them all. The plates of the bits that switch cannot start settled, so the search is coarse and the held
# run refines its fine code.
proc search_deck {top points} {
    global search_lengths
    if {[llength $search_lengths] != [llength $points]} {
        error "[llength $points] search points and [llength $search_lengths] segment lengths"
    }
    lassign [deck_lines "code search of the oscillator" $top {det_delay aligner divider bbpd}] lines ports
    lappend lines {*}$ports "vsleep sleep 0 0" ".param kick=1" {*}[ring_kick 0]
    set starts {}
    set last 0.0
    foreach length $search_lengths {
        lappend starts $last
        set last [expr {$last + $length}]
    }
    set bits [dict create band [llength [lsearch -all -regexp [dict get $top ports] {^band\d+$}]] \
        fine [llength [lsearch -all -regexp [dict get $top ports] {^fine\d+$}]]]
    lappend lines {*}[code_sources band [dict get $bits band] [lmap point $points {lindex $point 0}] $starts]
    lappend lines {*}[code_sources fine [dict get $bits fine] [lmap point $points {lindex $point 1}] $starts]
    # no device bypass: with it and KLU the operating point at ff settled with the bias off and the DAC's wake
    # one-shot half on, and the search read the ring up to 24% fast
    lappend lines ".option klu"
    set stop [expr {$last + 0.6e-9}]
    lappend lines ".save v(s1p) v(s1n)"
    lappend lines [string map [list @STOP@ $stop] {
.control
set wr_singlescale
set wr_vecnames
tran 25p @STOP@ 0 25p
wrdata search_waves.txt v(s1p) v(s1n)
rusage tranpoints
.endc
.end}]
    return [list [join $lines \n] [lmap start $starts end [concat [lrange $starts 1 end] $last] {list $start $end}]]
}

# The oscillator and the aligner with the held codes. A first run awake from a kick gives the held frequency.
# The wake run then starts from the operating point asleep with the ring nodes parked, which is the state after a
# long sleep; a kick there would leave the gated rail charged. restart is loaded by a copy of the divider's
# retiming flop, whose input is all that it drives in the divider.
proc wake_deck {top band fine {held_only 0}} {
    global vdd wake_at held_stop wake_stop
    lassign [deck_lines "wake of the oscillator with held codes" $top {det_delay divider bbpd}] lines ports
    lappend lines {*}$ports ".param asleep=0 kick=1 band=$band fine=$fine" {*}[ring_kick] \
        "vsleep sleep_source 0 pwl(0 \{$vdd*asleep\} $wake_at \{$vdd*asleep\} [expr {$wake_at + 100e-12}] 0)" \
        "rsleep sleep_source sleep 500" \
        "xrestart_load vdd vss restart restart_load_clock vdd restart_load_q divider_tspc" \
        "vrestart_load_clock restart_load_clock 0 0"
    foreach {name code} [list band $band fine $fine] {
        foreach port [lsearch -all -inline -regexp [dict get $top ports] "^$name\\d+\$"] {
            set bit [string range $port [string length $name] end]
            lappend lines "v$port $port 0 [expr {(($code >> $bit) & 1) * $vdd}]"
        }
    }
    # KLU took a sixth less CPU than the default solver at the same time points, with the same figures
    lappend lines ".option klu"
    set saved {v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(vbn) v(vring) v(xring.vrail) v(xring.vrep) v(restart)
        v(xdac.wake)}
    lappend lines ".save [join $saved]"
    set wake [expr {$held_only ? "" : [string map [list @STOP@ $wake_stop @SAVED@ [join $saved]] {
alterparam asleep = 1
alterparam kick = 0
reset
tran 25p @STOP@ 0 25p
wrdata wake_waves.txt @SAVED@}]}]
    lappend lines [string map [list @HELD@ $held_stop @SAVED@ [join $saved] @WAKE@ $wake] {
.control
set wr_singlescale
set wr_vecnames
tran 25p @HELD@ 0 25p
wrdata held_waves.txt @SAVED@
@WAKE@
rusage tranpoints
.endc
.end}]
    return [join $lines \n]
}

# the held run's waves and its settled ring, from the last run of the wake deck
proc held_read {} {
    global folder held_stop held_window settle_tolerance_pct
    set held [measure::read_wrdata [file join $folder held_waves.txt]]
    set difference [lmap p [dict get $held v(s1p)] n [dict get $held v(s1n)] {expr {$p - $n}}]
    set settled [wake::settled [wake::cycles [dict get $held time] $difference 0 0.2] $held_stop $held_window \
        $settle_tolerance_pct]
    return [list $held $settled]
}

# The analog top asleep from power-up, sleep held high by the logic. The reference runs until asleep_to, as the
# logic's clock must, and then stays low, so the same run gives the leakage alone from still_from.
proc top_deck {top band fine} {
    global vdd asleep_to still_to root env
    set lines [list "isovane standby: analog top asleep" \
        ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\"" \
        ".include \"[file join $root circuits isovane.spice]\""]
    set points {0 0}
    for {set rise 2e-9} {$rise < $asleep_to} {set rise [expr {$rise + 10e-9}]} {
        lappend points {*}[lmap value [list $rise 0 [expr {$rise + 150e-12}] $vdd [expr {$rise + 5e-9}] $vdd \
            [expr {$rise + 5.15e-9}] 0] {format %.6g $value}]
    }
    lappend lines "vsupply vdd 0 pwl(0 0 1n $vdd)" "vref ref_source 0 pwl([join $points])" "rref ref_source ref_in 50" \
        "vsleep sleep_source 0 pwl(0 0 1n $vdd)" "rsleep sleep_source sleep 500"
    set ports [dict get $top ports]
    lappend lines {*}[port_lines $ports [dict create band $band fine $fine det_trim 8 div_sel 2]]
    lappend lines "xdut [lmap port $ports {expr {$port eq "vss" ? 0 : $port}}] isovane"
    set saved {v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(div_out) v(early) v(pol) v(ref_clk) v(xdut.restart) i(vsupply)}
    lappend lines ".option klu" ".save [join $saved]"
    lappend lines [string map [list @STOP@ $still_to @SAVED@ [join $saved]] {
.control
set wr_singlescale
set wr_vecnames
tran 10p @STOP@ 0 100p uic
wrdata top_waves.txt @SAVED@
rusage tranpoints
.endc
.end}]
    return [join $lines \n]
}

# bias and fine DAC at the held fine code, their output held at each voltage in turn
proc dac_deck {top fine volts} {
    global vdd env
    set lines [list "isovane standby: fine DAC output at the held code" ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"$env(SIGNOFF_NETLIST)\""]
    foreach name {bias fine_dac} {
        set found [lsearch -all -inline -regexp [dict get $top body] "(?i)^x\\S+\\s.*\\s$name\$"]
        if {[llength $found] != 1} {
            error "the analog top has [llength $found] instances of $name"
        }
        lappend lines [lindex $found 0]
    }
    lappend lines "vsupply vdd 0 $vdd" "vground vss 0 0" "vsleep sleep 0 0" ".param volt=[lindex $volts 0]" \
        "vout vring 0 \{volt\}"
    foreach port [lsearch -all -inline -regexp [dict get $top ports] {^fine\d+$}] {
        set bit [string range $port 4 end]
        lappend lines "v$port $port 0 [expr {(($fine >> $bit) & 1) * $vdd}]"
    }
    lappend lines .control
    foreach volt $volts {
        lappend lines "alterparam volt=$volt" reset op "let current = i(vout)" "echo dac_current = \$&current"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# The divider path with div_invert held at 1, as in a part that slept counting the complement tap, started
# awake from a kick with injection on, so the ring locks within two reference cycles. A bench register standing
# in for the logic loads div_invert with the inverse of pol, and div_align is armed one reference cycle ahead of
# the restart. det_delay is left out for its CPU time, so the detector's clock is held low and the detector is
# only the divider's load. The fine DAC, a third of the devices, is replaced by its Norton equivalent, because
# nothing the run measures depends on it beyond the ring's current.
proc count_deck {top band norton guess} {
    global vdd invert_load invert_align invert_stop
    lassign [deck_lines "divider count with div_invert held at 1" $top {det_delay fine_dac}] lines ports

    # The reference's first high phase is cut to 1.8 ns, so the first pulse fires 2.7 ns in and the sequencer's
    # reads begin at once. It still starts low, as a reference high at the operating point leaves restart high.
    set points [list 0 0 0.2e-9 0 0.35e-9 $vdd 2e-9 $vdd 2.15e-9 0]
    for {set rise 7e-9} {$rise < $invert_stop} {set rise [expr {$rise + 10e-9}]} {
        lappend points {*}[lmap value [list $rise 0 [expr {$rise + 150e-12}] $vdd [expr {$rise + 5e-9}] $vdd \
            [expr {$rise + 5.15e-9}] 0] {format %.6g $value}]
    }
    set reference [lsearch -regexp $lines {^vref\s}]
    if {$reference < 0} {
        error "the count deck has no reference source"
    }
    lset lines $reference "vref ref_source 0 pwl([join $points])"

    # fine DAC's Norton equivalent
    set current [dict get $norton current]
    set resistance [dict get $norton resistance]
    lappend lines "idac vdd vring [expr {$current - ($vdd - [dict get $norton volt]) / $resistance}]" \
        "rdac vdd vring $resistance"

    # The restart clears whatever the divider counted before it, so its sleep is held until 5 ns (four tap
    # periods) before the logic loads div_invert, which saves simulating its clock at 800 MHz until then.
    set divider [lsearch -all -regexp $lines {(?i)^xdiv\s.*\sdivider$}]
    if {[llength $divider] != 1 || [llength [lsearch -all -exact [lindex $lines $divider] sleep]] != 1} {
        error "the analog top has no single divider instance with one sleep pin"
    }
    lset lines $divider [lreplace [lindex $lines $divider] [lsearch -exact [lindex $lines $divider] sleep] \
        [lsearch -exact [lindex $lines $divider] sleep] divider_sleep]
    set divider_wake [expr {$invert_load - 5e-9}]
    lappend lines "vdivider_sleep divider_sleep_source 0 pwl(0 $vdd $divider_wake $vdd [expr {$divider_wake + 100e-12}] 0)" \
        "rdivider_sleep divider_sleep_source divider_sleep 500"
    foreach line $ports {
        if {![regexp {^v(inj_en|inj2_en|div_invert|div_align)\s} $line]} {
            lappend lines $line
        }
    }
    lappend lines ".param kick=1" {*}[ring_kick] "vsleep sleep 0 0"
    foreach port [lsearch -all -inline -regexp [dict get $top ports] {^band\d+$}] {
        set bit [string range $port 4 end]
        lappend lines "v$port $port 0 [expr {(($band >> $bit) & 1) * $vdd}]"
    }
    set align_end [expr {$invert_align + 10e-9}]
    lappend lines \
        "vinj_en injection_source 0 $vdd" "rinj_en injection_source inj_en 500" "rinj2_en injection_source inj2_en 500" \
        "valign align_source 0 pwl(0 0 $invert_align 0 [expr {$invert_align + 100e-12}] $vdd $align_end $vdd [expr {$align_end + 100e-12}] 0)" \
        "ralign align_source div_align 500" \
        "vdet_clk det_clk 0 0"

    # polarity register of the logic, cleared (div_invert = 1) until it loads pol
    set clear_end [expr {$invert_load - 2e-9}]
    lappend lines \
        "vlogic_clear clear_source 0 pwl(0 $vdd $clear_end $vdd [expr {$clear_end + 100e-12}] 0)" \
        "rlogic_clear clear_source logic_clear 500" \
        "vlogic_clear_b clear_b_source 0 pwl(0 0 $clear_end 0 [expr {$clear_end + 100e-12}] $vdd)" \
        "rlogic_clear_b clear_b_source logic_clear_b 500" \
        "vlogic_clock clock_source 0 pwl(0 0 $invert_load 0 [expr {$invert_load + 100e-12}] $vdd)" \
        "rlogic_clock clock_source logic_clock 500" \
        "xlogic_polarity vdd vss pol logic_clock logic_clear logic_clear_b polarity aligner_flop" \
        "xlogic_invert vdd vss polarity div_invert divider_inv1" \
        "cw_polarity polarity vss 1f" "cw_div_invert div_invert vss 5f"
    # bypass saved a quarter of the CPU at tt and moved the sample lead by 7 ps, against a window of half a ring
    # period
    lappend lines ".option bypass=1 klu"
    # At ff Newton found an operating point with the bias off (vbn 0.27 V) and the reference buffer at mid-rail,
    # so every node that the wake run's awake operating point shares with this deck is held at its value there
    # while the operating point is solved. As guesses (nodeset) they stopped holding the bias once the fine DAC
    # became its Norton equivalent.
    set instances {}
    set nets {}
    foreach line $lines {
        if {[regexp {^[a-zA-Z]} $line] && ![string match .* $line]} {
            dict set instances [string tolower [lindex $line 0]] 1
            foreach net [lrange $line 1 end] {
                dict set nets [string tolower $net] 1
            }
        }
    }
    set kicked {s1p s1n s2p s2n s3p s3n}
    set guessed 0
    dict for {node value} $guess {
        set parts [split $node .]
        if {$node in $kicked} {
            continue
        }
        if {[llength $parts] > 1 ? [dict exists $instances [lindex $parts 0]] : [dict exists $nets $node]} {
            lappend lines ".ic v($node)=$value"
            incr guessed
        }
    }
    if {$guessed == 0} {
        error "no node of the awake operating point is in the count deck"
    }
    set saved {v(s1p) v(s1n) v(trig_a) v(xalign.xpol.ck) v(tap5) v(tap2) v(div_out) v(pol) v(restart) v(div_invert)
        v(div_align) v(vbn)}
    lappend lines ".save [join $saved]"
    lappend lines [string map [list @STOP@ $invert_stop @SAVED@ [join $saved]] {
.control
set wr_singlescale
set wr_vecnames
tran 25p @STOP@ 0 25p
wrdata count_waves.txt @SAVED@
rusage tranpoints
.endc
.end}]
    return [join $lines \n]
}

# asleep: supply current and parking in the analog top
proc asleep_figures {top band fine} {
    global folder vdd asleep_from asleep_to still_from still_to
    set run [ngspice top [top_deck $top $band $fine]]
    puts "top_cpu_s = [format %.2f [dict get $run seconds]]"
    set seconds [dict get $run seconds]
    set parked {v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5)}
    set clamped {v(div_out) v(early) v(pol)}
    set data [measure::read_wrdata [file join $folder top_waves.txt]]
    set times [dict get $data time]
    foreach {name from to} [list current_ua $asleep_from $asleep_to leakage_ua $still_from $still_to] {
        set current [wake::supply_current $times [dict get $data i(vsupply)] $from $to]
        puts "$name = [format %.3f [expr {$current * 1e6}]]"
    }
    set clock [wake::rail_state $times [dict get $data v(ref_clk)] $vdd $asleep_from $asleep_to]
    if {$clock ne "free"} {
        error "ref_clk stays $clock asleep, so the reference did not reach the logic"
    }
    set restarts [measure::crossings $times [dict get $data v(xdut.restart)] [expr {$vdd / 2.0}] rise]
    puts "powerup_restarts = [llength $restarts]"
    set free [wake::unclamped $data $parked $clamped $vdd $asleep_from $asleep_to]
    puts "unparked = [llength $free]"
    foreach name $free {
        puts "unparked_node: $name"
    }
    set still [wake::unclamped $data $parked $clamped $vdd $still_from $still_to]
    if {[llength $still] > 0} {
        puts "unparked_still_nodes: $still"
    }
    return $seconds
}

set top [read_top [file join $root circuits isovane.spice]]

# asleep alone, the sign-off run's part, at mid-scale codes: asleep the bias and the fine DAC are off whatever
# codes they hold
if {$mode eq "asleep"} {
    asleep_figures $top 8 512
    exit 0
}

# codes for 800 MHz
lassign $search_bands fast slow
set points {}
foreach {band point} [list $fast quarter $fast three_quarters $slow three_quarters $slow quarter] {
    lappend points [list $band [fine_scale $top $point]]
}
lassign [search_deck $top $points] text segments
set run [ngspice search $text]
set data [measure::read_wrdata [file join $folder search_waves.txt]]
set difference [lmap p [dict get $data v(s1p)] n [dict get $data v(s1n)] {expr {$p - $n}}]
set frequencies [standby::segment_frequencies [wake::cycles [dict get $data time] $difference 0 0.2] $segments $search_settle]
foreach point $points frequency $frequencies {
    puts "search_point: band [lindex $point 0], fine [lindex $point 1], [format %.2f [expr {$frequency / 1e6}]] MHz"
}
lassign [standby::choose_codes [lmap point $points frequency $frequencies {list {*}$point $frequency}] \
    [expr {$target_mhz * 1e6}] [expr {1 << [llength [lsearch -all -regexp [dict get $top ports] {^band\d+$}]]}] \
    [fine_scale $top full]] band fine
puts "band = $band"
puts "fine = $fine"
puts "search_cpu_s = [format %.2f [dict get $run seconds]]"
set cpu [dict get $run seconds]

# the fine code refined on the settled ring at the searched codes
set run [ngspice refine [wake_deck $top $band $fine 1]]
puts "refine_cpu_s = [format %.2f [dict get $run seconds]]"
set cpu [expr {$cpu + [dict get $run seconds]}]
lassign [held_read] held settled
puts "searched_mhz = [format %.3f [expr {[dict get $settled frequency] / 1e6}]]"
set fine [standby::refine_fine $fine [dict get $settled frequency] [expr {$target_mhz * 1e6}] \
    [lmap point $points frequency $frequencies {list {*}$point $frequency}] [fine_scale $top full]]
puts "fine_refined = $fine"

# held frequency and wake
set run [ngspice wake [wake_deck $top $band $fine]]
set wake_log [dict get $run log]
puts "wake_cpu_s = [format %.2f [dict get $run seconds]]"
puts "wake_points = [dict get $run points]"
set cpu [expr {$cpu + [dict get $run seconds]}]
lassign [held_read] held settled
set frequency [dict get $settled frequency]
if {abs(100.0 * ($frequency / ($target_mhz * 1e6) - 1)) > $target_tolerance_pct} {
    error "band $band, fine $fine hold the ring at [format %.2f [expr {$frequency / 1e6}]] MHz, more than\
        $target_tolerance_pct% from $target_mhz MHz"
}
puts "settled_mhz = [format %.3f [expr {$frequency / 1e6}]]"
puts "settled_drift_pct = [format %.4f [dict get $settled drift_pct]]"

set data [measure::read_wrdata [file join $folder wake_waves.txt]]
set times [dict get $data time]

# the ring must sit parked when it wakes, as after a long sleep
foreach node {s1p s1n s2p s2n s3p s3n} {
    set level [measure::value_at $times [dict get $data v($node)] $wake_at]
    if {abs($level) > 0.02} {
        error "ring node $node is at [format %.3f $level] V when the ring wakes, not parked"
    }
}
foreach {node limit what} {xring.vrail 0.3 "the ring's rail" vbn 0.02 "the bias"} {
    set level [measure::value_at $times [dict get $data v($node)] $wake_at]
    if {$level > $limit} {
        error "$what is at [format %.3f $level] V when the ring wakes, not asleep"
    }
}

set difference [lmap p [dict get $data v(s1p)] n [dict get $data v(s1n)] {expr {$p - $n}}]
set cycles [wake::cycles $times $difference 0 0.2]
set first_edge ""
foreach edge [dict get $cycles starts] {
    if {$edge >= $wake_at} {
        set first_edge $edge
        break
    }
}
puts "wake_start_ns = [format %.2f [expr {($first_edge - $wake_at) * 1e9}]]"

# The fine DAC's wake bypass lets go of its filter 58 to 122 ns after the wake at ff, tt and ss, and the woken
# frequency is read after that
set releases [measure::crossings $times [dict get $data v(xdac.wake)] [expr {$vdd / 2.0}] fall]
set releases [lmap release $releases {expr {$release > $wake_at ? $release : [continue]}}]
if {![llength $releases] || [lindex $releases 0] > $wake_stop - $end_window - 10e-9} {
    error "the fine DAC's wake bypass lets go less than [expr {($end_window + 10e-9) * 1e9}] ns before the run ends"
}
puts "wake_release_ns = [format %.2f [expr {([lindex $releases 0] - $wake_at) * 1e9}]]"

# The fine DAC's filter holds the level its wake bypass left for microseconds, so the woken ring can end the run
# off the held frequency. wake_ns is then the run's length after the wake, a bound that fails the row.
set woken [lindex [standby::segment_frequencies $cycles [list [list [expr {$wake_stop - $end_window}] $wake_stop]] 0] 0]
puts "woken_mhz = [format %.3f [expr {$woken / 1e6}]]"
puts "woken_detuning_pct = [format %.3f [expr {100.0 * ($woken / $frequency - 1)}]]"
lassign [standby::wake_figure $cycles $wake_at $wake_stop $frequency $wake_tolerance_pct] wake_time in_run
puts "wake_in_run = $in_run"
if {!$in_run} {
    puts "wake: the ring is still more than $wake_tolerance_pct% from the held frequency at the end of the run"
}
puts "wake_ns = [format %.2f [expr {$wake_time * 1e9}]]"
puts "wake_to_woken_ns = [format %.2f [expr {[wake::wake_time $cycles $wake_at $woken $wake_tolerance_pct] * 1e9}]]"
set delays [lmap delay $delays_ns {expr {$delay * 1e-9}}]
foreach delay $delays_ns detuning [wake::detuning $cycles $wake_at $frequency $delays] {
    puts "wake_f_${delay}ns_pct = [format %.3f $detuning]"
}

# The replicas' supply droops at each reference edge, so it is compared on its mean over the last reference
# period, against the same mean at the end of the awake run.
set awake_level [measure::average [dict get $held time] [dict get $held v(xring.vrep)] [expr {$held_stop - 10e-9}] $held_stop]
set woken_level [measure::average $times [dict get $data v(xring.vrep)] [expr {$wake_stop - 10e-9}] $wake_stop]
puts "replica_supply_v = [format %.4f $woken_level]"
puts "replica_wake_error_mv = [format %.2f [expr {1e3 * ($woken_level - $awake_level)}]]"

set half [expr {$vdd / 2.0}]
set wake_restarts [llength [measure::crossings $times [dict get $data v(restart)] $half rise]]

# fine DAC's Norton equivalent at the ring's mean supply awake
set volt [measure::average [dict get $held time] [dict get $held v(vring)] [expr {$held_stop - $held_window}] $held_stop]
set volts [list [expr {$volt - 0.05}] $volt [expr {$volt + 0.05}]]
set run [ngspice dac [dac_deck $top $fine $volts]]
puts "dac_cpu_s = [format %.2f [dict get $run seconds]]"
set cpu [expr {$cpu + [dict get $run seconds]}]
set currents [lmap pair [lsearch -all -inline -index 0 [printed [dict get $run log]] dac_current] {lindex $pair 1}]
set norton [standby::norton $volts $currents $volt]
dict set norton volt $volt
puts "dac_volt = [format %.4f $volt]"
puts "dac_current_ma = [format %.4f [expr {[dict get $norton current] * 1e3}]]"
puts "dac_resistance_ohm = [format %.0f [dict get $norton resistance]]"

# div_invert at 1: pol, the logic's inverse of it, no restart before the logic's, and the count
set awake [first_operating_point $wake_log]
set run [ngspice count [count_deck $top $band $norton $awake]]
puts "count_cpu_s = [format %.2f [dict get $run seconds]]"
set cpu [expr {$cpu + [dict get $run seconds]}]
set data [measure::read_wrdata [file join $folder count_waves.txt]]
set times [dict get $data time]
set bias [measure::value_at $times [dict get $data v(vbn)] 1e-9]
if {abs($bias - [dict get $awake vbn]) > 0.02} {
    error "vbn starts the count run at [format %.3f $bias] V against [format %.3f [dict get $awake vbn]] V awake"
}
set restarts [measure::crossings $times [dict get $data v(restart)] $half rise]
set early [llength [lmap edge $restarts {expr {$edge < $invert_align ? $edge : [continue]}}]]
set own [lmap edge $restarts {expr {$edge >= $invert_align ? $edge : [continue]}}]
if {[llength $own] == 0} {
    error "the aligner gave no restart after div_align rose at [expr {$invert_align * 1e9}] ns"
}
# the logic loads pol only once three reads in a row agree, three pulses into the injection
set reads [wake::rail_state $times [dict get $data v(pol)] $vdd [expr {$invert_load - 21e-9}] $invert_load]
if {$reads eq "free"} {
    error "pol changes in the three reads before the load at [expr {$invert_load * 1e9}] ns"
}
set polarity [expr {[measure::value_at $times [dict get $data v(pol)] $invert_load] > $half}]
set inverted [expr {[measure::value_at $times [dict get $data v(div_invert)] [expr {$invert_load + 2e-9}]] > $half}]
# the awake operating point can leave the latches near mid-rail for a few hundred picoseconds
set held_invert [wake::rail_state $times [dict get $data v(div_invert)] $vdd 1e-9 [expr {$invert_load - 1e-9}]]
if {$held_invert ne "high"} {
    error "div_invert is $held_invert before the logic loads pol, not held at 1"
}
if {$inverted == $polarity} {
    error "the logic's register loaded div_invert = $inverted from pol = $polarity"
}
set counted [expr {$inverted ? "v(tap2)" : "v(tap5)"}]
set ring_period [expr {10e-9 / $ratio}]
set divided [measure::crossings $times [dict get $data v(div_out)] $half rise]
set count [standby::divided_count $divided [measure::crossings $times [dict get $data $counted] $half rise] \
    [measure::crossings $times [dict get $data v(xalign.xpol.ck)] $half rise] \
    [expr {[lindex $own 0] + 3 * $ring_period}] $ring_period $ratio]
set difference [lmap p [dict get $data v(s1p)] n [dict get $data v(s1n)] {expr {$p - $n}}]
set locked [wake::cycles $times $difference 0 0.2]
set first [lindex $divided end-2]
set last [lindex $divided end]
set spanned [lmap start [dict get $locked starts] {expr {$start >= $first && $start < $last ? $start : [continue]}}]
if {[llength $spanned] < 2} {
    error "the ring made [llength $spanned] cycles between the last divided edges"
}
puts "invert_pol = $polarity"
puts "invert_div_invert = $inverted"
puts "invert_restart_ns = [format %.2f [expr {[lindex $own 0] * 1e9}]]"
puts "invert_wake_restarts = $wake_restarts"
puts "invert_early_restarts = $early"
puts "invert_foreign_restarts = [expr {$wake_restarts + $early}]"
puts "invert_divided_edges = [dict get $count edges]"
puts "invert_worst_cycles = [format %.4f [dict get $count worst_cycles]]"
puts "invert_sample_lead_ps = [format %.1f [expr {[dict get $count worst_lead] * 1e12}]]"
puts "invert_ring_mhz = [format %.3f [expr {[llength $spanned] / ($last - $first) / 1e6}]]"
puts "invert_count_right = [dict get $count right]"

set cpu [expr {$cpu + [asleep_figures $top $band $fine]}]
puts "cpu_s = [format %.1f $cpu]"
exit 0
