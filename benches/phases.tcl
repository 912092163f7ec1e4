package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts spacing.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "phases.tcl: $name is not set"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)

set mode [expr {[llength $argv] ? [lindex $argv 0] : "spacing"}]
if {$mode ni {spacing low systematic preset}} {
    puts stderr "phases.tcl: unknown mode \"$mode\""
    exit 2
}

set fref 100e6
set step 10p
set tolerance 0.3e-12
set lead 1.0
set ratios {8 7 6}
set presets [file join $root benches phases]

set detunings {-0.13 0 0.13}

# buffer inputs of each phase, so that the ring's own spacing can be read
set phase_inputs {{s1p s1n} {s2n s2p} {s3p s3n} {s1n s1p} {s2p s2n} {s3n s3p}}

proc circuit {reference {start ""}} {
    global env
    set bits {}
    foreach bit {0 1 2 3 4} {
        lappend bits "vb$bit b$bit 0 {vdd*bit(band,$bit)}"
    }
    return [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @BITS@ [join $bits \n] @REFERENCE@ $reference @START@ $start] {.include @HEADER@
.include @NETLIST@

.func bit(value, place) {floor(value/pow(2, place)) - 2*floor(value/pow(2, place+1))}
.param band=8 i_dac=2m v_dac=1.15 r_dac=10k enable1=1 enable2=1 scale=1

* supplies, ring path apart from the buffers
vring_supply vddr 0 {vdd}
vbuffer_supply vddb 0 {vdd}
vss vss 0 0
vsleep sleep 0 0

* band code
@BITS@

* The fine DAC is replaced by its Norton equivalent at the corner's operating
* point: i_dac into the virtual supply at v_dac, and its output resistance.
idac vddr vring {i_dac - (vdd - v_dac)/r_dac}
rdac vddr vring {r_dac}

* reference through 50 ohm, 50 ps edges
vref ref_source 0 pwl(@REFERENCE@)
rref ref_source ref_in 50
cref_pad ref_in vss 50f

* pulse enables
vinject1 inject1 0 {vdd*enable1}
vinject2 inject2 0 {vdd*enable2}

* reference buffer, bias and ring
xref vddr vss ref_in vss ref_clk ref_p ref_n ref_buffer
xbias vddr vss sleep vbn bias
xring vddr vss vring vbn sleep b0 b1 b2 b3 b4 inj1 inj2 ref_p ref_n repa_p repa_n repb_p repb_n
+ s1p s1n s2p s2n s3p s3n ring_core

* replica receivers and pulses
xrxa vddb vss repa_p repa_n sleep trig_a phase_buffer
xrxb vddb vss repb_p repb_n sleep trig_b phase_buffer
xpulse1 vddr vss trig_a inject1 inj1 pulse_gen
xpulse2 vddr vss trig_b inject2 inj2 pulse_gen

* phases and taps, four buffer inputs on every ring node
xph0 vddb vss s1p s1n sleep ph0 phase_buffer
xph1 vddb vss s2n s2p sleep ph1 phase_buffer
xph2 vddb vss s3p s3n sleep ph2 phase_buffer
xph3 vddb vss s1n s1p sleep ph3 phase_buffer
xph4 vddb vss s2p s2n sleep ph4 phase_buffer
xph5 vddb vss s3n s3p sleep ph5 phase_buffer
xtap0 vddb vss s1p s1n sleep tap0 phase_buffer
xtap1 vddb vss s2n s2p sleep tap1 phase_buffer
xtap2 vddb vss s3p s3n sleep tap2 phase_buffer
xtap3 vddb vss s1n s1p sleep tap3 phase_buffer
xtap4 vddb vss s2p s2n sleep tap4 phase_buffer
xtap5 vddb vss s3n s3p sleep tap5 phase_buffer

* sampling flops on the phases
cph0 ph0 vss 20f
cph1 ph1 vss 20f
cph2 ph2 vss 20f
cph3 ph3 vss 20f
cph4 ph4 vss 20f
cph5 ph5 vss 20f

* the divider's clock mux gates on tap2 and tap5, the aligner's flop input on tap5
xload2p load2 tap2 vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xload2n load2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xload5p load5 tap5 vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xload5n load5 tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xflop5p flop5 tap5 vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xflop5n flop5 tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1

* the aligner's restart clock on trig_a and its pol clock on trig_b
xalignp align trig_a vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xalignn align trig_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xsamplep sample trig_b vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.19 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xsamplen sample trig_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
cref_clk ref_clk vss 20f

* wire, as in the analog top
cw_refp ref_p vss 6f
cw_refn ref_n vss 6f
cw_trig_a trig_a vss 12f
cw_trig_b trig_b vss 6f
cw_inj1 inj1 vss 5f
cw_inj2 inj2 vss 5f
cw_s1p s1p vss 4f
cw_s1n s1n vss 4f
cw_s2p s2p vss 4f
cw_s2n s2n vss 4f
cw_s3p s3p vss 4f
cw_s3n s3n vss 4f
cw_tap0 tap0 vss 5f
cw_tap1 tap1 vss 5f
cw_tap2 tap2 vss 5f
cw_tap3 tap3 vss 5f
cw_tap4 tap4 vss 5f
cw_tap5 tap5 vss 5f
cw_load2 load2 vss 1f
cw_load5 load5 vss 1f
cw_flop5 flop5 vss 1f
cw_align align vss 1f
cw_vring vring vss 10f
cw_vbn vbn vss 10f

@START@
}]
}

# A cold start: stage 1 split, stage 3 near mid rail, off band plates where a
# long run leaves them (from 0 V they pump through the off switch and the ring
# reads up to 0.4% slow). At ss some kicks leave an operating point from which
# the first time step fails, so each variant moves stage 3 a little.
proc cold_start {{variant 0}} {
    set middle [lindex {0.55 0.5 0.6 0.45} $variant]
    set lines [list ".ic v(s1p)=0 v(s1n)=1.1 v(s2p)=1.1 v(s2n)=0 v(s3p)=$middle v(s3n)=$middle"]
    foreach {stage bank level} {1 n 1.045 2 p 1.045 3 p 0.52 3 n 0.52} {
        lappend lines ".ic [join [lmap plate {0 1 2 3 4} {format v(xring.xst%d.xbk%s.m%d)=%s $stage $bank $plate $level}]]"
    }
    # Newton can settle a buffer on the feedback resistor's second solution
    # (fb near 74 V), so every fb is guided to its working range.
    set buffers {xrxa xrxb xph0 xph1 xph2 xph3 xph4 xph5 xtap0 xtap1 xtap2 xtap3 xtap4 xtap5}
    lappend lines ".nodeset [join [lmap buffer $buffers {format v(%s.fb)=0.6 $buffer}]]"
    return [join $lines \n]
}

# a cold-started run, tried again from the next kick when its first step fails
proc cold_run {name script} {
    for {set variant 0} {$variant < 4} {incr variant} {
        uplevel 1 [list set start [cold_start $variant]]
        set text [uplevel 1 $script]
        if {![catch {ngspice $name $text} output]} {
            return $output
        }
        if {![string match "*Timestep too small*" $output]} {
            error $output
        }
        puts "  $name: first step failed from kick $variant, trying the next"
    }
    error "$name failed from every kick"
}

# reference source text: low at 0, then 50 ps edges at each rise and 5 ns later
proc reference {rises} {
    global vdd
    set points {0 0}
    foreach rise $rises {
        foreach {time level} [list $rise 0 [expr {$rise + 50e-12}] $vdd [expr {$rise + 5e-9}] $vdd \
                [expr {$rise + 5.05e-9}] 0] {
            lappend points "{scale*[format %.6e $time]}" $level
        }
    }
    return [join $points " "]
}

proc ngspice {name text} {
    global folder env cpu_seconds
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    close $handle
    set env(SPICE_USERINIT_DIR) $folder
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle $text
    close $handle
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    # bash's times gives the CPU time of the ngspice child
    set failed [catch {exec bash -c {ngspice -b "$1" > "$2" 2>&1; status=$?; times > "$2.cpu"; exit $status} \
                           phases $path $log} message]
    cd $here
    set seconds 0
    if {![catch {open $log.cpu} handle]} {
        set lines [split [string trim [read $handle]] \n]
        close $handle
        if {[regexp {^(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s} [lindex $lines end] -> um us sm ss]} {
            set seconds [expr {60 * $um + $us + 60 * $sm + $ss}]
        }
    }
    set cpu_seconds [expr {$cpu_seconds + $seconds}]
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$failed} {
        set cause [lindex [regexp -inline -line {^.*Timestep too small.*$} $output] 0]
        error "ngspice $name failed: [string range $message 0 300] $cause; see $log"
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small|interrupted due to error|no such vector|measure.*failed} $line]} {
            error "ngspice $name: [string trim $line]; see $log"
        }
    }
    return $output
}
set cpu_seconds 0

proc values {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict lappend result $name $value
        }
    }
    return $result
}

proc value {found name} {
    if {![dict exists $found $name]} {
        error "the run printed no $name"
    }
    set value [lindex [dict get $found $name] end]
    if {![string is double -strict $value]} {
        error "the run printed $name = \"$value\""
    }
    return $value
}

# the cells without their comments, which name the bench, and the circuit
proc netlist_key {} {
    global env
    set handle [open $env(SIGNOFF_NETLIST)]
    set netlist [join [lmap line [split [read $handle] \n] {expr {[string match {\**} $line] ? [continue] : $line}}] \n]
    close $handle
    set text [string map [list $env(SIGNOFF_HEADER) header $env(SIGNOFF_NETLIST) netlist] [circuit {0 0}]]
    return [lindex [exec sha256sum << "$netlist\n$text"] 0]
}

proc load_preset {ratio state} {
    global presets corner
    set path [file join $presets ${corner}_${ratio}_$state.txt]
    if {![file exists $path]} {
        error "no preset $path: run tclsh benches/phases.tcl preset at $corner (make bench BENCH=phases CORNER=$corner)"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set preset [spacing::read_preset $text {key band i_dac v_dac r_dac pulse_delay first_pulse ring_period}]
    if {[dict get $preset key] ne [netlist_key]} {
        error "the preset $path was made from other circuits: run the preset again at $corner\
            (make bench BENCH=phases CORNER=$corner)"
    }
    if {[catch {spacing::read_start $text} start]} {
        error "the preset $path: $start"
    }
    dict set preset start $start
    dict set preset state $state
    dict set preset ratio $ratio
    return $preset
}

# Every run of a deck starts from its own preset, so each node's .ic is a sum
# over the deck's presets weighted by selectors, of which alterparam sets one
# to 1 before each run.
proc initial_conditions {presets} {
    set nodes [lsort [dict keys [dict get [lindex $presets 0] start]]]
    set selectors [lmap preset $presets {format start_%d [incr index]}]
    set lines [list ".param ref_first=0 [join [lmap name $selectors {format %s=0 $name}]]"]
    foreach preset $presets {
        if {[lsort [dict keys [dict get $preset start]]] ne $nodes} {
            error "the presets of one deck hold different nodes"
        }
    }
    foreach node $nodes {
        set terms [lmap preset $presets name $selectors {format "%s*(%s)" $name [dict get $preset start $node]}]
        lappend lines ".ic v($node)={[join $terms +]}"
    }
    return [join $lines \n]
}

# A preset is taken inside the reference's high half, while its edge is still
# on the way to pulse 1. A run's reference therefore starts high and falls at
# ref_first + 5 ns, where ref_first is that edge's (negative) time, and then
# rises once a period.
proc preset_reference {count} {
    global vdd fref
    set points [list 0 $vdd "{scale*(ref_first+5e-9)}" $vdd "{scale*(ref_first+5.05e-9)}" 0]
    for {set k 1} {$k < $count} {incr k} {
        set rise [format %.6e [expr {$k / $fref}]]
        foreach {offset level} [list 0 0 50e-12 $vdd 5e-9 $vdd 5.05e-9 0] {
            lappend points "{scale*(ref_first+$rise+$offset)}" $level
        }
    }
    return [join $points " "]
}

proc expected_pulses {preset count {scale 1.0}} {
    spacing::pulse_times [dict get $preset first_pulse] [dict get $preset pulse_delay] [expr {1.0 / $::fref}] $count $scale
}

proc preset_parameters {preset} {
    set lines {}
    foreach name {band i_dac v_dac r_dac} {
        lappend lines "alterparam $name=[dict get $preset $name]"
    }
    return [join $lines \n]
}

# One ngspice process for a list of runs, each a dict of name, preset, edges,
# stop and optionally scale and enable2.
proc run_deck {name title runs} {
    global folder step
    set presets {}
    set keys {}
    foreach run $runs {
        set key [dict get $run preset ratio]_[dict get $run preset state]
        if {$key ni $keys} {
            lappend keys $key
            lappend presets [dict get $run preset]
        }
    }
    set edges [tcl::mathfunc::max {*}[lmap run $runs {dict get $run edges}]]
    set text "$title\n"
    append text [circuit [preset_reference $edges] [initial_conditions $presets]]
    append text ".control\nset num_threads=1\noption noinit\nset wr_singlescale\nset wr_vecnames\n"
    foreach run $runs {
        set preset [dict get $run preset]
        set index [expr {[lsearch -exact $keys [dict get $preset ratio]_[dict get $preset state]] + 1}]
        append text "[preset_parameters $preset]\n"
        append text "alterparam ref_first=[format %.6e [expr {[dict get $preset first_pulse] - [dict get $preset pulse_delay]}]]\n"
        for {set k 1} {$k <= [llength $presets]} {incr k} {
            append text "alterparam start_$k=[expr {$k == $index}]\n"
        }
        foreach {parameter fallback} {scale 1 enable2 1} {
            append text "alterparam $parameter=[expr {[dict exists $run $parameter] ? [dict get $run $parameter] : $fallback}]\n"
        }
        append text "reset\nsave [join [saved] " "]\n"
        append text "tran $step [format %.6e [dict get $run stop]] 0 $step\n"
        append text "wrdata [dict get $run name].txt [join [saved] " "]\ndestroy all\n"
    }
    append text ".endc\n.end\n"
    file delete {*}[lmap run $runs {file join $folder [dict get $run name].txt}]
    ngspice $name $text
    return [lmap run $runs {waveforms [file join $folder [dict get $run name].txt]}]
}

# rising edges of the six phases, their buffers' inputs, the pulse 1 starts
# and the stage 1 difference
proc waveforms {path} {
    global vdd phase_inputs
    set data [measure::read_wrdata $path]
    set time [dict get $data time]
    set outputs [lmap k {0 1 2 3 4 5} {spacing::crossings $time [dict get $data v(ph$k)] [expr {$vdd / 2.0}]}]
    set inputs {}
    foreach pair $phase_inputs {
        lassign $pair plus minus
        set difference [lmap a [dict get $data v($plus)] b [dict get $data v($minus)] {expr {$a - $b}}]
        lappend inputs [spacing::crossings $time $difference 0.0]
    }
    set pulses [measure::crossings $time [dict get $data v(inj1)] [expr {$vdd / 2.0}] rise]
    set stage1 [lmap a [dict get $data v(s1p)] b [dict get $data v(s1n)] {expr {$a - $b}}]
    return [dict create time $time outputs $outputs inputs $inputs pulses $pulses stage1 $stage1]
}

proc ps {values} {
    lmap value $values {format %.2f [expr {$value * 1e12}]}
}

proc saved {} {
    return {v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(inj1)}
}

# The reference cycles of one state, each from the first phase 0 edge half a
# ring period after one of the state's pulses but the last, and the first two
# of them that agree.
proc locked_part {data ratio expected state label {scale 1.0}} {
    global tolerance fref
    set ring [expr {$scale / ($ratio * $fref)}]
    set found {}
    foreach pulse $expected {
        if {$pulse < 0} {
            continue
        }
        set near [lmap time [dict get $data pulses] {expr {abs($time - $pulse) < $ring / 4.0 ? $time : [continue]}}]
        if {[llength $near] != 1} {
            error "$label: [llength $near] pulses near [ps $pulse] ps, one expected"
        }
        lappend found [lindex $near 0]
    }
    set states [spacing::lock_states [dict get $data time] [dict get $data stage1] $found $ring]
    if {[lsort -unique $states] ne $state} {
        error "$label: the ring is locked in states $states, $state expected"
    }
    set first [expr {[lindex $expected 0] < 0 ? [lindex $expected 0] : [lindex $found 0]}]
    set start [expr {$first + 0.5 * $ring}]
    set count [expr {[llength $expected] - 1}]
    if {[catch {spacing::cycles [dict get $data outputs] $start $ratio $count $tolerance} phases]} {
        error "$label: $phases"
    }
    # the ring nodes' cycles are read whether or not they agree
    set ring_part [spacing::cycles [dict get $data inputs] [expr {$start - 0.5 * $ring}] $ratio $count 1.0]
    if {[dict get $phases last] > [lindex $found end] + 1.5 * $ring} {
        error "$label: the settled pair ends [ps [expr {[dict get $phases last] - [lindex $found end]}]] ps after\
            the state's last pulse"
    }
    set pair [dict get $phases pair]
    set span [spacing::window [lindex [dict get $data outputs] 0] \
        [expr {[dict get $phases first] + ($pair * $ratio - 0.25) * [dict get $phases period]}] [expr {2 * $ratio}]]
    set detuning [expr {([dict get $span period] / $ring - 1.0) * 100.0}]
    puts "${label}_period_error_pct = [format %.4f $detuning]"
    if {abs($detuning) > 0.05} {
        error "$label: the ring is not locked, its period is [format %.3f $detuning]% from 1/(N fref)"
    }
    puts "  $label spacing errors by reference cycle (ps): [lmap cycle [dict get $phases each] {ps $cycle}]"
    puts "  $label spacing errors, settled pair from cycle [expr {[dict get $phases pair] + 1}] (ps):\
        [ps [dict get $phases errors]]"
    puts "  $label ring node spacing errors, same cycles (ps):\
        [ps [lmap a [lindex [dict get $ring_part each] [dict get $phases pair]] \
        b [lindex [dict get $ring_part each] [expr {[dict get $phases pair] + 1}]] {expr {($a + $b) / 2.0}}]]"
    puts "${label}_agreement_ps = [format %.3f [expr {[dict get $phases agreement] * 1e12}]]"
    return [expr {abs([dict get $phases worst])}]
}

# The free-running ring: eight cycles from the first phase 0 edge after start,
# with no pulse from half a ring period before it to the end of the run.
proc free_part {data ratio start stop} {
    set ring [expr {1.0 / ($ratio * $::fref)}]
    set late [lmap pulse [dict get $data pulses] {expr {$pulse > $start - 0.5 * $ring ? $pulse : [continue]}}]
    if {[llength $late]} {
        error "pulses at [ps $late] ps in the free-running window"
    }
    set result [spacing::parts [dict get $data outputs] [dict get $data inputs] $start 8]
    if {[dict get $result last] >= $stop - 0.2 * $ring} {
        error "the free-running window ends at [ps [dict get $result last]] ps, at the end of the run"
    }
    set detuning [expr {([dict get $result period] * $ratio * $::fref - 1.0) * 100.0}]
    puts "free_detuning_pct = [format %.3f $detuning]"
    puts "  free spacing errors (ps): [ps [dict get $result phases errors]]"
    puts "  free ring node spacing errors (ps): [ps [dict get $result ring errors]]"
    if {abs($detuning) > 1.0} {
        error "the free-running ring is [format %.2f $detuning]% from N fref"
    }
    puts "ring_spacing_free_ps = [format %.3f [expr {abs([dict get $result ring worst]) * 1e12}]]"
    return [expr {abs([dict get $result phases worst])}]
}

# One lock state of one ratio from its own preset, with count pulses. At
# 800 MHz the reference stops after the rise state's last pulse, and the ring
# then runs free for the eight cycles of the free-running figure.
proc state_run {ratio state count} {
    set preset [load_preset $ratio $state]
    set last [lindex [expected_pulses $preset $count] end]
    set tail [expr {$ratio == 8 && $state eq "rise" ? 10.0 : 2.0}]
    return [dict create name phases_${ratio}_${state}_$count preset $preset edges $count \
        stop [expr {$last + $tail * [dict get $preset ring_period]}]]
}

proc state_figures {run data} {
    set preset [dict get $run preset]
    set ratio [dict get $preset ratio]
    set state [dict get $preset state]
    set pulses [expected_pulses $preset [dict get $run edges]]
    set figures [dict create locked [locked_part $data $ratio $pulses $state locked_${ratio}_$state]]
    if {$ratio == 8 && $state eq "rise"} {
        set start [expr {[lindex $pulses end] + 0.6 * [dict get $preset ring_period]}]
        dict set figures free [free_part $data $ratio $start [dict get $run stop]]
    }
    return $figures
}

# Both lock states of each ratio, decided by three pulses (two reference
# cycles) each. A state whose two cycles disagree is run again with four
# pulses in a second process, which costs a second start only where needed.
proc sample {ratios} {
    set runs {}
    foreach ratio $ratios {
        foreach state {rise fall} {
            lappend runs [state_run $ratio $state 3]
        }
    }
    set title "phases: ring, buffers and pulse path at N = [join $ratios {, }], both lock states"
    set waves [run_deck phases_[join $ratios _] $title $runs]
    set figures {}
    set again {}
    foreach run $runs data $waves {
        set ratio [dict get $run preset ratio]
        set state [dict get $run preset state]
        if {[catch {state_figures $run $data} result]} {
            if {![string match "*no two consecutive reference cycles agree*" $result]} {
                error $result
            }
            puts "  locked_${ratio}_$state: two reference cycles did not settle, run again with three"
            lappend again [state_run $ratio $state 4]
            continue
        }
        dict set figures $ratio $state $result
    }
    if {[llength $again]} {
        set waves [run_deck phases_[join $ratios _]_again "$title, three reference cycles" $again]
        foreach run $again data $waves {
            dict set figures [dict get $run preset ratio] [dict get $run preset state] [state_figures $run $data]
        }
    }
    return $figures
}

proc report_spacing {} {
    global cpu_seconds
    set figures [dict get [sample 8] 8]
    set rise [dict get $figures rise locked]
    set fall [dict get $figures fall locked]
    set free [dict get $figures rise free]
    set locked [expr {max($rise, $fall)}]
    puts "spacing_free_ps = [format %.3f [expr {$free * 1e12}]]"
    puts "spacing_locked_rise_ps = [format %.3f [expr {$rise * 1e12}]]"
    puts "spacing_locked_fall_ps = [format %.3f [expr {$fall * 1e12}]]"
    puts "spacing_locked_ps = [format %.3f [expr {$locked * 1e12}]]"
    puts "spacing_error_ps = [format %.3f [expr {max($free, $locked) * 1e12}]]"
    puts "cpu_s = [format %.1f $cpu_seconds]"
}

proc report_low {} {
    global cpu_seconds
    set all [sample {7 6}]
    foreach ratio {7 6} {
        set rise [dict get $all $ratio rise locked]
        set fall [dict get $all $ratio fall locked]
        set mhz [expr {$ratio * 100}]
        puts "spacing_locked_${mhz}_rise_ps = [format %.3f [expr {$rise * 1e12}]]"
        puts "spacing_locked_${mhz}_fall_ps = [format %.3f [expr {$fall * 1e12}]]"
        puts "spacing_locked_${mhz}_ps = [format %.3f [expr {max($rise, $fall) * 1e12}]]"
    }
    puts "cpu_s = [format %.1f $cpu_seconds]"
}

# Without mismatch, at 800 MHz and in the rise state: the reference period is
# scaled so that the ring runs free at -0.13, 0 and +0.13% from N fref, with
# both pulses and with pulse 1 alone. Each run gets three pulses, as a state of
# a sample does, and one whose two cycles disagree is run again with four.
proc systematic_run {preset label detuning enable2 count} {
    set scale [expr {1.0 + $detuning / 100.0}]
    set last [lindex [expected_pulses $preset $count $scale] end]
    return [dict create name ${label}_$count label $label detuning $detuning preset $preset edges $count \
        scale $scale enable2 $enable2 stop [expr {$last + 2.0 * [dict get $preset ring_period] * $scale}]]
}

proc systematic_figure {run data} {
    set preset [dict get $run preset]
    set scale [dict get $run scale]
    locked_part $data 8 [expected_pulses $preset [dict get $run edges] $scale] rise [dict get $run label] $scale
}

proc report_systematic {} {
    global cpu_seconds detunings
    set preset [load_preset 8 rise]
    set runs {}
    foreach pulses {2 1} {
        foreach detuning $detunings {
            set label [format "%s_%s" [expr {$pulses == 2 ? "both" : "pulse1"}] [string map {- minus . p} $detuning]]
            lappend runs [systematic_run $preset $label $detuning [expr {$pulses - 1}] 3]
        }
    }
    set title "phases: ring, buffers and pulse path at N = 8, without mismatch, detuned"
    set waves [run_deck systematic $title $runs]

    set figures {}
    set again {}
    foreach run $runs data $waves {
        set label [dict get $run label]
        if {[catch {systematic_figure $run $data} result]} {
            if {![string match "*no two consecutive reference cycles agree*" $result]} {
                error $result
            }
            puts "  $label: two reference cycles did not settle, run again with three"
            lappend again [systematic_run $preset $label [dict get $run detuning] [dict get $run enable2] 4]
            continue
        }
        dict set figures $label $result
    }
    if {[llength $again]} {
        set waves [run_deck systematic_again "$title, three reference cycles" $again]
        foreach run $again data $waves {
            dict set figures [dict get $run label] [systematic_figure $run $data]
        }
    }

    set worst {}
    foreach run $runs {
        set label [dict get $run label]
        set figure [expr {[dict get $figures $label] * 1e12}]
        puts "systematic_${label}_ps = [format %.3f $figure]"
        dict lappend worst [lindex [split $label _] 0] $figure
    }
    puts "systematic_ps = [format %.3f [tcl::mathfunc::max {*}[dict get $worst both]]]"
    puts "systematic_pulse1_ps = [format %.3f [tcl::mathfunc::max {*}[dict get $worst pulse1]]]"
    puts "cpu_s = [format %.1f $cpu_seconds]"
}

# Preset of a corner, run without mismatch. The fine DAC and the bias are
# solved at operating points over code and output voltage. The ring, fed from
# their Norton equivalent, is searched for the band and current of each ratio
# from free-running runs. A locked run from a cold start at each ratio then
# moves its reference half a ring period, so that it holds both lock states,
# and every node of each settled state, one ring period before a pulse, is
# kept as the start of the bench's runs in that state.
set dac_codes {0 128 256 384 512 640 768 896 1023}
set dac_volts {1.0 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.6}

proc dac_deck {} {
    global dac_codes dac_volts
    set bits {}
    foreach bit {0 1 2 3 4 5 6 7 8 9} {
        lappend bits "vf$bit f$bit 0 {vdd*bit(fine,$bit)}"
    }
    set text "phases: fine DAC output over code and voltage\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    append text [string map [list @BITS@ [join $bits \n]] {
.func bit(value, place) {floor(value/pow(2, place)) - 2*floor(value/pow(2, place+1))}
.param fine=512 v_out=1.15
vsupply vdd 0 {vdd}
vss vss 0 0
vsleep sleep 0 0
@BITS@
xbias vdd vss sleep vbn bias
xdac vdd vss vbn sleep f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 vring fine_dac
vout vring 0 {v_out}
.control
set num_threads=1
option noinit
}]
    foreach code $dac_codes {
        foreach volt $dac_volts {
            append text "alterparam fine=$code\nalterparam v_out=$volt\nreset\nop\n"
            append text "let current = i(vout)\necho dac_${code}_[string map {. p} $volt] = \$&current\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

proc dac_current {table code volt} {
    global dac_codes dac_volts
    return [spacing::bilinear $table $dac_codes $dac_volts $code $volt]
}

proc dac_code {table current volt} {
    global dac_codes dac_volts
    return [spacing::inverse $table $dac_codes $dac_volts $current $volt]
}

# free-running frequency and virtual supply of one band and current
proc free_run {band current r_dac} {
    global fref step search_count
    incr search_count
    set script [string map [list @BAND@ $band @CURRENT@ $current @R@ $r_dac @STEP@ $step] {
        set text "phases: free-running ring, band @BAND@, @CURRENT@ A\n"
        append text [circuit [reference [spacing::reference_rises 2e-9 1e-8 3 {}]] $start]
        append text {.control
set num_threads=1
option noinit
alterparam enable1=0
alterparam enable2=0
alterparam r_dac=@R@
alterparam v_dac=1.15
alterparam band=@BAND@
alterparam i_dac=@CURRENT@
reset
save v(s1p) v(s1n) v(vring)
tran @STEP@ 22n 0 @STEP@
let vd = v(s1p) - v(s1n)
meas tran t_first when vd=0 rise=4
meas tran t_last when vd=0 rise=10
meas tran volt avg v(vring) from=t_first to=t_last
let mhz = 6/(t_last - t_first)/1e6
echo free_mhz = $&mhz
echo vring = $&volt
.endc
.end
}
    }]
    set found [values [cold_run search_$search_count $script]]
    return [list [value $found free_mhz] [value $found vring]]
}
set search_count 0

# band from a fit of 1/f against the band code at the middle current, then
# two currents far apart for the slope and two steps
proc search {ratio r_dac i_low i_high i_middle} {
    global fref band_fit
    set target [expr {$ratio * $fref / 1e6}]
    if {![info exists band_fit]} {
        set a [lindex [free_run 4 $i_middle $r_dac] 0]
        set b [lindex [free_run 16 $i_middle $r_dac] 0]
        set slope [expr {(1.0 / $b - 1.0 / $a) / 12.0}]
        set band_fit [list [expr {1.0 / $a - 4 * $slope}] $slope]
    }
    lassign $band_fit offset slope
    set band [expr {min(max(int(round((1.0 / $target - $offset) / $slope)), 0), 31)}]
    lassign [free_run $band $i_low $r_dac] f_low
    lassign [free_run $band $i_high $r_dac] f_high
    set gain [expr {($f_high - $f_low) / ($i_high - $i_low)}]
    set current [expr {$i_low + ($target - $f_low) / $gain}]
    lassign [free_run $band $current $r_dac] f_now
    set current [expr {$current + ($target - $f_now) / $gain}]
    lassign [free_run $band $current $r_dac] f_now volt
    puts "  search N = $ratio: band $band, [format %.2f $f_low] and [format %.2f $f_high] MHz at the slope's\
        currents, [format %.3f $f_now] MHz at the last"
    return [list $band $current $f_now $volt]
}

proc run_preset {} {
    global env fref ratios step folder dac_codes dac_volts presets corner cpu_seconds vdd
    if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
        error "the preset is made without mismatch (--samples 0), not with seed $env(SIGNOFF_SEED)"
    }

    # fine DAC table
    set found [values [ngspice dac [dac_deck]]]
    set table {}
    foreach code $dac_codes {
        foreach volt $dac_volts {
            dict set table $code $volt [value $found dac_${code}_[string map {. p} $volt]]
        }
    }
    set r_guess [expr {0.1 / ([dac_current $table 512 1.1] - [dac_current $table 512 1.2])}]
    puts "dac_middle_ma = [format %.4f [expr {[dac_current $table 512 1.15] * 1e3}]]"

    # band and current of each ratio
    set i_low [dac_current $table 256 1.15]
    set i_high [dac_current $table 768 1.15]
    set i_middle [dac_current $table 512 1.15]
    foreach ratio $ratios {
        lassign [search $ratio $r_guess $i_low $i_high $i_middle] band i_run free_mhz volt
        # the current that the Norton source gave at the run's own voltage
        set i_dac [expr {$i_run + (1.15 - $volt) / $r_guess}]
        set code [dac_code $table $i_dac $volt]
        set r_dac [expr {0.1 / ([dac_current $table $code [expr {$volt - 0.05}]] - [dac_current $table $code [expr {$volt + 0.05}]])}]
        dict set settings $ratio [dict create band $band i_dac $i_dac v_dac $volt r_dac $r_dac code $code free_mhz $free_mhz]
        puts "preset_$ratio: band $band, [format %.4f [expr {$i_dac * 1e3}]] mA at [format %.4f $volt] V\
            (fine code [format %.1f $code]), DAC output resistance [format %.0f $r_dac] ohm,\
            free-running [format %.2f $free_mhz] MHz"
        if {abs($free_mhz / ($ratio * $fref / 1e6) - 1.0) > 0.001} {
            error "the search left N = $ratio at $free_mhz MHz"
        }
    }

    # both lock states from a cold start, each kept one ring period before a settled pulse
    set period [expr {1.0 / $fref}]
    foreach ratio $ratios {
        set ring [expr {1.0 / ($ratio * $fref)}]
        set preset [dict get $settings $ratio]
        set rises [spacing::reference_rises 2e-9 $period 11 [dict create 7 [expr {$ring / 2.0}]]]
        set stop [expr {[lindex $rises end] + 9e-9}]
        set script [string map [list @N@ $ratio] {
            set text "phases: cold lock at N = @N@, both states\n"
            append text [circuit [reference $rises] $start]
            append text ".control\nset num_threads=1\noption noinit\n"
            append text "[preset_parameters $preset]\nreset\ntran $step [format %.6e $stop] 0 $step\n"
            append text "write lock_@N@.raw\n.endc\n.end\n"
        }]
        cold_run lock_$ratio $script
        set raw [spacing::read_raw [file join $folder lock_$ratio.raw]]
        set time [spacing::raw_vector $raw time]
        set outputs [lmap k {0 1 2 3 4 5} {spacing::crossings $time [spacing::raw_vector $raw ph$k] [expr {$vdd / 2.0}]}]
        set pulses [measure::crossings $time [spacing::raw_vector $raw inj1] [expr {$vdd / 2.0}] rise]
        set stage1 [lmap a [spacing::raw_vector $raw s1p] b [spacing::raw_vector $raw s1n] {expr {$a - $b}}]
        set states [spacing::lock_states $time $stage1 $pulses $ring]
        puts "lock_$ratio states: $states"
        if {[llength $pulses] != 11} {
            error "N = $ratio: [llength $pulses] pulses in the cold lock, 11 expected"
        }

        # The cold start can lock in either state, so each state is kept at
        # its last pulse that ends three in a row in that state.
        foreach state {rise fall} {
            set index -1
            for {set k [expr {[llength $states] - 1}]} {$k >= 2} {incr k -1} {
                if {[lrange $states [expr {$k - 2}] $k] eq [list $state $state $state]} {
                    set index $k
                    break
                }
            }
            if {$index < 0} {
                error "N = $ratio: fewer than three pulses in a row in the $state state"
            }
            set pulse [lindex $pulses $index]
            set start [expr {[lindex $pulses [expr {$index - 2}]] + 0.5 * $ring}]
            if {[catch {spacing::cycles $outputs $start $ratio 2 $::tolerance} pair]} {
                error "N = $ratio is not settled in the $state state: $pair"
            }
            set locked [expr {([dict get $pair period] / $ring - 1.0) * 100.0}]
            puts "lock_${ratio}_$state: settled pair differs by [format %.3f [expr {[dict get $pair agreement] * 1e12}]] ps,\
                period error [format %.4f $locked]%, spacing errors [ps [dict get $pair errors]] ps"
            if {abs($locked) > 0.02} {
                error "N = $ratio is not locked in the $state state"
            }
            set rise [lindex [lmap edge $rises {expr {$edge < $pulse ? $edge : [continue]}}] end]
            set delay [expr {$pulse - $rise}]
            set moment [expr {$pulse - $::lead * $ring}]
            set phase [expr {$moment - $rise}]
            if {$phase < 0.15e-9 || $phase > 4.9e-9} {
                error "N = $ratio: the reference is not high $::lead ring periods before pulse 1 ([ps $phase] ps after its rise)"
            }
            set snapshot [spacing::raw_state $raw $moment]

            set lines [list "* phases bench start at $corner, N = $ratio, $state state, generated by tclsh benches/phases.tcl preset" \
                "* (signoff sim benches/blocks.toml phases --corner $corner --samples 0); do not edit" \
                "key = [netlist_key]"]
            foreach name {band i_dac v_dac r_dac} {
                lappend lines "$name = [format %.6g [dict get $preset $name]]"
            }
            lappend lines "pulse_delay = [format %.6e $delay]" "first_pulse = [format %.6e [expr {$pulse - $moment}]]" \
                "ring_period = [format %.6e $ring]" "* fine code [format %.1f [dict get $preset code]],\
                free-running [format %.2f [dict get $preset free_mhz]] MHz"
            set nodes [lsort [lmap name [dict keys $snapshot] {expr {[string match *#* $name] || [string match i(* $name] ? [continue] : $name}}]]
            foreach node $nodes {
                lappend lines ".ic v($node)=[format %.6g [dict get $snapshot $node]]"
            }
            file mkdir $presets
            set path [file join $presets ${corner}_${ratio}_$state.txt]
            set handle [open $path.[pid] w]
            puts $handle [join $lines \n]
            close $handle
            file rename -force $path.[pid] $path
            puts "preset_${ratio}_${state}_delay_ps = [format %.1f [expr {$delay * 1e12}]]"
            puts "wrote $path ([llength $nodes] nodes)"
        }
    }
    puts "cpu_s = [format %.1f $cpu_seconds]"
}

if {[catch {
    switch $mode {
        spacing {report_spacing}
        low {report_low}
        systematic {report_systematic}
        preset {run_preset}
    }
} message]} {
    puts stderr "phases.tcl: $message"
    exit 1
}
