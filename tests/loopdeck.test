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

test tune-1.2 {without the response the deck is the response deck less its edge source and response runs} -body {
    set plain [tune_deck 0]
    set stepped [tune_deck 1]
    set first [lsearch -exact $stepped {echo "response_fine = $&code"}]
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

proc tune_response {files} {
    global scratch
    set ::loopdeck::folder [file join $scratch response]
    file delete -force $::loopdeck::folder
    file mkdir $::loopdeck::folder
    set ::loopdeck::top [file join $::here .. circuits isovane.spice]
    if {$files ne "none"} {
        response_files $::loopdeck::folder [expr {$files eq "garbled"}]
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

test tune-2.2 {a missing response file fails} -body {
    tune_response none
} -returnCodes error -match glob -result {no */response_free.txt}

test tune-2.3 {a garbled response file fails} -body {
    tune_response garbled
} -returnCodes error -match glob -result {*response_3.txt: 'nan' under v(ph0) is not a number}

# summary

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
flush stdout
exit [expr {$failed > 0}]
