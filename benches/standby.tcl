#!/usr/bin/env tclsh
set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts wake.tcl]

set blocks {ref_buffer bias fine_dac ring_core pulse_gen det_delay aligner divider bbpd phase_buffer}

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
    lappend lines ".param band=16 fine=256"

    # The search runs start from this kick. The wake run holds the ring nodes at their parked level instead, so
    # its operating point asleep is the state after a long sleep; a kick there would leave the gated rail charged.
    lappend lines ".ic v(s1p)=0 v(s1n)=\{1.1*kick\} v(s2p)=\{1.1*kick\} v(s2n)=0 v(s3p)=\{0.55*kick\} v(s3n)=\{0.55*kick\}"
    set saved {v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(vbn) v(vring) v(xring.vrail) v(xring.vrep) i(vsupply)}
    lappend lines ".save [join $saved]"
    lappend lines [string map [list @TARGET@ $target_mhz @STOP@ $stop @SAVED@ [join $saved]] {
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
alterparam fine = 128
reset
tran 25p 5.5n 0 25p
meas tran first when v(s1p)=v(s1n) rise=2
meas tran last when v(s1p)=v(s1n) rise=3
let f_low = 1 / (last - first) / 1e6
echo "fine_point_mhz = $&f_low"
alterparam fine = 384
reset
tran 25p 5.5n 0 25p
meas tran first when v(s1p)=v(s1n) rise=2
meas tran last when v(s1p)=v(s1n) rise=3
let f_high = 1 / (last - first) / 1e6
echo "fine_point_mhz = $&f_high"
let code = floor(128 + 256 * (@TARGET@ - f_low) / (f_high - f_low) + 0.5)
echo "fine_wanted = $&code"
if code < 0
  let code = 0
end
if code > 511
  let code = 511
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
    set saved {v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(div_out) v(early) v(pol) v(ref_clk) i(vsupply)}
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

# wake
set top [read_top [file join $root circuits isovane.spice]]
set run [ngspice wake [wake_deck $top]]
set log [dict get $run log]
set values [printed $log]
set band [found $values band_chosen "the band search"]
set wanted [found $values fine_wanted "the fine search"]
if {$wanted < 0 || $wanted > 511} {
    error "$target_mhz MHz needs fine code $wanted at band $band, outside 0 to 511"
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

# asleep: supply current and parking in the analog top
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
        puts "unparked = [llength $free]"
        foreach name $free {
            puts "unparked_node: $name"
        }
    } elseif {[llength $free] > 0} {
        puts "unparked_still_nodes: $free"
    }
}
exit 0
