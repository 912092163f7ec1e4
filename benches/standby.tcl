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
set wake_at 5e-9
set stop 185e-9
set window 30e-9
set settle_tolerance_pct 0.05
set wake_tolerance_pct 0.3
set replica_tolerance 0.005
set delays_ns {10 20 30 40 50 60 80 100 150}
set asleep_from 25e-9
set asleep_to 45e-9
set ratio 8
set invert_injection 112.5e-9
set invert_load 152.5e-9
set invert_align 152.5e-9
set invert_stop 190e-9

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

# The oscillator with held codes: bias, fine DAC, ring core with its replica supply, the twelve buffers, the
# replica receivers and the pulse generators, flattened from the analog top with its wire estimates.
proc wake_deck {top} {
    global vdd target_mhz wake_at stop env
    set oscillator [oscillator $top {det_delay aligner divider bbpd}]
    set lines [list "isovane standby: wake of the oscillator with held codes" \
        ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""]
    lappend lines {*}[lrange [dict get $oscillator lines] 1 end-1]
    lappend lines ".param asleep=0 kick=1" "vsupply vdd 0 $vdd" "vground vss 0 0" {*}[reference_lines $vdd] \
        "vsleep sleep_source 0 pwl(0 \{$vdd*asleep\} $wake_at \{$vdd*asleep\} [expr {$wake_at + 100e-12}] 0)" \
        "rsleep sleep_source sleep 500"
    foreach line [port_lines [dict get $oscillator ports] {det_trim 8 div_sel 2}] {
        if {[regexp {^v(band|fine)(\d)\s} $line -> name bit]} {
            set low [expr {1 << $bit}]
            set line "v$name$bit $name$bit 0 \{$vdd*(floor($name/$low)-2*floor($name/[expr {2 * $low}]))\}"
        }
        lappend lines $line
    }
    lappend lines ".param band=16 fine=[fine_scale $top middle]"

    # The search runs start from this kick. The wake run holds the ring nodes at their parked level instead, so
    # its operating point asleep is the state after a long sleep; a kick there would leave the gated rail charged.
    lappend lines ".ic v(s1p)=0 v(s1n)=\{1.1*kick\} v(s2p)=\{1.1*kick\} v(s2n)=0 v(s3p)=\{0.55*kick\} v(s3n)=\{0.55*kick\}"
    set saved {v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(vbn) v(vring) v(xring.vrail) v(xring.vrep) i(vsupply)}
    lappend lines ".save [join $saved]"
    set scale [list @LOW@ [fine_scale $top quarter] @HIGH@ [fine_scale $top three_quarters] @FULL@ [fine_scale $top full]]
    lappend lines [string map [list @TARGET@ $target_mhz @STOP@ $stop @SAVED@ [join $saved] {*}$scale] {
.control
set wr_singlescale
set wr_vecnames

* a vector made after a tran lives in that tran's plot and is gone after the next, so the loop's are made here
let low = 0
let high = 31
let middle = 0
let mhz = 0
let f_low = 0
let f_high = 0
let code = 0

* band search at mid fine: the slowest band that still reaches the target
while low < high
  let middle = floor((low + high + 1) / 2)
  alterparam band = $&middle
  reset
  tran 25p 5.5n 0 25p
  meas tran first when v(s1p)=v(s1n) rise=2
  meas tran last when v(s1p)=v(s1n) rise=3
  let mhz = 1 / (last - first) / 1e6
  echo "band_tried = $&middle"
  echo "band_tried_mhz = $&mhz"
  if mhz >= @TARGET@
    let low = middle
  else
    let high = middle - 1
  end
end
echo "band_chosen = $&low"
alterparam band = $&low

* fine code by interpolation between two points
alterparam fine = @LOW@
reset
tran 25p 5.5n 0 25p
meas tran first when v(s1p)=v(s1n) rise=2
meas tran last when v(s1p)=v(s1n) rise=3
let f_low = 1 / (last - first) / 1e6
echo "fine_point_mhz = $&f_low"
alterparam fine = @HIGH@
reset
tran 25p 5.5n 0 25p
meas tran first when v(s1p)=v(s1n) rise=2
meas tran last when v(s1p)=v(s1n) rise=3
let f_high = 1 / (last - first) / 1e6
echo "fine_point_mhz = $&f_high"
let code = floor(@LOW@ + (@HIGH@ - @LOW@) * (@TARGET@ - f_low) / (f_high - f_low) + 0.5)
echo "fine_wanted = $&code"
if code < 0
  let code = 0
end
if code > @FULL@
  let code = @FULL@
end
echo "fine_chosen = $&code"

* wake from sleep with the held codes
alterparam fine = $&code
alterparam asleep = 1
alterparam kick = 0
reset
tran 25p @STOP@ 0 25p
wrdata wake_waves.txt @SAVED@
rusage tranpoints
.endc
.end}]
    return [join $lines \n]
}

# The analog top asleep from power-up, sleep held high by the logic. The reference runs, as the logic's clock
# must; a second run holds it low for the leakage alone.
proc top_deck {top band fine} {
    global vdd asleep_to root env
    set lines [list "isovane standby: analog top asleep" \
        ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\"" \
        ".include \"[file join $root circuits isovane.spice]\""]
    lappend lines "vsupply vdd 0 pwl(0 0 1n $vdd)" ".param reference=$vdd" \
        "vref ref_source 0 pulse(0 \{reference\} 2n 150p 150p 4.85n 10n)" "rref ref_source ref_in 50" \
        "vsleep sleep_source 0 pwl(0 0 1n $vdd)" "rsleep sleep_source sleep 500"
    set ports [dict get $top ports]
    lappend lines {*}[port_lines $ports [dict create band $band fine $fine det_trim 8 div_sel 2]]
    lappend lines "xdut [lmap port $ports {expr {$port eq "vss" ? 0 : $port}}] isovane"
    set saved {v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(div_out) v(early) v(pol) v(ref_clk) v(xdut.restart) i(vsupply)}
    lappend lines ".save [join $saved]"
    lappend lines [string map [list @STOP@ $asleep_to @SAVED@ [join $saved]] {
.control
set wr_singlescale
set wr_vecnames
tran 10p @STOP@ 0 100p uic
wrdata top_waves.txt @SAVED@
alterparam reference = 0
reset
tran 10p @STOP@ 0 100p uic
wrdata top_still_waves.txt @SAVED@
rusage tranpoints
.endc
.end}]
    return [join $lines \n]
}

# The same wake with the divider path and div_invert held at 1, as a part that slept counting the complement
# tap. Injection comes on after the wake wait, a bench register standing in for the logic loads div_invert with
# the inverse of pol, and div_align is armed one reference cycle ahead of the restart. det_delay is left out for
# its CPU time, so the detector's clock is held low and the detector is only the divider's load.
proc invert_deck {top band fine} {
    global vdd wake_at invert_injection invert_load invert_align invert_stop env
    set oscillator [oscillator $top {det_delay}]
    set lines [list "isovane standby: wake with div_invert at 1" \
        ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""]
    lappend lines {*}[lrange [dict get $oscillator lines] 1 end-1]
    lappend lines "vsupply vdd 0 $vdd" "vground vss 0 0" {*}[reference_lines $vdd] \
        "vsleep sleep_source 0 pwl(0 $vdd $wake_at $vdd [expr {$wake_at + 100e-12}] 0)" "rsleep sleep_source sleep 500"
    foreach line [port_lines [dict get $oscillator ports] [dict create band $band fine $fine div_sel 2]] {
        if {![regexp {^v(inj_en|inj2_en|div_invert|div_align)\s} $line]} {
            lappend lines $line
        }
    }
    set injection [expr {$invert_injection + 100e-12}]
    set align_end [expr {$invert_align + 10e-9}]
    lappend lines \
        "vinj_en injection_source 0 pwl(0 0 $invert_injection 0 $injection $vdd)" \
        "rinj_en injection_source inj_en 500" "rinj2_en injection_source inj2_en 500" \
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
    lappend lines ".ic v(s1p)=0 v(s1n)=0 v(s2p)=0 v(s2n)=0 v(s3p)=0 v(s3n)=0"
    set saved {v(s1p) v(s1n) v(trig_a) v(xalign.xpol.ck) v(tap5) v(tap2) v(div_out) v(pol) v(restart) v(div_invert)
        v(div_align) v(inj_en)}
    lappend lines ".save [join $saved]"
    lappend lines [string map [list @STOP@ $invert_stop @SAVED@ [join $saved]] {
.control
set wr_singlescale
set wr_vecnames
tran 25p @STOP@ 0 25p
wrdata invert_waves.txt @SAVED@
rusage tranpoints
.endc
.end}]
    return [join $lines \n]
}

# asleep: supply current and parking in the analog top
proc asleep_figures {top band fine} {
    global folder vdd asleep_from asleep_to
    set run [ngspice top [top_deck $top $band $fine]]
    puts "top_cpu_s = [format %.2f [dict get $run seconds]]"
    set parked {v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5)}
    set clamped {v(div_out) v(early) v(pol)}
    foreach file {top_waves.txt top_still_waves.txt} name {current_ua leakage_ua} {
        set data [measure::read_wrdata [file join $folder $file]]
        set current [wake::supply_current [dict get $data time] [dict get $data i(vsupply)] $asleep_from $asleep_to]
        puts "$name = [format %.3f [expr {$current * 1e6}]]"
        set free [wake::unclamped $data $parked $clamped $vdd $asleep_from $asleep_to]
        if {$file eq "top_waves.txt"} {
            set clock [wake::rail_state [dict get $data time] [dict get $data v(ref_clk)] $vdd $asleep_from $asleep_to]
            if {$clock ne "free"} {
                error "ref_clk stays $clock asleep, so the reference did not reach the logic"
            }
            set restarts [measure::crossings [dict get $data time] [dict get $data v(xdut.restart)] [expr {$vdd / 2.0}] rise]
            puts "powerup_restarts = [llength $restarts]"
            puts "unparked = [llength $free]"
            foreach name $free {
                puts "unparked_node: $name"
            }
        } elseif {[llength $free] > 0} {
            puts "unparked_still_nodes: $free"
        }
    }
}

set top [read_top [file join $root circuits isovane.spice]]

# asleep alone, the sign-off run's part, at mid-scale codes: asleep the bias and the fine DAC are off whatever
# codes they hold
if {$mode eq "asleep"} {
    asleep_figures $top 8 512
    exit 0
}

# wake
set run [ngspice wake [wake_deck $top]]
set log [dict get $run log]
set values [printed $log]
set band [found $values band_chosen "the band search"]
set wanted [found $values fine_wanted "the fine search"]
if {$wanted < 0 || $wanted > [fine_scale $top full]} {
    error "$target_mhz MHz needs fine code $wanted at band $band, outside 0 to [fine_scale $top full]"
}
set fine [found $values fine_chosen "the fine search"]
puts "band = $band"
puts "fine = $fine"
puts "wake_cpu_s = [format %.2f [dict get $run seconds]]"
puts "wake_points = [dict get $run points]"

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
set settled [wake::settled $cycles [lindex $times end] $window $settle_tolerance_pct]
set frequency [dict get $settled frequency]
set wake_time [wake::wake_time $cycles $wake_at $frequency $wake_tolerance_pct]
set first_edge ""
foreach edge [dict get $cycles starts] {
    if {$edge >= $wake_at} {
        set first_edge $edge
        break
    }
}
puts "settled_mhz = [format %.3f [expr {$frequency / 1e6}]]"
puts "settled_drift_pct = [format %.4f [dict get $settled drift_pct]]"
puts "wake_start_ns = [format %.2f [expr {($first_edge - $wake_at) * 1e9}]]"
puts "wake_ns = [format %.2f [expr {$wake_time * 1e9}]]"

# The replicas' supply droops at each reference edge, so its settling is taken on its mean over each reference
# period from the wake, to within 5 mV of its level.
set means {}
set ends {}
for {set end [expr {$wake_at + 10e-9}]} {$end <= [lindex $times end]} {set end [expr {$end + 10e-9}]} {
    lappend ends $end
    lappend means [measure::average $times [dict get $data v(xring.vrep)] [expr {$end - 10e-9}] $end]
}
set replica [wake::level_settle $ends $means $wake_at $window $replica_tolerance]
puts "replica_supply_v = [format %.4f [dict get $replica final]]"
puts "replica_wake_ns = [format %.2f [expr {[dict get $replica time] * 1e9}]]"

set delays [lmap delay $delays_ns {expr {$delay * 1e-9}}]
foreach delay $delays_ns detuning [wake::detuning $cycles $wake_at $frequency $delays] {
    puts "wake_f_${delay}ns_pct = [format %.3f $detuning]"
}

# wake with div_invert at 1: pol, the logic's inverse of it, no restart before the logic's, and the count
set run [ngspice invert [invert_deck $top $band $fine]]
puts "invert_cpu_s = [format %.2f [dict get $run seconds]]"
set data [measure::read_wrdata [file join $folder invert_waves.txt]]
set times [dict get $data time]
set half [expr {$vdd / 2.0}]
set restarts [measure::crossings $times [dict get $data v(restart)] $half rise]
set foreign [llength [lmap edge $restarts {expr {$edge < $invert_align ? $edge : [continue]}}]]
set own [lmap edge $restarts {expr {$edge >= $invert_align ? $edge : [continue]}}]
if {[llength $own] == 0} {
    error "the aligner gave no restart after div_align rose at [expr {$invert_align * 1e9}] ns"
}
set polarity [expr {[measure::value_at $times [dict get $data v(pol)] $invert_load] > $half}]
set inverted [expr {[measure::value_at $times [dict get $data v(div_invert)] [expr {$invert_load + 2e-9}]] > $half}]
set held [wake::rail_state $times [dict get $data v(div_invert)] $vdd 0 [expr {$invert_load - 1e-9}]]
if {$held ne "high"} {
    error "div_invert is $held before the logic loads pol, not held at 1"
}
if {$inverted == $polarity} {
    error "the logic's register loaded div_invert = $inverted from pol = $polarity"
}
set counted [expr {$inverted ? "v(tap2)" : "v(tap5)"}]
set ring_period [expr {10e-9 / $ratio}]
set count [standby::divided_count [measure::crossings $times [dict get $data v(div_out)] $half rise] \
    [measure::crossings $times [dict get $data $counted] $half rise] \
    [measure::crossings $times [dict get $data v(xalign.xpol.ck)] $half rise] \
    [expr {[lindex $own 0] + 3 * $ring_period}] $ring_period $ratio]
set difference [lmap p [dict get $data v(s1p)] n [dict get $data v(s1n)] {expr {$p - $n}}]
set locked [wake::cycles $times $difference 0 0.2]
set first [lindex [measure::crossings $times [dict get $data v(div_out)] $half rise] end-2]
set last [lindex [measure::crossings $times [dict get $data v(div_out)] $half rise] end]
set spanned [lmap start [dict get $locked starts] {expr {$start >= $first && $start < $last ? $start : [continue]}}]
if {[llength $spanned] < 2} {
    error "the ring made [llength $spanned] cycles between the last divided edges"
}
puts "invert_pol = $polarity"
puts "invert_div_invert = $inverted"
puts "invert_restart_ns = [format %.2f [expr {[lindex $own 0] * 1e9}]]"
puts "invert_foreign_restarts = $foreign"
puts "invert_divided_edges = [dict get $count edges]"
puts "invert_worst_cycles = [format %.4f [dict get $count worst_cycles]]"
puts "invert_sample_lead_ps = [format %.1f [expr {[dict get $count worst_lead] * 1e12}]]"
puts "invert_ring_mhz = [format %.3f [expr {[llength $spanned] / ($last - $first) / 1e6}]]"
puts "invert_count_right = [dict get $count right]"

asleep_figures $top $band $fine
exit 0
