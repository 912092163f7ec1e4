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

# with the argument systematic, the ring runs free on its fastest codes without
# pulses, for the systematic spacing of the loads alone (run it without mismatch)
set mode [expr {[llength $argv] ? [lindex $argv 0] : "spacing"}]
if {$mode ni {spacing systematic}} {
    puts stderr "phases.tcl: unknown mode \"$mode\""
    exit 2
}

set fref 100e6
set ratios {8 7 6}
set step 20p

# timeline, seconds
# N = 8 runs free for 24 cycles from free_start, then both pulses come on.
# N = 7 and 6 get their own transients with the pulses on from the start, so
# that no band plate or DAC filter has to settle after a code change. At tt a
# free-running ring's locked spacing settles 5 ns after the first pulse (at
# 42 ns) and a cold ring at 700 MHz locks about 20 ns in, but at ss the ring
# still ran 0.06% fast 5 ns after the first pulse, so both wait 15 ns longer.
set free_start 3e-9
set inject_on 35e-9
set inject_low 0.5e-9
set settle_8 22e-9
set settle_low 40e-9
set window [expr {3.0 / $fref}]
set locked_start [dict create 8 [expr {$inject_on + $settle_8}] 7 $settle_low 6 $settle_low]
set stop [dict map {ratio start} $locked_start {format %.6g [expr {$start + $window + 2e-9}]}]

# corner search: 1/f is near linear in the band code at mid fine, and the fine
# code is stepped twice by a nominal 0.03% a code. No secant: a few codes
# apart, two 12 ns runs differ by less than their own error.
set search_bands {4 16}
set fine_slope 0.00030

# buffer inputs of each phase, so that the ring's own spacing can be read
set phase_inputs {{s1p s1n} {s2n s2p} {s3p s3n} {s1n s1p} {s2p s2n} {s3n s3p}}

proc circuit {} {
    global env
    set bits {}
    foreach bit {0 1 2 3 4} {
        lappend bits "vb$bit b$bit 0 {vdd*bit(band,$bit)}"
    }
    foreach bit {0 1 2 3 4 5 6 7 8 9} {
        lappend bits "vf$bit f$bit 0 {vdd*bit(fine,$bit)}"
    }
    return [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @BITS@ [join $bits \n]] {.include @HEADER@
.include @NETLIST@

.func bit(value, place) {floor(value/pow(2, place)) - 2*floor(value/pow(2, place+1))}
.param band=8 fine=512 t_inject=1

* supplies, ring path apart from the buffers
vring_supply vddr 0 {vdd}
vbuffer_supply vddb 0 {vdd}
vss vss 0 0
vsleep sleep 0 0

* codes, one pair a transient
@BITS@

* 100 MHz reference through 50 ohm, 50 ps edges
vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rref ref_source ref_in 50
cref_pad ref_in vss 50f

* both pulses enabled by a 100 ps edge
vinject inject 0 pwl(0 0 {t_inject} 0 {t_inject+100p} {vdd})

* reference buffer and oscillator
xref vddr vss ref_in vss ref_clk ref_p ref_n ref_buffer
xbias vddr vss sleep vbn bias
xdac vddr vss vbn sleep f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 vring fine_dac
xring vddr vss vring vbn sleep b0 b1 b2 b3 b4 inj1 inj2 ref_p ref_n repa_p repa_n repb_p repb_n
+ s1p s1n s2p s2n s3p s3n ring_core

* replica receivers and pulses
xrxa vddb vss repa_p repa_n sleep trig_a phase_buffer
xrxb vddb vss repb_p repb_n sleep trig_b phase_buffer
xpulse1 vddr vss trig_a inject inj1 pulse_gen
xpulse2 vddr vss trig_b inject inj2 pulse_gen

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

* loads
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
* logic clock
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

* kick: stage 1 split, stage 3 at mid rail
.ic v(s1p)=0 v(s1n)=1.1 v(s2p)=1.1 v(s2n)=0 v(s3p)=0.55 v(s3n)=0.55

* Off band plates start where a long run leaves them, at 0.95 of their node.
* From 0 V they are pumped through the off switch and the ring reads up to
* 0.4% slow, which is as large as the search's fine steps.
.ic v(xring.xst1.xbkn.m0)=1.045 v(xring.xst1.xbkn.m1)=1.045 v(xring.xst1.xbkn.m2)=1.045
+ v(xring.xst1.xbkn.m3)=1.045 v(xring.xst1.xbkn.m4)=1.045
.ic v(xring.xst2.xbkp.m0)=1.045 v(xring.xst2.xbkp.m1)=1.045 v(xring.xst2.xbkp.m2)=1.045
+ v(xring.xst2.xbkp.m3)=1.045 v(xring.xst2.xbkp.m4)=1.045
.ic v(xring.xst3.xbkp.m0)=0.52 v(xring.xst3.xbkp.m1)=0.52 v(xring.xst3.xbkp.m2)=0.52
+ v(xring.xst3.xbkp.m3)=0.52 v(xring.xst3.xbkp.m4)=0.52
.ic v(xring.xst3.xbkn.m0)=0.52 v(xring.xst3.xbkn.m1)=0.52 v(xring.xst3.xbkn.m2)=0.52
+ v(xring.xst3.xbkn.m3)=0.52 v(xring.xst3.xbkn.m4)=0.52

}]
}

# the search runs on the corner's models with mismatch switched off, so that
# every sample of a corner starts from the same codes
proc search_deck {} {
    global search_bands fine_slope fref ratios
    set targets [join [lmap ratio $ratios {expr {$ratio * $fref}}] " "]
    return "phases: code search of the corner\n[circuit]\n[string map [list @BAND_A@ [lindex $search_bands 0] \
        @BAND_B@ [lindex $search_bands 1] @SLOPE@ $fine_slope @TARGETS@ $targets] {.control
set num_threads=1
option noinit
save v(s1p) v(s1n)
alterparam mc_mm_switch=0
alterparam t_inject=1

* vectors set inside the loops are made here, since a vector made after a
* tran lives in that tran's plot
compose targets values @TARGETS@
let bands = vector(3)
let fines = vector(3)
let band_try = 0
let fine_try = 0
let f_meas = 0
let mhz = 0
let f_a = 0
let f_b = 0
let code = 0
let a = 0
let c = 0
let k = 0
let t_first = 0
let t_last = 0

* band fit at mid fine
let band_try = @BAND_A@
let fine_try = 512
let step = 0
while step lt 2
  if step eq 1
    let band_try = @BAND_B@
  end
  alterparam band=$&band_try
  alterparam fine=$&fine_try
  reset
  tran 20p 12n
  let vd = v(s1p) - v(s1n)
  meas tran t_first when vd=0 rise=4
  meas tran t_last when vd=0 rise=6
  let f_meas = 2/(t_last - t_first)
  let mhz = f_meas/1e6
  echo search_mhz = $&mhz
  if step eq 0
    let f_a = f_meas
  else
    let f_b = f_meas
  end
  let step = step + 1
end
let c = (1/f_b - 1/f_a)/(@BAND_B@ - @BAND_A@)
let a = 1/f_a - c*@BAND_A@

* each target: band from the fit, then two fine steps
let k = 0
while k lt 3
  let band_try = floor((1/targets[k] - a)/c + 0.5)
  if band_try lt 0
    let band_try = 0
  end
  if band_try gt 31
    let band_try = 31
  end
  let fine_try = 512
  let step = 0
  while step lt 2
    alterparam band=$&band_try
    alterparam fine=$&fine_try
    reset
    tran 20p 12n
    let vd = v(s1p) - v(s1n)
    meas tran t_first when vd=0 rise=4
    meas tran t_last when vd=0 rise=6
    let f_meas = 2/(t_last - t_first)
    let mhz = f_meas/1e6
    echo search_mhz = $&mhz
    let code = floor(fine_try + (targets[k]/f_meas - 1)/@SLOPE@ + 0.5)
    let code = code*(code gt 0)
    let code = code + (1023 - code)*(code gt 1023)
    let fine_try = code
    let step = step + 1
  end
  let bands[k] = band_try
  let fines[k] = fine_try
  let k = k + 1
end
let code = bands[0]
echo code_band_8 = $&code
let code = fines[0]
echo code_fine_8 = $&code
let code = bands[1]
echo code_band_7 = $&code
let code = fines[1]
echo code_fine_7 = $&code
let code = bands[2]
echo code_band_6 = $&code
let code = fines[2]
echo code_fine_6 = $&code
.endc
.end
}]"
}

# Two fine steps on the sample's own 800 MHz ring give the fine shift of this
# sample, and each other ratio takes one more step from its corner code moved
# by that shift. Then one transient a ratio, saving only the phases and the
# ring nodes that drive them.
proc sample_deck {codes} {
    global fine_slope inject_on inject_low stop step ratios
    set nodes {v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n)}
    set text "phases: ring, buffers and pulse path, free-running and locked\n[circuit]\n"
    append text [string map [list @SLOPE@ $fine_slope @STEP@ $step \
        @BANDS@ [join [lmap ratio $ratios {dict get $codes band_$ratio}] " "] \
        @FINES@ [join [lmap ratio $ratios {dict get $codes fine_$ratio}] " "] \
        @TARGETS@ [join [lmap ratio $ratios {expr {$ratio * 100e6}}] " "]] {.control
set num_threads=1
option noinit
set wr_singlescale
set wr_vecnames
compose bands values @BANDS@
compose fines values @FINES@
compose targets values @TARGETS@
let f_meas = 0
let mhz = 0
let shift = 0
let code = 0
let band = 0
let k = 0
let steps = 0
let step = 0
let t_first = 0
let t_last = 0

* fine steps of this sample
let k = 0
while k lt 3
  let steps = 1
  if k eq 0
    let steps = 2
  end
  let step = 0
  while step lt steps
    let code = fines[k] + shift
    let code = code*(code gt 0)
    let code = code + (1023 - code)*(code gt 1023)
    let band = bands[k]
    alterparam band=$&band
    alterparam fine=$&code
    alterparam t_inject=1
    reset
    save v(s1p) v(s1n)
    tran @STEP@ 8n
    let vd = v(s1p) - v(s1n)
    meas tran t_first when vd=0 rise=2
    meas tran t_last when vd=0 rise=5
    let f_meas = 3/(t_last - t_first)
    let mhz = f_meas/1e6
    echo trim_mhz = $&mhz
    let code = code + floor((targets[k]/f_meas - 1)/@SLOPE@ + 0.5)
    if k eq 0
      let shift = code - fines[0]
    end
    let step = step + 1
  end
  let code = code*(code gt 0)
  let code = code + (1023 - code)*(code gt 1023)
  let fines[k] = code
  let k = k + 1
end
echo fine_shift = $&shift
}]
    set index 0
    foreach ratio $ratios {
        set start [expr {$ratio == 8 ? $inject_on : $inject_low}]
        append text [string map [list @N@ $ratio @K@ $index @BAND@ [dict get $codes band_$ratio] \
            @INJECT@ $start @STEP@ $step @STOP@ [dict get $stop $ratio] @NODES@ [join $nodes " "]] {
* N = @N@
let code = fines[@K@]
echo fine_@N@ = $&code
alterparam band=@BAND@
alterparam fine=$&code
alterparam t_inject=@INJECT@
reset
save @NODES@
tran @STEP@ @STOP@
wrdata phases_@N@.txt @NODES@
}]
        incr index
    }
    append text ".endc\n.end\n"
    return $text
}

proc systematic_deck {} {
    return "phases: fastest codes, free-running\n[circuit]\n.control
set num_threads=1
option noinit
alterparam band=0
alterparam fine=1023
alterparam t_inject=1
reset
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5)
tran 20p 36n
set wr_singlescale
set wr_vecnames
wrdata phases_8.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5)
.endc
.end
"
}

proc ngspice {name text} {
    global folder env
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
    global cpu_seconds
    set cpu_seconds 0
    if {![catch {open $log.cpu} handle]} {
        set lines [split [string trim [read $handle]] \n]
        close $handle
        if {[regexp {^(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s} [lindex $lines end] -> um us sm ss]} {
            set cpu_seconds [expr {60 * $um + $us + 60 * $sm + $ss}]
        }
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$failed} {
        error "ngspice $name failed: [string range $message 0 300]; see $log"
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small|interrupted due to error|no such vector} $line]} {
            error "ngspice $name: [string trim $line]; see $log"
        }
    }
    return $output
}

proc values {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict lappend result $name $value
        }
    }
    return $result
}

# The corner's codes are kept beside the samples' folders under a key of the
# netlist, the models without their seed and the search deck, and are searched
# again whenever the key differs.
proc corner_codes {} {
    global env folder ratios cpu_seconds
    set handle [open $env(SIGNOFF_HEADER)]
    set header [regsub -all -line {^.*\y(seed|sample)\y.*$} [read $handle] ""]
    close $handle
    set handle [open $env(SIGNOFF_NETLIST)]
    set netlist [read $handle]
    close $handle
    set deck [search_deck]
    set paths [list $env(SIGNOFF_HEADER) header $env(SIGNOFF_NETLIST) netlist]
    set key [lindex [exec sha256sum << "$header\n$netlist\n[string map $paths $deck]"] 0]
    set path [file join [file dirname $folder] codes_$env(SIGNOFF_CORNER).txt]

    if {[file exists $path]} {
        set handle [open $path]
        set text [read $handle]
        close $handle
        set codes [spacing::read_codes $text $ratios]
        if {[dict get $codes key] eq $key} {
            return $codes
        }
    }

    set found [values [ngspice search $deck]]
    set text "key = $key\n"
    foreach ratio $ratios {
        foreach kind {band fine} {
            if {![dict exists $found code_${kind}_$ratio]} {
                error "the search printed no $kind code for N = $ratio"
            }
            set value [lindex [dict get $found code_${kind}_$ratio] end]
            if {![string is double -strict $value]} {
                error "the search printed $kind code \"$value\" for N = $ratio"
            }
            append text "${kind}_$ratio = [expr {int(round($value))}]\n"
        }
    }
    puts "search_cpu_s = [format %.1f $cpu_seconds]"
    set temporary $path.[pid]
    set handle [open $temporary w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $temporary $path
    return [spacing::read_codes $text $ratios]
}

# rising edges of the six phases, and of their buffers' inputs
proc edges {path} {
    global vdd phase_inputs
    set data [measure::read_wrdata $path]
    set time [dict get $data time]
    set outputs [lmap k {0 1 2 3 4 5} {measure::crossings $time [dict get $data v(ph$k)] [expr {$vdd / 2.0}] rise}]
    if {![dict exists $data v(s1p)]} {
        return [list $outputs {}]
    }
    set inputs {}
    foreach pair $phase_inputs {
        lassign $pair plus minus
        set difference [lmap a [dict get $data v($plus)] b [dict get $data v($minus)] {expr {$a - $b}}]
        lappend inputs [measure::crossings $time $difference 0.0 rise]
    }
    return [list $outputs $inputs]
}

proc ps {values} {
    lmap value $values {format %.2f [expr {$value * 1e12}]}
}

if {[catch {
    if {$mode eq "systematic"} {
        ngspice phases [systematic_deck]
        puts "cpu_s = [format %.1f $cpu_seconds]"
        lassign [edges [file join $folder phases_8.txt]] outputs
        set span [spacing::window [lindex $outputs 0] $free_start 24]
        set result [spacing::errors $outputs [expr {[dict get $span first] - [dict get $span period] / 4.0}] 24 \
            [dict get $span period]]
        puts "fastest_mhz = [format %.2f [expr {1e-6 / [dict get $span period]}]]"
        puts "systematic_spacing_ps = [format %.3f [expr {abs([dict get $result worst]) * 1e12}]]"
        puts "systematic spacing errors (ps): [ps [dict get $result errors]]"
        exit 0
    }

    set codes [corner_codes]
    set found [values [ngspice phases [sample_deck $codes]]]
    puts "cpu_s = [format %.1f $cpu_seconds]"
    foreach name {trim_mhz fine_shift} {
        if {![dict exists $found $name]} {
            error "the sample's fine step printed no $name"
        }
    }
    set trims [dict get $found trim_mhz]
    if {[llength $trims] != 4} {
        error "the fine steps printed [llength $trims] frequencies, 4 expected"
    }
    puts "corner_codes_mhz = [format %.2f [lindex $trims 0]]"
    puts "fine_shift = [dict get $found fine_shift]"
    puts "trim runs (MHz): [lmap value $trims {format %.2f $value}]"
    foreach ratio $ratios {
        puts "band_$ratio = [dict get $codes band_$ratio]"
        puts "fine_$ratio = [lindex [dict get $found fine_$ratio] end]"
    }

    set figures {}
    set unlocked {}
    foreach ratio $ratios {
        lassign [edges [file join $folder phases_$ratio.txt]] outputs inputs
        set parts [list locked [dict get $locked_start $ratio] [expr {3 * $ratio}]]
        if {$ratio == 8} {
            set parts [linsert $parts 0 free $free_start 24]
        }
        foreach {part start cycles} $parts {
            set result [spacing::parts $outputs $inputs $start $cycles]
            set period [dict get $result period]
            set ideal [expr {1.0 / ($ratio * $fref)}]
            set detuning [expr {($period / $ideal - 1.0) * 100.0}]
            if {$part eq "free"} {
                if {[dict get $result last] >= $inject_on} {
                    error "the ring gave fewer than $cycles cycles before the pulses"
                }
                puts "free_mhz = [format %.2f [expr {1e-6 / $period}]]"
                if {abs($detuning) > 1.0} {
                    error "the free-running ring is [format %.2f $detuning]% from 800 MHz"
                }
                set name free
            } else {
                puts "locked_detuning_${ratio}_pct = [format %.4f $detuning]"
                if {abs($detuning) > 0.05} {
                    lappend unlocked "the ring is not locked at N = $ratio: its period is [format %.3f $detuning]% from\
                        1/(N fref)"
                    continue
                }
                set name [expr {$ratio == 8 ? "locked" : "locked_[expr {$ratio * 100}]"}]
            }
            foreach {kind label} {phases "" ring ring_ buffers buffer_} {
                set figure [expr {abs([dict get $result $kind worst]) * 1e12}]
                puts "${label}spacing_${name}_ps = [format %.3f $figure]"
                puts "  $kind spacing errors, $name (ps): [ps [dict get $result $kind errors]]"
                dict set figures $label$name $figure
            }
        }
    }
    if {[llength $unlocked]} {
        error [join $unlocked "; "]
    }
    puts "spacing_error_ps = [format %.3f [expr {max([dict get $figures free], [dict get $figures locked])}]]"
} message]} {
    puts stderr "phases.tcl: $message"
    exit 1
}
