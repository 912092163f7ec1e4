package require Tcl 8.6
package require tcltest
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts loopdeck.tcl]
source [file join $here .. model fit.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loopdeck_test_[pid]]
file mkdir $scratch
tcltest::configure -verbose {pass error} -tmpdir $scratch {*}$argv
set ::loopdeck::vdd 1.8

# waveforms sampled every 5 ps

proc square {period delay high_fraction t_end} {
    set times {}
    set values {}
    for {set step 0} {$step * 5e-12 <= $t_end} {incr step} {
        set time [expr {$step * 5e-12}]
        set phase [expr {fmod($time - $delay + 100 * $period, $period) / $period}]
        lappend times $time
        lappend values [expr {$phase < $high_fraction ? 1.8 : 0.0}]
    }
    return [list $times $values]
}

proc sine {period delay amplitude t_end} {
    set values {}
    for {set step 0} {$step * 5e-12 <= $t_end} {incr step} {
        set time [expr {$step * 5e-12}]
        lappend values [expr {$amplitude * sin(2 * acos(-1) * ($time - $delay) / $period)}]
    }
    return $values
}

# skew of the divided edge against the detector clock, and the start

test skew-1.1 {divided minus clock from the nearest divided edge} -body {
    lmap value [loopdeck::skews {9.9e-9 20.05e-9 30e-9} {10e-9 20e-9}] {format %.0f [expr {$value * 1e12}]}
} -result {-100 50}

test skew-1.2 {unequal skews in the other order} -body {
    lmap value [loopdeck::skews {10.05e-9 19.9e-9} {10e-9 20e-9}] {format %.0f [expr {$value * 1e12}]}
} -result {50 -100}

test skew-2.1 {no divided edge fails} -body {
    loopdeck::skews {} {10e-9}
} -returnCodes error -match glob -result *

test start-1.1 {shift moves the pulse from its phase to the wanted one} -body {
    format %.1f [expr {[loopdeck::start_shift {phase 0.1 period 1.25e-9} 1.25e-9 0.25] * 1e12}]
} -result 187.5

test start-1.2 {a phase past the wanted one wraps forward} -body {
    format %.1f [expr {[loopdeck::start_shift {phase 0.4 period 1.25e-9} 1.25e-9 0.25] * 1e12}]
} -result 1062.5

# the prerun's ring period and the first pulse's place on it

# s1 rising every 1.25 ns from 0.3 ns, 160 ps late from the injection enable at 112.9 ns on, the first pulse from
# 122.95 to 123.15 ns, the reference falling every 10 ns from 12.1 ns. The last rise before the pulse reads
# 121.7125 ns on the 5 ps grid and the trailing edge 123.1475 ns, a phase of 0.148; the kick inside the window would
# read a period of 1263 ps.
proc prerun_waves {path enable {reference_fall 12.1e-9}} {
    set handle [open $path w]
    puts $handle "time v(ref_in) v(xdut.s1p) v(xdut.s1n) v(xdut.inj1) v(inj_en)"
    for {set step 0} {$step <= 25000} {incr step} {
        set time [expr {$step * 5e-12}]
        set shift [expr {$enable ne "" && $time > $enable ? 160e-12 : 0}]
        set phase [expr {fmod($time - 0.3e-9 - $shift + 100 * 1.25e-9, 1.25e-9) / 1.25e-9}]
        set s1 [expr {$phase < 0.5 ? 0.6 : -0.6}]
        set pulse [expr {$time > 122.95e-9 && $time < 123.15e-9 ? 1.8 : 0}]
        set inj [expr {$enable ne "" && $time > $enable ? 1.8 : 0}]
        set reference [expr {fmod($time - $reference_fall + 5e-9 + 100e-9, 10e-9) < 5e-9 ? 1.8 : 0}]
        puts $handle [format "%.6e %.1f %.3f %.3f %.1f %.1f" $time $reference [expr {0.6 + $s1 / 2}] [expr {0.6 - $s1 / 2}] $pulse $inj]
    }
    close $handle
}

test prerun-1.1 {the period ends before the injection enable's kick, the phase after it} -body {
    set ::loopdeck::folder $scratch
    set ::loopdeck::waves prerun_test.txt
    prerun_waves [file join $scratch prerun_test.txt] 112.9e-9
    set figures [loopdeck::prerun_figures {ref_delay 2e-9}]
    list [format %.1f [expr {[dict get $figures period] * 1e12}]] [format %.3f [dict get $figures phase]] \
        [dict get $figures inject_cycle]
} -result {1250.0 0.148 12}

test prerun-1.2 {without an enable edge the window ends at the first pulse} -body {
    set ::loopdeck::folder $scratch
    set ::loopdeck::waves prerun_test.txt
    prerun_waves [file join $scratch prerun_test.txt] ""
    format %.1f [expr {[dict get [loopdeck::prerun_figures {ref_delay 2e-9}] period] * 1e12}]
} -result 1250.0

test prerun-2.2 {a pulse after the reference's rising edge fails} -body {
    set ::loopdeck::folder $scratch
    set ::loopdeck::waves prerun_test.txt
    prerun_waves [file join $scratch prerun_test.txt] 112.9e-9 7.1e-9
    loopdeck::prerun_figures {ref_delay 2e-9}
} -returnCodes error -result {pulse 1 comes 5.85 ns after the reference's falling edge, not within 3 ns}

test prerun-2.1 {no pulse fails} -body {
    set ::loopdeck::folder $scratch
    set ::loopdeck::waves prerun_empty.txt
    set handle [open [file join $scratch prerun_empty.txt] w]
    puts $handle "time v(ref_in) v(xdut.s1p) v(xdut.s1n) v(xdut.inj1) v(inj_en)\n0 0 0 1 0 0\n1e-9 0 1 0 0 0"
    close $handle
    loopdeck::prerun_figures {ref_delay 2e-9}
} -returnCodes error -result {no injection pulse within the prerun}

# the reference phase step

test step-1.1 {the step moves the pulse source's delay by the shift, mid low half cycle} -body {
    set lines [loopdeck::step_lines 2e-9 {156.25e-12 20}]
    list [lsearch -inline -glob $lines {*alter @vref*}] [lsearch -inline -glob $lines {*let step_at = *}] \
        [lsearch -inline -glob $lines {*let step_end = *}]
} -result {{  alter @vref[pulse] = [ 0 1.8 2.15625e-09 1.5e-10 1.5e-10 4.85e-09 1e-08 ]} {  let step_at = 2e-9 + (cycle_index + 0.75) * 1e-8} {  let step_end = step_time + 2e-7}}

test step-1.2 {no step, no lines} -body {
    loopdeck::step_lines 2e-9 {}
} -result {}

test step-2.1 {a step past the low half cycle fails} -body {
    loopdeck::step_lines 2e-9 {2.4e-9 20}
} -returnCodes error -result {a reference step of 2400.0 ps does not fit the low half cycle}

test step-2.2 {a backward step is refused} -body {
    loopdeck::step_lines 2e-9 {-156.25e-12 20}
} -returnCodes error -match glob -result {a reference step of -156.2 ps*}

test code-1.2 {a ten-bit code with bit 9 set} -body {
    set data [dict create time {0} v(fine0) {1.8} v(fine1) {0} v(fine2) {0} v(fine3) {0} v(fine4) {0} \
                  v(fine5) {0} v(fine6) {0} v(fine7) {0} v(fine8) {0} v(fine9) {1.8}]
    loopdeck::code $data fine 10 0
} -result 513

test logic-1.1 {fine_preset9 is the last input node and fine9 the last output node} -body {
    set lines [split [loopdeck::logic_lines {vvp x.vvp band 3 fine 700 trim 16 ratio_code 2 trim_search 0
        logic_delay 0.5e-9 align_delay 0.5e-9}] \n]
    set cosim [lsearch -inline -glob $lines {alogic *}]
    regexp {^alogic \[([^]]*)\] \[([^]]*)\]} $cosim -> inputs outputs
    set inputs [regexp -all -inline {\S+} $inputs]
    set outputs [regexp -all -inline {\S+} $outputs]
    set levels [lmap node [lrange $inputs 25 33] {
        set name [string range $node 2 end]
        lindex [lsearch -inline -glob $lines "v$name $name 0 *"] 3
    }]
    list [llength $inputs] [llength $outputs] [lindex $outputs end] [lindex $outputs 13] [lindex $inputs 42] \
        [lindex [lsearch -inline -glob $lines "vpreset37 *"] 3] $levels
} -result {43 37 q_fine9 q_fine8 d_preset37 1.8 {0.0 0.0 1.8 1.8 1.8 1.8 0.0 1.8 0.0}}

test between-1.1 {ring period clear of the pulses} -body {
    set crossings {}
    foreach start {0 10e-9 20e-9} {
        for {set k 0} {$k < 8} {incr k} {
            lappend crossings [expr {$start + 0.3e-9 + $k * 1.24e-9}]
        }
    }
    format %.4f [expr {[loopdeck::between_pulses $crossings {0.2e-9 10.2e-9 20.2e-9}] * 1e9}]
} -result 1.2400

test between-2.1 {a stopped output fails} -body {
    loopdeck::between_pulses {0.3e-9 1.5e-9} {0.5e-9 10.5e-9}
} -returnCodes error -result {0 output crossings clear of the pulses at 0.500 ns, 3 needed}

# codes and small helpers

test code-1.1 {codes from the bit levels, LSB first} -body {
    set data [dict create time {0 1} v(fine0) {1.8 0} v(fine1) {0 0} v(fine2) {1.8 0} v(fine3) {0 0} \
                  v(fine4) {0 0} v(fine5) {0 0} v(fine6) {0 0} v(fine7) {0 0} v(fine8) {1.8 1.8}]
    list [loopdeck::code $data fine 9 0] [loopdeck::code $data fine 9 1]
} -result {261 256}

test code-2.1 {a missing bit fails} -body {
    loopdeck::code [dict create time {0} v(det_trim0) {1.8}] det_trim 5 0
} -returnCodes error -result {the waveform file has no vector v(det_trim1)}

# the analog top's pins

test ports-1.1 {pins from the subcircuit line and its continuations} -body {
    set ::loopdeck::top [tcltest::makeFile ".subckt isovane vdd vss ref_in\n+ det_trim0 rst_n\n+ early pol\nr1 vdd vss 1k\n.ends" top.spice]
    loopdeck::top_ports
} -result {vdd vss ref_in det_trim0 rst_n early pol}

test ports-2.1 {a file without the top fails} -body {
    set ::loopdeck::top [tcltest::makeFile "* nothing here" top.spice]
    loopdeck::top_ports
} -returnCodes error -match glob -result {no .subckt isovane line*}

test bits-1.1 {bits LSB first} -body {
    loopdeck::bits 22 5
} -result {0 1 1 0 1}

test edge-1.1 {first after and last before} -body {
    list [loopdeck::first_after {1 3 5} 3] [loopdeck::last_before {1 3 5} 3]
} -result {5 1}

test edge-2.1 {no edge after fails} -body {
    loopdeck::first_after {1 3 5} 5
} -returnCodes error -match glob -result {no edge after*}

test number-1.1 {spice suffixes} -body {
    lmap text {0.874m 4.5f 2meg 12} {format %.4g [loopdeck::number $text]}
} -result {0.000874 4.5e-15 2e+06 12}

test number-2.1 {garbled number fails} -body {
    loopdeck::number 0.8x7m
} -returnCodes error -result {not a number: 0.8x7m}

test log-1.1 {time reversal reports are counted, mid-line too} -body {
    loopdeck::check_log t " Reference value :  4.2e-08Error: time reversal (4.2326e-08->4.23e-08) in Icarus Shim VPI!\nError: time reversal (1e-08->9e-09) in Icarus Shim VPI!\nend_time = 1e-07\n" t.log
} -result 2

test log-2.1 {any other error fails} -body {
    loopdeck::check_log t "Error: time reversal (1e-08->9e-09) in Icarus Shim VPI!\nError: no such vector v(x)\n" t.log
} -returnCodes error -result {ngspice t: Error: no such vector v(x); see t.log}

test log-2.2 {a step failure fails} -body {
    loopdeck::check_log t "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n" t.log
} -returnCodes error -match glob -result {ngspice t: doAnalyses*}

test values-1.1 {echoed figures, a failed one left out} -body {
    loopdeck::values "fine_point_mhz = 801.5\nband_tried_mhz = \nfirst = 1.2e-08 at= 3\nband_chosen = 8\n"
} -result {fine_point_mhz 801.5 band_chosen 8}

# the tuning run's frequency points

test frequency-1.1 {changes, run, cleared measures and the frequency over the cycles} -body {
    split [loopdeck::frequency_lines {band $&chosen fine 256} 17.5n 8 f_low fine_point_mhz] \n
} -result {{alterparam band = $&chosen} {alterparam fine = 256} reset {tran 20p 17.5n 0 20p} {let first = 0} {let last = 0} {meas tran first when v(ph0)=0.9 rise=1 td=5n} {meas tran last when v(ph0)=0.9 rise=9 td=5n} {let f_low = 8 / (last - first) / 1e6} {echo "fine_point_mhz = $&f_low"}}

test frequency-1.2 {four cycles end on the fifth rise} -body {
    lsearch -inline -glob [split [loopdeck::frequency_lines {band 16} 17n 4 f_slow band_point_mhz] \n] {meas tran last*}
} -result {meas tran last when v(ph0)=0.9 rise=5 td=5n}

test frequency-2.1 {no cycle fails} -body {
    loopdeck::frequency_lines {band 16} 17n 0 f_slow band_point_mhz
} -returnCodes error -result {a frequency point needs a whole number of cycles, not '0'}

test frequency-2.2 {a parameter without its value fails} -body {
    loopdeck::frequency_lines {band} 17n 8 f_slow band_point_mhz
} -returnCodes error -result {a frequency point needs parameter and value pairs, not 'band'}

# ph0 from a pulse source whose period follows the parameter: 800 MHz at band 0 and 400 MHz at band 16, then
# band 16 again with a stop that eight cycles do not fit, whose failed measure must not repeat the point before
test frequency-3.1 {points in one ngspice process, a failed point not repeated} -body {
    set run [tcltest::makeDirectory frequency_run]
    set deck [file join $run points.cir]
    set handle [open $deck w]
    puts $handle [join [list "frequency points" ".param band=0 fine=512" \
        "vph0 ph0 0 pulse(0 1.8 0.3n 20p 20p \{0.625n*(1+band/16) - 20p\} \{1.25n*(1+band/16)\})" \
        "rph0 ph0 0 1k" ".control" \
        [loopdeck::frequency_lines {band 0} 17.5n 8 f_fast band_point_mhz] \
        [loopdeck::frequency_lines {band 16} 27.5n 8 f_slow band_point_mhz] \
        [loopdeck::frequency_lines {band 16} 17.5n 8 f_short band_point_mhz] \
        ".endc" ".end"] \n]
    close $handle
    catch {exec ngspice -b $deck 2>@1} log
    set points [lmap pair [lsearch -all -inline -index 0 [loopdeck::values_all $log] band_point_mhz] {lindex $pair 1}]
    list [format %.1f [lindex $points 0]] [format %.1f [lindex $points 1]] \
        [expr {[llength $points] == 2 || [lindex $points 2] <= 0}]
} -result {800.0 400.0 1}

# the settling netlist drops exactly the blocks that the behavioural models replace

test settling-1.1 {transistor blocks and their private cells are dropped, the rest kept} -body {
    set cells [tcltest::makeFile [join {
        ".subckt ring_core a b" "xstage a b ring_core_stage" ".ends"
        ".subckt ring_core_stage a b" "r1 a b 1k" ".ends"
        ".subckt pulse_gen a b" "r1 a b 2k" ".ends"
        ".subckt divider_tspc a b" "r1 a b 3k" ".ends"
        ".subckt aligner_flop a b" "r1 a b 4k" ".ends"} \n] cells.spice]
    set ::loopdeck::netlist $cells
    set ::loopdeck::folder $scratch
    set path [loopdeck::settling_netlist [file join $here ..] 0.5m 0.3 {divider 612.34 phase_buffer 150}]
    set handle [open $path]
    set text [read $handle]
    close $handle
    file delete $path
    list [regexp {r1 a b 1k} $text] [regexp {r1 a b 2k} $text] [regexp {r1 a b 3k} $text] \
        [regexp {r1 a b 4k} $text] [regexp -line {^\.param ibase=0.5m span=0.3$} $text] \
        [regexp -nocase {\.subckt ring_core } $text] [regexp -line {^\.param delay_ps=612.3 edge_ps=} $text] \
        [regexp -line {^\.param delay_ps=150.0 edge_ps=} $text]
} -result {0 1 0 1 1 1 1 1}

test settling-1.2 {det_delay and its private cells replaced by the line with the measured delay} -body {
    set cells [tcltest::makeFile [join {
        ".subckt det_delay a b" "xbuffer a b det_delay_buffer" ".ends"
        ".subckt det_delay_buffer a b" "r1 a b 5k" ".ends"
        ".subckt bbpd a b" "r1 a b 6k" ".ends"} \n] cells.spice]
    set ::loopdeck::netlist $cells
    set ::loopdeck::folder $scratch
    set path [loopdeck::settling_netlist [file join $here ..] 0.5m 0.3 {divider 612.34 det_delay 2412.3}]
    set handle [open $path]
    set text [read $handle]
    close $handle
    file delete $path
    list [regexp {r1 a b 5k} $text] [regexp {r1 a b 6k} $text] [regexp -all -line {^\.subckt det_delay } $text] \
        [regexp -line {^\.model det_delay_line ltra r=0 g=0 l=1.20615e-07 c=4.8246e-11 len=1 } $text]
} -result {0 1 1 1}

test settling-1.3 {without its delay det_delay stays on transistors} -body {
    set cells [tcltest::makeFile ".subckt det_delay a b\nxbuffer a b det_delay_buffer\n.ends\n.subckt det_delay_buffer a b\nr1 a b 5k\n.ends" cells.spice]
    set ::loopdeck::netlist $cells
    set ::loopdeck::folder $scratch
    set path [loopdeck::settling_netlist [file join $here ..] 0.5m 0.3 {divider 612.34}]
    set handle [open $path]
    set text [read $handle]
    close $handle
    file delete $path
    list [regexp {r1 a b 5k} $text] [regexp {ltra} $text]
} -result {1 0}

test replica-1.1 {replica a moved onto the reference's falling edge, replica b left on replica a} -body {
    set model "xrap vss repa_p ref_n repa_n istage scale asleep ring_core_node\nxran vss repa_n ref_p repa_p istage scale asleep ring_core_node\nxrbp vss repb_p repa_n repb_n istage scale asleep ring_core_node"
    split [loopdeck::replica_on_falling_edge $model] \n
} -result {{xrap vss repa_p ref_p repa_n istage scale asleep ring_core_node} {xran vss repa_n ref_n repa_p istage scale asleep ring_core_node} {xrbp vss repb_p repa_n repb_n istage scale asleep ring_core_node}}

test replica-1.2 {a model already on the falling edge is kept} -body {
    set model "xrap vss repa_p ref_p repa_n istage scale asleep ring_core_node\nxran vss repa_n ref_n repa_p istage scale asleep ring_core_node"
    expr {[loopdeck::replica_on_falling_edge $model] eq $model}
} -result 1

test replica-2.1 {replica lines of another form fail} -body {
    loopdeck::replica_on_falling_edge "xrap vss repa_p ref_n repa_n istage scale ring_core_node"
} -returnCodes error -result {the behavioural ring_core's replica a lines are neither of the two known forms}

test settling-2.1 {a delay past the reference period fails} -body {
    loopdeck::behavioural_det_delay 12000
} -returnCodes error -result {the detector clock's delay must lie inside the reference period, not '12000' ps}

test settling-2.2 {a garbled delay fails} -body {
    loopdeck::behavioural_det_delay 2.4n
} -returnCodes error -match glob -result {the detector clock's delay must lie*}

# the stand-in det_delay in ngspice: the reference's falling crossing (ref_n rising through mid supply, as both
# edges are equal) to clk at mid supply, 2400 ps and 1200 ps, which a factor of 2 or a rising crossing would miss
test settling-3.1 {the line delays clk from the falling crossing by the fitted delay} -body {
    set results {}
    foreach delay {2400 1200} {
        set run [tcltest::makeDirectory det_delay_run_$delay]
        set deck [file join $run det_delay.cir]
        set handle [open $deck w]
        puts $handle [join [list "det_delay stand-in" [loopdeck::behavioural_det_delay $delay] \
            "vdd vdd 0 1.8" "vsleep sleep 0 0" \
            "vp ref_p 0 pulse(1.8 0 3n 100p 100p 4.9n 10n)" "vn ref_n 0 pulse(0 1.8 3n 100p 100p 4.9n 10n)" \
            "xdet vdd 0 ref_p ref_n sleep 0 0 0 0 0 clk det_delay" \
            ".control" "tran 5p 30n 0 10p" \
            "meas tran fall when v(ref_n)=0.9 rise=2" "meas tran clock when v(clk)=0.9 rise=2" \
            "let delay = (clock - fall) * 1e12" "echo \"delay_ps = \$&delay\"" ".endc" ".end"] \n]
        close $handle
        catch {exec ngspice -b $deck 2>@1} log
        lappend results [format %.1f [dict get [loopdeck::values $log] delay_ps]]
    }
    set results
} -result {2400.0 1200.0}

# the detector clock's delay and the skew the search leaves

test delay-1.1 {each clock from the crossing before it} -body {
    format %.1f [expr {[loopdeck::detector_delay {5e-9 15e-9 25e-9} {7.4e-9 17.6e-9} 10e-9] * 1e12}]
} -result 2500.0

test delay-2.1 {a clock a period after its crossing fails} -body {
    loopdeck::detector_delay {5e-9 25e-9} {7.4e-9 16e-9} 10e-9
} -returnCodes error -result {a detector clock at 16.000 ns lies a period or more after the reference}

test delay-2.2 {a clock before any crossing fails} -body {
    loopdeck::detector_delay {5e-9} {4e-9} 10e-9
} -returnCodes error -match glob -result {no edge before*}

proc trim_data {levels} {
    set data [dict create time {0 10e-9 20e-9 30e-9 40e-9}]
    foreach bit {0 1 2 3 4} {
        dict set data v(det_trim$bit) [lmap code $levels {expr {($code >> $bit) & 1 ? 1.8 : 0.0}}]
    }
    return $data
}

test search-1.1 {the last two clocks on the final trim before tracking} -body {
    set data [trim_data {16 15 13 13 13}]
    set clocks {5e-9 15e-9 25e-9 35e-9 45e-9}
    set divided {4.9e-9 14.95e-9 24.992e-9 34.996e-9 44.9e-9}
    format %.1f [expr {[loopdeck::search_skew $data $divided $clocks 40e-9 13] * 1e12}]
} -result -6.0

test search-1.2 {a trim that came back is counted from its last arrival} -body {
    set data [trim_data {13 14 13 13 13}]
    set clocks {5e-9 15e-9 25e-9 35e-9}
    set divided {4.9e-9 15.1e-9 25.004e-9 35.002e-9}
    format %.1f [expr {[loopdeck::search_skew $data $divided $clocks 40e-9 13] * 1e12}]
} -result 3.0

test search-2.1 {no clock on the final trim fails} -body {
    loopdeck::search_skew [trim_data {16 15 14 14 14}] {5e-9 15e-9} {5e-9 15e-9} 40e-9 13
} -returnCodes error -result {no detector clock on the searched trim 13 before tracking}

# the tuning run's decks, and its phase response read from files, with ngspice replaced by a stub that writes the
# deck and answers with the given log

proc tune_stub {log} {
    set ::stub_log $log
    rename loopdeck::ngspice loopdeck::real_ngspice
    proc loopdeck::ngspice {name text} {
        set handle [open [file join $::loopdeck::folder $name.sp] w]
        puts -nonewline $handle $text
        close $handle
        if {$name eq "path_start"} {
            path_raw [file join $::loopdeck::folder path_start.raw]
        }
        return [dict create log $::stub_log seconds 1 points 100 reversals 0]
    }
}

proc tune_restore {} {
    rename loopdeck::ngspice {}
    rename loopdeck::real_ngspice loopdeck::ngspice
}

proc tune_deck {response} {
    global here scratch
    set ::loopdeck::folder [file join $scratch tune$response]
    file mkdir $::loopdeck::folder
    set ::loopdeck::header header.spice
    set ::loopdeck::netlist cells.spice
    set ::loopdeck::top [file join $here .. circuits isovane.spice]
    tune_stub "band_point_mhz = 1000\nband_point_mhz = 700\nband_chosen = 5\nfine_point_mhz = 790\nfine_point_mhz = 810\n"
    catch {loopdeck::tune 800e6 $response}
    tune_restore
    set handle [open [file join $::loopdeck::folder tune.sp]]
    set text [read $handle]
    close $handle
    file delete -force $::loopdeck::folder
    return [split $text \n]
}

test tune-1.1 {the response deck holds the reference high with one falling edge a run, at the fit's edges} -body {
    set lines [tune_deck 1]
    set edges [lmap line [lsearch -all -inline -glob $lines {alter vedge_at dc = *}] {lindex $line end}]
    list [llength [lsearch -all -glob $lines {vedges *}]] [lsearch -inline -glob $lines {vedge_at *}] \
        [lindex $edges 0] [format %.4f [expr {[lindex $edges 1] * 1e9}]] [format %.4f [expr {[lindex $edges end] * 1e9}]] \
        [llength $edges] [lsearch -inline -glob $lines {wrdata response_11.txt *}]
} -result {0 {vedge_at edge_at 0 1} 1 3.0000 3.5729 13 {wrdata response_11.txt v(ph0)}}

test tune-1.3 {the response reference falls at edge_at and stays high without an edge} -body {
    set source [lsearch -inline -glob [tune_deck 1] {bedge *}]
    set formula [string range $source [string first = $source]+1 end]
    lmap {edge time} {3e-9 2.9e-9 3e-9 3.1e-9 1 8e-9} {
        format %.2f [expr [string map [list v(edge_at) $edge time $time] $formula]]
    }
} -result {1.80 0.00 1.80}

test tune-1.2 {without the response the deck is the response deck less its edge source, snapshot and response runs} -body {
    set plain [tune_deck 0]
    set stepped [tune_deck 1]
    set first [lsearch -exact $stepped {alterparam fine = $&code}]
    set last [lsearch -exact $stepped {wrdata response_11.txt v(ph0)}]
    set stepped [lreplace $stepped $first $last {}]
    set at [lsearch -glob $stepped {vedge_at *}]
    set stepped [lreplace $stepped $at $at+1 [lsearch -inline -glob $plain {vedges *}]]
    list [expr {$plain eq $stepped}] [llength [lsearch -all -glob $plain {*vedge_at*}]] \
        [lrange [regexp -inline {pwl\((\S+ \S+ \S+ \S+ \S+ \S+)} [lsearch -inline -glob $plain {vedges *}]] 1 1]
} -result {1 0 {{0 0 2.925e-9 0 3.075e-9 1.8}}}

# a free ring rising every 1.25 ns from 0.4 ns, and runs whose crossings after the edge move by the gain
# 0.01 - 0.05 sin(4 pi (x - 0.13)) of a cycle, x the ring's phase at the edge
proc response_files {folder {garble 0}} {
    set period 1.25e-9
    set edges [fit::response_edges $period]
    set runs [list free 1]
    set index 0
    foreach edge $edges {
        lappend runs $index $edge
        incr index
    }
    foreach {name edge} $runs {
        set stop [expr {$name eq "free" ? 12e-9 : $edge + 5 * $period}]
        set shift 0.0
        if {$name ne "free"} {
            set phase [expr {fmod($edge - 0.4e-9, $period) / $period}]
            set shift [expr {0.01 - 0.05 * sin(4 * acos(-1) * ($phase - 0.13))}]
        }
        set handle [open [file join $folder response_$name.txt] w]
        puts $handle "time v(ph0)"
        for {set cycle 0} {0.4e-9 + $cycle * $period < $stop} {incr cycle} {
            set crossing [expr {0.4e-9 + $cycle * $period}]
            if {$crossing > $edge} {
                set crossing [expr {$crossing - $shift * $period}]
            }
            foreach offset {-0.1 0.1 0.4 0.6} level {0 1.8 1.8 0} {
                puts $handle "[expr {$crossing + $offset * $period}] $level"
            }
        }
        if {$garble && $name eq "3"} {
            puts $handle "1e-8 nan"
        }
        close $handle
    }
}

# the snapshot run: ph0 rising every period from 20.3 ns, the reference high, and a raw file of three nodes

proc write_raw {path names points {cut 0}} {
    set handle [open $path wb]
    set header "Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: [llength $names]\n"
    append header "No. Points: [llength $points]\nVariables:\n"
    set index 0
    foreach name $names {
        append header "\t$index\t$name\tvoltage\n"
        incr index
    }
    append header "Binary:\n"
    puts -nonewline $handle $header
    set body ""
    foreach point $points {
        append body [binary format q* $point]
    }
    puts -nonewline $handle [string range $body 0 end-$cut]
    close $handle
}

proc snapshot_files {folder period {reference 1.8}} {
    set handle [open [file join $folder snapshot_waves.txt] w]
    puts $handle "time v(ph0) v(ref_in)"
    for {set step 0} {$step <= 3000} {incr step} {
        set time [expr {20e-9 + $step * 5e-12}]
        puts $handle "$time [expr {0.9 + 0.9 * sin(2 * acos(-1) * ($time - 20.3e-9) / $period)}] $reference"
    }
    close $handle
    write_raw [file join $folder snapshot.raw] {time v(s1p) v(xring.a) i(vsupply)} {{34e-9 0.1 0.2 -1e-3} {35e-9 1.1 0.4 -2e-3}}
}

proc tune_response {files} {
    global scratch
    set ::loopdeck::folder [file join $scratch response]
    file delete -force $::loopdeck::folder
    file mkdir $::loopdeck::folder
    set ::loopdeck::top [file join $::here .. circuits isovane.spice]
    if {$files ne "none"} {
        response_files $::loopdeck::folder [expr {$files eq "garbled"}]
        snapshot_files $::loopdeck::folder 1.2475e-9
    }
    tune_stub "band_point_mhz = 1000\nband_point_mhz = 700\nband_chosen = 5\nfine_point_mhz = 790\nfine_point_mhz = 810\nresponse_fine = 512\n"
    set failed [catch {loopdeck::tune 800e6 1} result]
    tune_restore
    file delete -force $::loopdeck::folder
    if {$failed} {
        error $result
    }
    return $result
}

test tune-2.1 {the pull from the response runs: its zero, amplitude and offset} -body {
    set pull [dict get [tune_response good] pull]
    lmap name {phase_zero pull_sin1 pull_offset pull_steepness} {format %.3f [dict get $pull $name]}
} -result {0.146 0.050 -0.010 0.000}

test tune-2.4 {the free ring's detuning at the code from the snapshot run, fast positive} -body {
    format %.3f [dict get [tune_response good] free_detuning_pct]
} -result 0.200

test tune-2.2 {a missing response file fails} -body {
    tune_response none
} -returnCodes error -match glob -result {no */response_free.txt}

test tune-2.3 {a garbled response file fails} -body {
    tune_response garbled
} -returnCodes error -match glob -result {*response_3.txt: 'nan' under v(ph0) is not a number}


test raw-1.1 {node voltages of the last point, currents left out} -body {
    set path [file join $scratch last.raw]
    write_raw $path {time v(s1p) v(xring.a) i(vsupply)} {{1e-9 0.1 0.2 -1e-3} {2e-9 1.1 0.4 -2e-3}}
    loopdeck::raw_last $path
} -result {s1p 1.1 xring.a 0.4}

test raw-2.1 {a raw file cut short fails} -body {
    set path [file join $scratch short.raw]
    write_raw $path {time v(s1p)} {{1e-9 0.1} {2e-9 1.1}} 4
    loopdeck::raw_last $path
} -returnCodes error -result "[file join $scratch short.raw] is cut short"

test raw-2.2 {a missing raw file fails} -body {
    loopdeck::raw_last [file join $scratch none.raw]
} -returnCodes error -match glob -result {no raw file *}

test raw-2.3 {a text file fails} -body {
    set path [file join $scratch text.raw]
    set handle [open $path w]
    puts $handle "Title: test\nValues:\n0 1e-9 0.1"
    close $handle
    loopdeck::raw_last $path
} -returnCodes error -match glob -result {* is not a binary raw file}

proc ic_terms {lines} {
    set terms {}
    foreach line $lines {
        lappend terms {*}[lrange $line 1 end]
    }
    return [lsort $terms]
}

test ic-1.1 {top pins keep their names, other nodes move under xdut, bench nodes and device nodes are left} -body {
    set state {s1p 1.1 ph0 0.2 xring.a 0.4 vdd 1.8 enable 0 xring.m1#body 0.3 n1 0 n2 0 n3 0 n4 0 n5 0 n6 0 n7 0 n8 0
        n9 0 n10 0 n11 0 n12 0 n13 0 n14 0 n15 0 n16 0 n17 0 n18 0 n19 0 n20 0 n21 0 n22 0 n23 0 n24 0 n25 0 n26 0
        n27 0 n28 0 n29 0 n30 0 n31 0 n32 0 n33 0 n34 0 n35 0 n36 0 n37 0 n38 0 n39 0 n40 0 n41 0 n42 0 n43 0 n44 0
        n45 0 n46 0 n47 0 n48 0 n49 0 n50 0 n51 0 n52 0 n53 0 n54 0 n55 0 n56 0 n57 0 n58 0 n59 0 n60 0 n61 0 n62 0
        n63 0 n64 0 n65 0 n66 0 n67 0 n68 0 n69 0 n70 0 n71 0 n72 0 n73 0 n74 0 n75 0 n76 0 n77 0}
    set terms [ic_terms [loopdeck::state_ic $state {vdd ph0 sleep} {vdd enable}]]
    list [llength $terms] [lsearch -all -inline -not -glob $terms {v(xdut.n*}]
} -result {80 {v(ph0)=0.2 v(xdut.s1p)=1.1 v(xdut.xring.a)=0.4}}

test ic-2.1 {a snapshot of a few nodes fails} -body {
    loopdeck::state_ic {s1p 1.1 s1n 0.2} {vdd} {vdd}
} -returnCodes error -match glob -result {the snapshot gave only 1 lines *}

test ic-2.2 {a runaway node fails} -body {
    loopdeck::state_ic {s1p 74.1} {vdd} {vdd}
} -returnCodes error -result {the snapshot holds 74.1 V at s1p}

# the divider path's start: its inputs from the snapshot, an operating point of 80 nodes

set path_inputs {trig_a 1.79 trig_b 0.02 tap5 1.61 tap2 0.13 ref_p 1.8 ref_n 0.0}

proc path_raw {path} {
    set names {v(vdd) v(tap5) v(restart) v(div_out) v(pol)}
    set values {1.8 1.61 0.0 1.7 0.1}
    for {set index 0} {$index < 75} {incr index} {
        lappend names v(xdiv.n$index)
        lappend values [expr {$index % 2 ? 1.8 : 0.0}]
    }
    write_raw $path $names [list $values]
}

proc path_stub {state settings} {
    global scratch here
    set ::loopdeck::folder [file join $scratch path]
    file mkdir $::loopdeck::folder
    set ::loopdeck::top [file join $here .. circuits isovane.spice]
    tune_stub ""
    set failed [catch {loopdeck::path_start $settings [dict create state $state]} result]
    tune_restore
    set deck ""
    if {[file exists [file join $::loopdeck::folder path_start.sp]]} {
        set handle [open [file join $::loopdeck::folder path_start.sp]]
        set deck [read $handle]
        close $handle
    }
    file delete -force $::loopdeck::folder
    if {$failed} {
        error $result
    }
    return [list $result $deck]
}

test path-1.1 {inputs held at the snapshot, pins at the bench's start levels, ratio code 2 and trim 16} -body {
    lassign [path_stub [dict merge {sleep 1.8 s1p 0.4} $path_inputs] {ratio_code 2 trim_probe {16 31}}] state deck
    lsort [regexp -all -inline -line {^vheld_\S+ \S+ 0 \S+$} $deck]
} -result {{vheld_det_trim0 det_trim0 0 0} {vheld_det_trim1 det_trim1 0 0} {vheld_det_trim2 det_trim2 0 0} {vheld_det_trim3 det_trim3 0 0} {vheld_det_trim4 det_trim4 0 1.8} {vheld_div_align div_align 0 0} {vheld_div_invert div_invert 0 0} {vheld_div_sel0 div_sel0 0 0} {vheld_div_sel1 div_sel1 0 1.8} {vheld_ref_n ref_n 0 0} {vheld_ref_p ref_p 0 1.8} {vheld_rst_n rst_n 0 0} {vheld_sleep sleep 0 0} {vheld_tap2 tap2 0 0.13} {vheld_tap5 tap5 0 1.61} {vheld_trig_a trig_a 0 1.79} {vheld_trig_b trig_b 0 0.02} {vheld_vdd vdd 0 1.8}}

test path-1.2 {the other ratio and trim codes reach their pins, bit 0 first} -body {
    lassign [path_stub $path_inputs {ratio_code 1 trim_probe {3 31}}] state deck
    lmap pin {div_sel0 div_sel1 det_trim0 det_trim1 det_trim2} {
        regexp -line "^vheld_$pin $pin 0 (\\S+)\$" $deck -> level
        set level
    }
} -result {1.8 0 1.8 1.8 0}

test path-1.3 {the solved nodes come back, the held ones are left out, and the top's instances are in the deck} -body {
    lassign [path_stub $path_inputs {ratio_code 2 trim_probe {16 31}}] state deck
    list [dict size $state] [dict get $state restart] [dict get $state xdiv.n1] [dict exists $state tap5] \
        [llength [regexp -all -inline -line {^x(?:align|div|bbpd|det) vdd 0 } $deck]]
} -result {78 0.0 1.8 0 4}

test path-1.4 {the start's lines keep top pins by name and move the rest under xdut} -body {
    lassign [path_stub $path_inputs {ratio_code 2 trim_probe {16 31}}] state deck
    set terms [ic_terms [loopdeck::state_ic $state [loopdeck::top_ports] {}]]
    lsearch -all -inline -not -glob $terms {v(xdut.xdiv.n*}
} -result {v(div_out)=1.7 v(pol)=0.1 v(xdut.restart)=0}

test path-1.5 {the transistor deck holds the divider path after the snapshot, and the nodeset is in the path deck} -body {
    lassign [path_stub $path_inputs {ratio_code 2 trim_probe {16 31}}] state deck
    set ::loopdeck::top [file join $here .. circuits isovane.spice]
    set snapshot_state {}
    for {set index 0} {$index < 100} {incr index} {
        dict set snapshot_state node$index 0.9
    }
    set lines [split [loopdeck::lock_deck {vvp x.vvp band 7 fine 433 trim 16 ratio 8 ratio_code 2 logic_delay 0.5e-9
        align_delay 0.5e-9 trim_probe {16 31} trim_weights {1 2 4 7 14}} \
        [dict create state $snapshot_state path $state] 3e-9 10 {} {v(ph0)}] \n]
    set first_path [lsearch -glob $lines {*v(xdut.xdiv.n*}]
    set last_snapshot [lindex [lsearch -all -glob $lines {*v(xdut.node*}] end]
    list [expr {$first_path > $last_snapshot}] [llength [lsearch -all -regexp $lines {^\.ic .*xdut\.xdiv\.n}]] \
        [regexp -line {^\.nodeset v\(xdet\.xtap_pol\.s\)=0$} $deck]
} -result {1 10 1}

test path-2.1 {a snapshot without the ring's taps fails} -body {
    path_stub [dict remove $path_inputs tap5] {ratio_code 2 trim_probe {16 31}}
} -returnCodes error -result {the snapshot holds no tap5 for the divider path's start}

test path-2.2 {a missing operating point fails} -body {
    rename path_raw path_raw_kept
    proc path_raw {path} {}
    set failed [catch {path_stub $path_inputs {ratio_code 2 trim_probe {16 31}}} result]
    rename path_raw {}
    rename path_raw_kept path_raw
    list $failed [string match {no raw file *path_start.raw} $result]
} -result {1 1}

test path-2.3 {a garbled operating point fails} -body {
    rename path_raw path_raw_kept
    proc path_raw {path} {
        write_raw $path {v(vdd) v(restart)} {{1.8 0.0}} 3
    }
    set failed [catch {path_stub $path_inputs {ratio_code 2 trim_probe {16 31}}} result]
    rename path_raw {}
    rename path_raw_kept path_raw
    list $failed [string match {* is cut short} $result]
} -result {1 1}

# crossings at 30.0 and 31.25 ns, period 1.25 ns, snapshot at 32 ns

test edge-3.1 {the first lock edge after the earliest time, half a cycle at a time} -body {
    set crossings {27.5e-9 28.75e-9 30e-9 31.25e-9}
    lmap zero {0.1 0.4} {format %.4f [expr {[loopdeck::lock_edge $crossings 1.25e-9 $zero 32e-9 3e-9] * 1e9}]}
} -result {3.1250 3.5000}

test edge-3.2 {a longer period moves the edge, and a later earliest time moves it on by half a cycle} -body {
    set crossings {27.5e-9 28.75e-9 30e-9 31.25e-9}
    lmap earliest {3e-9 3.2e-9} {format %.4f [expr {[loopdeck::lock_edge $crossings 1.5e-9 0.1 32e-9 $earliest] * 1e9}]}
} -result {3.1500 3.9000}

test edge-3.3 {a lock phase outside the half cycle fails} -body {
    loopdeck::lock_edge {27.5e-9 28.75e-9 30e-9} 1.25e-9 0.5 32e-9 3e-9
} -returnCodes error -match glob -result {no lock edge *}

test edge-3.4 {crossings that end long before the snapshot fail} -body {
    loopdeck::lock_edge {25e-9 26.25e-9 27.5e-9} 1.25e-9 0.1 32e-9 3e-9
} -returnCodes error -match glob -result {the last crossing of ph0 lies *}

test edge-3.5 {too few crossings fail} -body {
    loopdeck::lock_edge {30e-9 31.25e-9} 1.25e-9 0.1 32e-9 3e-9
} -returnCodes error -match glob -result {2 crossings *}

# the logic's start in lock

test hold-1.1 {pins hold the presets bit by bit, the rest low} -body {
    set settings {band 7 fine 442 trim 21 ratio_code 2}
    lmap name {band0 band3 fine1 fine8 fine9 det_trim0 det_trim1 det_trim4 div_sel0 div_sel1 inj_en div_invert} {
        format %.1f [loopdeck::hold_level $settings $name]
    }
} -result {1.8 0.0 1.8 1.8 0.0 1.8 0.0 1.8 0.0 1.8 0.0 0.0}

test burst-1.1 {clocks from the burst start, each high for half its period, then none} -body {
    set lines [loopdeck::burst_lines 30e-9 35e-9]
    regexp {pwl\((.*)\)} [lsearch -inline -glob $lines {vburst *}] -> points
    concat [lrange $points 0 11] [expr {([llength $points] - 4) / 8}]
} -result {0 0 3e-08 0 3.01e-08 0 3.011e-08 1.8 3.0175e-08 1.8 3.0185e-08 0 22}

test burst-1.2 {the logic's clock switches to ref_clk on the step register's tracking} -body {
    lsearch -inline -glob [loopdeck::burst_lines 30e-9 35e-9] {blogic_clock *}
} -result {blogic_clock logic_clock 0 V = v(track_flag) > 0.9 ? v(ref_clk) : v(burst)}

test burst-2.1 {a burst that ends near the hold fails} -body {
    loopdeck::burst_lines 30e-9 33.5e-9
} -returnCodes error -match glob -result {the logic's burst of 22 clocks ends within 0.6 ns of the hold *}

test logic-2.1 {with a hold the logic's clock comes from the burst and the pins from the bench until the handover} -body {
    set lines [split [loopdeck::logic_lines {vvp x.vvp band 7 fine 442 trim 16 ratio_code 2 logic_delay 0.5e-9
        align_delay 0.5e-9 burst_start 30e-9 hold 35e-9 bench {div_invert {b V = 1.8 - v(pol)}}}] \n]
    list [lsearch -inline -glob $lines {aref_clk *}] [lsearch -inline -glob $lines {bhold_band0 *}] \
        [lsearch -inline -glob $lines {vbench_band0 *}] [lsearch -inline -glob $lines {*bench_div_invert bench*}] \
        [lsearch -inline -glob $lines {adac_lock *}] [llength [lsearch -all -glob $lines {bhold_*}]] \
        [llength [lsearch -all -glob $lines {aflag*}]]
} -result {{aref_clk [logic_clock] [d_ref_clk] logic_in} {bhold_band0 band0 0 V = v(bench_band0) * (1 - v(handover)) + v(h_band0) * v(handover)} {vbench_band0 bench_band0 0 1.8} {bbench_div_invert bench_div_invert 0 V = 1.8 - v(pol)} {adac_lock [r_lock] [lock] logic_out} 27 4}

# the trim of equal crossings from two probe cycles, in ngspice: the detector clock at 21.025 and 31.025 ns, the
# divided edge 20 ps after the first and 8 ps before the second

proc probe_run {div_a div_b {probe {16 31}}} {
    global scratch
    set folder [file join $scratch probe]
    file mkdir $folder
    set lines [list "trim probe test" ".subckt probe" "vclk det_clk 0 pwl(0 0 21n 0 21.05n 1.8 25n 1.8 25.05n 0 31n 0 31.05n 1.8)" \
                   "rclk det_clk 0 1k" ".ends" "xdut probe" \
                   "vdiv div_out 0 pwl(0 0 [expr {$div_a - 25e-12}] 0 [expr {$div_a + 25e-12}] 1.8 24n 1.8 24.05n 0 [expr {$div_b - 25e-12}] 0 [expr {$div_b + 25e-12}] 1.8)" \
                   "rdiv div_out 0 1k"]
    foreach bit {0 1 2 3 4} {
        lappend lines "vtrim_estimate$bit trim_estimate$bit 0 pwl(0 0 36n 0 36.05n 0)" \
            "vpreset[expr {29 + $bit}] preset[expr {29 + $bit}] 0 0" \
            "rpreset$bit preset[expr {29 + $bit}] 0 1k" "rtrim$bit trim_estimate$bit 0 1k"
    }
    lappend lines ".control" "tran 5p 35n" {*}[loopdeck::trim_estimate_lines [dict create trim_weights {1 2 4 7 14} trim_probe $probe] \
                                                  15e-9 25e-9 1.25e-9 36e-9] "tran 0.5n 40n"
    foreach node {trim_estimate0 trim_estimate1 trim_estimate2 trim_estimate3 trim_estimate4 preset33} {
        lappend lines "meas tran ${node}_late find v($node) at=39n" "meas tran ${node}_early find v($node) at=35.5n"
    }
    lappend lines ".endc" ".end"
    set deck [file join $folder probe.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    file delete -force $folder
    if {$failed || [regexp -line {^\s*Error} $output]} {
        error "probe run failed: [string range $output end-300 end]"
    }
    set values [loopdeck::values $output]
    set levels [lmap bit {0 1 2 3 4} {expr {[dict get $values trim_estimate${bit}_late] > 0.9}}]
    set early [lmap bit {0 1 2 3 4} {expr {[dict get $values trim_estimate${bit}_early] > 0.9}}]
    return [list [dict get $values trim_estimate] [format %.1f [expr {[dict get $values trim_probe_unit] * 1e12}]] $levels \
                [expr {[dict get $values preset33_late] > 0.9}] $early]
}

test probe-1.1 {skews of +20 and -8 ps over 14 units: 2 ps a unit, equal crossings at 24 units, code 27} -body {
    probe_run 21.045e-9 31.017e-9
} -result {27 2.0 {1 1 0 1 1} 1 {0 0 0 0 0}}

test probe-1.2 {the divided edge early in both: equal crossings at 4 units, code 4} -body {
    probe_run 21.005e-9 30.977e-9
} -result {4 2.0 {0 0 1 0 0} 0 {0 0 0 0 0}}

test probe-1.3 {the probe codes in the other order give the same trim} -body {
    probe_run 21.017e-9 31.045e-9 {31 16}
} -result {27 2.0 {1 1 0 1 1} 1 {0 0 0 0 0}}

test probe-2.1 {a missing detector clock fails} -body {
    probe_run 21.045e-9 41.017e-9
} -returnCodes error -match glob -result {probe run failed*}

test probe-2.2 {two probe codes of equal load fail} -body {
    loopdeck::trim_estimate_lines {trim_weights {1 2 4 7 14} trim_probe {7 8}} 15e-9 25e-9 1.25e-9 36e-9
} -returnCodes error -result {trim codes 7 and 8 load the same units}

test tune-2.5 {the lock phase from the samples that straddle the stable zero} -body {
    format %.3f [dict get [tune_response good] lock_phase]
} -result 0.146

# phase response samples of the typical corner, and of the slow one with a wrapped sample across the reset
set typical_samples {{0.0743 0.0556} {0.1160 0.0169} {0.1576 -0.0215} {0.1993 -0.0592} {0.2410 -0.0979} {0.2826 -0.1391}
    {0.3243 -0.1827} {0.3660 -0.2228} {0.4076 0.2453} {0.4493 0.2127} {0.4909 0.1652} {0.5326 0.1023}}
set slow_samples {{0.0746 -0.1500} {0.1163 -0.1916} {0.1580 -0.2344} {0.1997 0.2322} {0.2413 0.1951} {0.2830 -0.2230}
    {0.3247 0.0907} {0.3664 0.0485} {0.4080 0.0101} {0.4497 -0.0291} {0.4914 -0.0678} {0.5331 -0.1097}}

test zero-1.1 {the zero between the two samples around it} -body {
    format %.4f [loopdeck::response_zero $typical_samples]
} -result 0.1343

test zero-1.2 {a sign change across the reset is not a lock point} -body {
    format %.4f [loopdeck::response_zero $slow_samples]
} -result 0.4187

test zero-1.3 {samples in another order give the same zero} -body {
    format %.4f [loopdeck::response_zero [lreverse $slow_samples]]
} -result 0.4187

test zero-1.4 {a zero between the last sample and the first of the next half cycle} -body {
    format %.4f [loopdeck::response_zero {{0.02 -0.01} {0.08 -0.05} {0.14 -0.09} {0.20 -0.13} {0.26 0.2}
        {0.32 0.15} {0.38 0.10} {0.44 0.05}}]
} -result 0.0067

test zero-2.1 {a response that turns the other way holds no lock point} -body {
    loopdeck::response_zero [lmap sample $typical_samples {list [lindex $sample 0] [expr {-[lindex $sample 1]}]}]
} -returnCodes error -result {the phase response falls through zero nowhere between neighbouring samples}

test zero-2.2 {a garbled sample fails} -body {
    loopdeck::response_zero [lreplace $typical_samples 3 3 {0.1993 nan}]
} -returnCodes error -result {phase response sample '0.1993 nan' is not a phase and a gain}

test snapshot-1.1 {ph0's period and the crossings up to the snapshot} -body {
    set ::loopdeck::folder [file join $scratch snapshot]
    file mkdir $::loopdeck::folder
    snapshot_files $::loopdeck::folder 1.25e-9
    set snapshot [loopdeck::snapshot_read 0.9]
    file delete -force $::loopdeck::folder
    list [format %.2f [expr {[dict get $snapshot period] * 1e12}]] [llength [dict get $snapshot crossings]] \
        [format %.3f [expr {[lindex [dict get $snapshot crossings] end] * 1e9}]] [dict get $snapshot state]
} -result {1250.00 12 34.050 {s1p 1.1 xring.a 0.4}}

test snapshot-2.1 {a snapshot taken with the reference low fails} -body {
    set ::loopdeck::folder [file join $scratch snapshot]
    file mkdir $::loopdeck::folder
    snapshot_files $::loopdeck::folder 1.25e-9 0.0
    set failed [catch {loopdeck::snapshot_read 0.9} result]
    file delete -force $::loopdeck::folder
    list $failed $result
} -result {1 {the reference is not high at the snapshot (0.00 V)}}

# the transistor run's own checks on what its deck echoed, edge at 3 ns so the probe ends at 37 ns

proc lock_log {changes} {
    set values [dict create probe_stop 37.002e-9 trim_probe_skew_a 37.4e-12 trim_probe_skew_b 14.4e-12 \
                    trim_probe_unit 1.64e-12 trim_estimate 31 event_time 41.7e-9 end_time 160e-9]
    set values [dict merge $values $changes]
    set text ""
    dict for {name value} $values {
        if {$value ne "-"} {
            append text "$name = $value\n"
        }
    }
    return $text
}

proc lock_stub {changes} {
    global scratch
    set ::loopdeck::folder [file join $scratch lock]
    file mkdir $::loopdeck::folder
    set ::loopdeck::top [file join $::here .. circuits isovane.spice]
    set state {}
    for {set index 0} {$index < 100} {incr index} {
        dict set state node$index 0.9
    }
    set state [dict merge $state $::path_inputs]
    tune_stub [lock_log $changes]
    set failed [catch {loopdeck::lock_run {vvp x.vvp band 7 fine 433 trim 16 ratio 8 ratio_code 2 logic_delay 0.5e-9
        align_delay 0.5e-9 trim_probe {16 31} trim_weights {1 2 4 7 14}} [dict create state $state] 3e-9 10} result]
    tune_restore
    file delete -force $::loopdeck::folder
    if {$failed} {
        error $result
    }
    return [lmap name {tracking trim_estimate trim_probe_unit} {dict get $result $name}]
}

test lock-1.1 {a run that echoed its probe and reached tracking} -body {
    lock_stub {}
} -result {41.7e-9 31 1.64e-12}

test lock-2.1 {a first transient stopped before the probe cycles ended fails} -body {
    lock_stub {probe_stop 30e-9}
} -returnCodes error -match glob -result {the transistor run stopped at 30e-9 s, before its probe cycles ended}

test lock-2.2 {a trim that does not delay the detector clock fails} -body {
    lock_stub {trim_probe_unit -0.5e-12}
} -returnCodes error -match glob -result {a larger trim did not delay the detector clock*}

test lock-2.3 {a divided edge half a ring period from the detector clock fails} -body {
    lock_stub {trim_probe_skew_b -640e-12}
} -returnCodes error -match glob -result {*trim_probe_skew_b is -640e-12 s, the divided edge not restarted*}

test lock-2.4 {a missing probe figure fails} -body {
    lock_stub {trim_estimate -}
} -returnCodes error -result {the transistor run printed no trim_estimate}

test lock-2.5 {a run that never reached tracking fails} -body {
    lock_stub {event_time 155e-9}
} -returnCodes error -result {the transistor run never reached tracking}

# summary

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
flush stdout
exit [expr {$failed > 0}]
