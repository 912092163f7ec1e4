namespace eval fit {
    variable vdd 1.8
    variable temperature 27
    variable header ""
    variable netlist ""
    variable top ""
    variable folder ""
    variable fref 100e6
    variable target 800e6
    variable response_start 3e-9
    variable response_settle 2.0
    variable response_cycles 2
    variable turn_margin 0.05
    variable filter_step_at 50e-9
    variable filter_stop 8e-6
}

# header and netlist of the typical corner, for runs outside signoff
proc fit::standalone {root folder} {
    global env
    file mkdir $folder
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n.temp 27\n.param vdd=1.8"
    close $handle
    set netlist [file join $folder cells.spice]
    set handle [open $netlist w]
    foreach block {ref_buffer bias fine_dac ring_core pulse_gen det_delay aligner divider bbpd phase_buffer} {
        set source [open [file join $root circuits $block.spice]]
        puts $handle [read $source]
        close $source
    }
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $handle
    array set env [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_VDD 1.8 \
                       SIGNOFF_TEMP 27 SIGNOFF_CORNER tt]
}

# the analog top's wire estimates on the nets this deck has
proc fit::wires {nets} {
    variable top
    set handle [open $top]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(c\w+)\s+(\S+)\s+vss\s+(\S+)\s*$} $line -> name node value] && $node in $nets} {
            lappend lines "$name $node 0 $value"
        }
    }
    if {[llength $lines] < 10} {
        error "the analog top gave only [llength $lines] wire estimates"
    }
    return $lines
}

# a code's bit sources, and the control lines that set them from a vector named like the code
proc fit::code_sources {name count} {
    set lines {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend lines "v$name$bit $name$bit 0 0"
    }
    return $lines
}

proc fit::code_setter {name count} {
    variable vdd
    set lines [list "let rest = $name" "let bit = 0" "while bit < $count" \
                   "  let level = $vdd * (rest - 2 * floor(rest / 2))" "  let rest = floor(rest / 2)" \
                   "  set source = v$name\$&bit" "  alter \$source dc = \$&level" "  let bit = bit + 1" "end"]
    return [join $lines \n]
}

# falling reference edges of the phase response runs, one a run, spread evenly over half a ring period.
# The replicas fire on the falling edge. Run 0 has no edge and gives the free ring's crossings.
proc fit::response_edges {period {count 12}} {
    variable response_start
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {$response_start + $index * $period / (2.0 * $count)}]
    }
    return $edges
}

# ring with its bias, DAC, buffers and loads, the reference buffer and the injection path, as in the analog top.
# One ngspice process: the tuning points, the phase response run, the held run, then the wake run.
proc fit::deck {} {
    variable vdd
    variable temperature
    variable header
    variable netlist
    variable fref
    variable target
    set half [expr {$vdd / 2.0}]
    set period [expr {1.0 / $fref}]
    set ring_period [expr {1.0 / $target}]
    set lines [list "isovane model: block fits" ".include \"$header\"" ".include \"$netlist\"" ".option klu"]

    # reference: a 100 MHz clock, or held high with one falling edge at edge_at for the phase response
    lappend lines "vsupply vdd 0 $vdd" \
        "vclock clock_source 0 pulse(0 $vdd 4n 150p 150p [expr {$period / 2 - 150e-12}] $period)" \
        "vedge_at edge_at 0 1" "bedge edge_source 0 v = $vdd * min(max((v(edge_at) - time) / 150e-12 + 0.5, 0), 1)" \
        "vmode mode 0 0" "bref ref_source 0 v = v(mode)*v(edge_source) + (1-v(mode))*v(clock_source)" \
        "rref ref_source ref_in 50" "vinject inj_en 0 0" \
        "vsleep_source sleep_source 0 pwl(0 $vdd 5n $vdd 5.05n 0)" \
        "vwake wake 0 0" "bsleep sleep 0 v = v(wake)*v(sleep_source)"
    lappend lines {*}[code_sources band 5] {*}[code_sources fine 10]

    lappend lines "xref vdd 0 ref_in 0 ref_clk ref_p ref_n ref_buffer" "cref_clk ref_clk 0 20f" \
        "xbias vdd 0 sleep vbn bias" \
        "xdac vdd 0 vbn sleep fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vring fine_dac" \
        "xring vdd 0 vring vbn sleep band0 band1 band2 band3 band4 inj1 inj2 ref_p ref_n" \
        "+ repa_p repa_n repb_p repb_n s1p s1n s2p s2n s3p s3n ring_core" \
        "xrxa vdd 0 repa_p repa_n sleep trig_a phase_buffer" "xrxb vdd 0 repb_p repb_n sleep trig_b phase_buffer" \
        "xpulse1 vdd 0 trig_a inj_en inj1 pulse_gen" "xpulse2 vdd 0 trig_b inj_en inj2 pulse_gen"
    set index 0
    foreach {inp inn} {s1p s1n s2n s2p s3p s3n s1n s1p s2p s2n s3n s3p} {
        lappend lines "xph$index vdd 0 $inp $inn sleep ph$index phase_buffer" "cph$index ph$index 0 20f" \
            "xtap$index vdd 0 $inp $inn sleep tap$index phase_buffer"
        incr index
    }
    lappend lines {*}[wires {ref_p ref_n trig_a trig_b inj1 inj2 s1p s1n s2p s2n s3p s3n
        tap0 tap1 tap2 tap3 tap4 tap5 vring vbn}]

    # ring start, with the off band plates where a long run leaves them (else it reads up to 0.4% low)
    lappend lines ".ic v(s1p)=0 v(s1n)=1.1 v(s2p)=1.1 v(s2n)=0 v(s3p)=0.55 v(s3n)=0.55"
    foreach {stage side level} {1 n 1.045 2 p 1.045 3 p 0.52 3 n 0.52} {
        lappend lines ".ic [join [lmap bit {0 1 2 3 4} {string cat "v(xring.xst$stage.xbk$side.m$bit)=$level"}]]"
    }

    set target_mhz [expr {$target / 1e6}]
    lappend lines [string map [list @HALF@ $half @TARGET@ $target_mhz @TEMP@ $temperature @RESPONSE@ [response_control $ring_period] \
        @SET_BAND@ [code_setter band 5] @SET_FINE@ [code_setter fine 10] @VDD@ $vdd] {
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* a tuning point: the period over two ring cycles after one settles, replica a's delay at the second edge;
* a failed measure keeps its last value, so each is cleared first and a zero frequency marks a failure.
* Band 0 is the fastest and band 16 the slowest point, so each run stops once it has its four crossings
let fits = vector(8)
let first = 0
let last = 0
let edge = 0
let replica_edge = 0
let band = 0
let fine = 0
let chosen = 0
let rest = 0
let bit = 0
let level = 0

* band ends at mid code, then the band nearest the target
let point = 0
while point < 7
  if point = 0
    let band = 0
    let fine = 512
  end
  if point = 1
    let band = 16
  end
  if point = 2
    let chosen = floor(16 * (1/@TARGET@ - 1/fits[0]) / (1/fits[1] - 1/fits[0]) + 0.5)
    if chosen < 0
      let chosen = 0
    end
    if chosen > 31
      let chosen = 31
    end
    let band = chosen
    let fine = 256
  end
  if point = 3
    let fine = 768
  end
  if point = 4
    let fine = 512
    option temp=27
  end
  if point = 5
    option temp=-40
  end
  if point = 6
    option temp=125
  end
@SET_BAND@
@SET_FINE@
  let stop = 6e-9
  if point = 0
    let stop = 5e-9
  end
  if point = 1
    let stop = 7e-9
  end
  tran 25p $&stop 0 25p
  let first = 0
  let last = 0
  let edge = 0
  let replica_edge = 0
  meas tran first when v(ph0)=@HALF@ rise=2
  meas tran last when v(ph0)=@HALF@ rise=4
  let fits[point] = 0
  if last > first
    let fits[point] = 2 / (last - first) / 1e6
  end
  meas tran edge when v(ref_p)=v(ref_n) rise=1
  meas tran replica_edge when v(repa_p)=v(repa_n) cross=1 td=edge
  let delay_ps = (replica_edge - edge) * 1e12
  let period_ps = 1e6 / fits[point]
  let mhz_now = fits[point]
  echo "point = $&point"
  echo "point_mhz = $&mhz_now"
  echo "point_replica_ps = $&delay_ps"
  echo "point_period_ps = $&period_ps"
  let point = point + 1
end
echo "band_chosen = $&chosen"
option temp=@TEMP@

* fine code for the target at the corner's temperature, from the points above
let slope = (fits[3] - fits[2]) / 512
let mid = fits[4]
let cold = fits[5]
let hot = fits[6]
let here = mid
if @TEMP@ < 0
  let here = cold
end
if @TEMP@ > 100
  let here = hot
end
let code = floor(512 + (@TARGET@ - here) / (slope * here / mid) + 0.5)
if code < 0
  let code = 0
end
if code > 1023
  let code = 1023
end
echo "fine_chosen = $&code"
let fine = code
@SET_FINE@

* phase response: both pulses on, the ring free, then one falling reference edge a run
alter vmode dc = 1
alter vinject dc = @VDD@
@RESPONSE@

* held: awake at the same codes, injection off
alter vmode dc = 0
alter vinject dc = 0
alter vedge_at dc = 1
tran 25p 30n 0 25p
wrdata held.txt v(ph0) v(vring)

* wake: sleep released at 5 ns with the codes held, until well after the fine DAC's bypass lets go
alter vwake dc = 1
tran 25p 165n 0 25p
wrdata wake.txt v(ph0) v(sleep) v(xdac.wake)
rusage tranpoints
.endc
.end}]
    return [join $lines \n]
}

# control lines of the response runs: the free ring, then one run for each edge, each long enough for the
# ring to settle after the pulses and give response_cycles crossings
proc fit::response_control {period} {
    variable response_settle
    variable response_cycles
    set edges [response_edges $period]
    set tail [expr {($response_settle + $response_cycles + 0.5) * $period}]
    set lines [list "alter vedge_at dc = 1" "tran 20p [expr {[lindex $edges end] + $tail + $period}] 0 20p" \
                   "wrdata response_free.txt v(ph0)"]
    set index 0
    foreach edge $edges {
        lappend lines "alter vedge_at dc = $edge" "tran 20p [expr {$edge + $tail}] 0 20p" "wrdata response_$index.txt v(ph0)"
        incr index
    }
    return [join $lines \n]
}

# the tuning law from the points: f = f_band0 (1 + fine_span fine/1023) / (1 + band_slope band)
# (1 + temp_linear dT + temp_square dT^2), dT from 27 C. Points 0 to 3 are at the corner's temperature,
# 4 to 6 at 27, -40 and 125 C, all at fine 512 unless named.
proc fit::tuning {values band corner_temperature} {
    if {[llength $values] != 7} {
        error "the tuning run gave [llength $values] points, not 7"
    }
    foreach value $values {
        if {![is_number $value] || $value <= 0} {
            error "a tuning point failed: [join $values {, }] MHz"
        }
    }
    lassign $values band0 band16 low high mid cold hot
    set ratio [expr {double($high) / $low}]
    set span [expr {($ratio - 1) / (768 / 1023.0 - $ratio * 256 / 1023.0)}]
    if {$span <= 0} {
        error "the fine code does not raise the frequency: $low MHz at 256, $high MHz at 768"
    }
    set gain [expr {1 + $span * 512 / 1023.0}]

    # 1/f is linear in the band code: a line through bands 0, 16 and the chosen one at the corner
    set bands [list 0 16 $band]
    set inverse [lmap f [list $band0 $band16 [expr {($low + $high) / 2.0}]] {expr {1.0 / $f}}]
    lassign [line $bands $inverse] intercept slope
    set f_corner [expr {1e6 / ($intercept * $gain)}]
    set band_slope [expr {$slope / $intercept}]

    # temperature: a quadratic through -40, 27 and 125 C at the chosen band
    set cold_ratio [expr {double($cold) / $mid - 1}]
    set hot_ratio [expr {double($hot) / $mid - 1}]
    set temp_square [expr {($hot_ratio / 98.0 - $cold_ratio / -67.0) / (98.0 + 67.0)}]
    set temp_linear [expr {$hot_ratio / 98.0 - $temp_square * 98.0}]
    set shift [expr {$corner_temperature - 27.0}]
    set f_band0 [expr {$f_corner / (1 + $temp_linear * $shift + $temp_square * $shift * $shift)}]
    return [dict create f_band0 $f_band0 band_slope $band_slope fine_span $span \
                temp_linear $temp_linear temp_square $temp_square]
}

# least-squares line through points, as {intercept slope}
proc fit::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line needs two points or more, with as many x as y"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "a line needs two different x"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    return [list [expr {($sy - $slope * $sx) / $count}] $slope]
}

# the model frequency (Hz) for codes and temperature
proc fit::frequency {law band fine temperature} {
    dict with law {}
    set shift [expr {$temperature - 27.0}]
    return [expr {$f_band0 * (1 + $fine_span * $fine / 1023.0) / (1 + $band_slope * $band)
                  * (1 + $temp_linear * $shift + $temp_square * $shift * $shift)}]
}

# the band whose code for the target lies nearest mid scale, and that code, at a temperature
proc fit::codes {law target temperature} {
    set best {}
    for {set band 0} {$band < 32} {incr band} {
        set f0 [frequency $law $band 0 $temperature]
        set f1023 [frequency $law $band 1023 $temperature]
        set code [expr {1023.0 * ($target - $f0) / ($f1023 - $f0)}]
        if {$code >= 8 && $code <= 1015 && ($best eq "" || abs($code - 511.5) < abs([lindex $best 1] - 511.5))} {
            set best [list $band $code]
        }
    }
    if {$best eq ""} {
        error "no band reaches [format %.1f [expr {$target / 1e6}]] MHz at $temperature C inside the fine guard"
    }
    return $best
}

# a plain decimal number; nan and inf, which string is double takes, are refused
proc fit::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# columns of a wrdata file written with wr_singlescale and wr_vecnames, as a dict of lists
proc fit::read_columns {path} {
    if {![file exists $path]} {
        error "no $path"
    }
    set handle [open $path]
    set names [regexp -all -inline {\S+} [gets $handle]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count 0
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            close $handle
            error "$path: a row of [llength $fields] fields under [llength $names] names"
        }
        foreach name $names value $fields {
            if {![is_number $value]} {
                close $handle
                error "$path: '$value' under $name is not a number"
            }
            dict lappend columns $name $value
        }
        incr count
    }
    close $handle
    if {$count < 10} {
        error "$path holds $count rows"
    }
    return $columns
}

proc fit::rising {times values level} {
    set result {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$v0 < $level && $v1 >= $level} {
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return $result
}

# the ring's mean period from its crossings
proc fit::mean_period {crossings} {
    if {[llength $crossings] < 3} {
        error "[llength $crossings] ring crossings give no period"
    }
    return [expr {([lindex $crossings end] - [lindex $crossings 0]) / ([llength $crossings] - 1)}]
}

# one phase response sample from the free ring's crossings and those of a run with one edge: the ring's phase at
# the edge (cycles from the free ring's last rising crossing), and the phase that the pulses gave it (cycles,
# advance positive), the mean over the first crossings once the ring has settled, as {phase gained spread}
proc fit::response_sample {free run edge period} {
    variable response_settle
    variable response_cycles
    set last [lmap crossing $free {expr {$crossing <= $edge ? $crossing : [continue]}}]
    if {![llength $last] || $edge - [lindex $last end] > 1.2 * $period} {
        error "no ring crossing of the free run within a cycle before the edge at [format %.3f [expr {$edge * 1e9}]] ns"
    }
    set phase [expr {($edge - [lindex $last end]) / $period}]
    set phase [expr {$phase - floor($phase)}]

    set after [lmap crossing $run {expr {$crossing >= $edge + $response_settle * $period ? $crossing : [continue]}}]
    if {[llength $after] < $response_cycles} {
        error "the run with the edge at [format %.3f [expr {$edge * 1e9}]] ns has [llength $after] crossings after\
            it has settled, $response_cycles needed"
    }
    set shifts {}
    foreach crossing [lrange $after 0 $response_cycles-1] {
        set nearest ""
        foreach candidate $free {
            if {$nearest eq "" || abs($candidate - $crossing) < abs($nearest - $crossing)} {
                set nearest $candidate
            }
        }
        if {abs($nearest - $crossing) > 0.75 * $period} {
            error "the free run ends before the run with the edge at [format %.3f [expr {$edge * 1e9}]] ns"
        }
        set shift [expr {($nearest - $crossing) / $period}]
        if {[llength $shifts]} {
            set shift [expr {$shift - round($shift - [lindex $shifts 0])}]
        }
        lappend shifts $shift
    }
    set gained [expr {[tcl::mathop::+ {*}$shifts] / [llength $shifts]}]
    set spread [expr {[tcl::mathfunc::max {*}$shifts] - [tcl::mathfunc::min {*}$shifts]}]

    # the pulses act alike at both crossings of a stage, so a gain is known only within half a cycle
    set gained [expr {$gained - 0.5 * round(2 * $gained)}]
    return [list $phase $gained $spread]
}

# the samples of the response runs in a folder: response_free.txt and response_0.txt on, one for each edge
proc fit::response_read {folder edges level} {
    set columns [read_columns [file join $folder response_free.txt]]
    set free [rising [dict get $columns time] [dict get $columns v(ph0)] $level]
    set period [mean_period [lmap crossing $free {expr {$crossing > 1.5e-9 ? $crossing : [continue]}}]]
    set samples {}
    set spread 0.0
    set index 0
    foreach edge $edges {
        set columns [read_columns [file join $folder response_$index.txt]]
        set run [rising [dict get $columns time] [dict get $columns v(ph0)] $level]
        lassign [response_sample $free $run $edge $period] phase gained worst
        lappend samples [list $phase $gained]
        set spread [expr {max($spread, $worst)}]
        incr index
    }
    if {$spread > 0.03} {
        error "the ring's phase still moved by [format %.3f $spread] cycle over the crossings after an edge"
    }
    return [dict create samples $samples spread $spread period $period]
}

# the widest gap (cycles) between the samples' phases over the response's period of half a cycle; the fit needs
# eight samples or more and no gap over a fifth of the period
proc fit::coverage {samples} {
    if {[llength $samples] < 8} {
        error "[llength $samples] phase response samples, at least 8 needed"
    }
    set phases {}
    foreach sample $samples {
        if {[llength $sample] != 2 || ![is_number [lindex $sample 0]] || ![is_number [lindex $sample 1]]} {
            error "phase response sample '$sample' is not a phase and a gain"
        }
        set phase [expr {[lindex $sample 0] - 0.5 * floor(2 * [lindex $sample 0])}]
        lappend phases $phase
    }
    set phases [lsort -real $phases]
    set widest [expr {[lindex $phases 0] + 0.5 - [lindex $phases end]}]
    foreach x0 [lrange $phases 0 end-1] x1 [lrange $phases 1 end] {
        set widest [expr {max($widest, $x1 - $x0)}]
    }
    if {$widest > 0.1} {
        error "the phase response samples leave a gap of [format %.3f $widest] cycle, more than 0.1"
    }
    return $widest
}

# gained = offset - amplitude sawtooth(u), u = 4 pi (x - center): a response that repeats every half cycle, is bounded,
# and falls through a zero for any steepness within 1
proc fit::shape_value {shape x} {
    dict with shape {}
    return [expr {$offset - $amplitude * [sawtooth [expr {4 * acos(-1) * ($x - $center)}] $steepness]}]
}

# arg(1 + b e^iu) / b: sin u at b = 0, and toward b = 1 a straight fall through the zero with a return at u = pi,
# the reset of a ring that the pulses move most of the way to its lock point. Its slope stays even over the
# half cycle, so an offset moves the zero without bending the response about it.
proc fit::sawtooth {u steepness} {
    if {abs($steepness) < 1e-9} {
        return [expr {sin($u)}]
    }
    return [expr {atan2($steepness * sin($u), 1 + $steepness * cos($u)) / $steepness}]
}

# least squares of offset and amplitude at one center and steepness, as {error offset amplitude}
proc fit::shape_line {samples center steepness} {
    set four_pi [expr {4 * acos(-1)}]
    set zs {}
    set ys {}
    foreach sample $samples {
        lassign $sample x y
        lappend zs [expr {-[sawtooth [expr {$four_pi * ($x - $center)}] $steepness]}]
        lappend ys $y
    }
    set found [least_squares $zs $ys]
    if {![llength $found]} {
        return {}
    }
    lassign $found offset amplitude
    set error 0.0
    foreach z $zs y $ys {
        set error [expr {$error + ($y - $offset - $amplitude * $z) ** 2}]
    }
    return [list $error $offset $amplitude]
}

# A gain is known only within half a cycle and is read between -0.25 and 0.25, so a ring that lands about a
# quarter cycle away reads either sign from a rounding. A sample is turned to its other reading only when that
# lies within turn_margin of a quarter cycle and both neighbours in phase have its sign. A sample next to the
# reset has a neighbour of each sign and stays as read, because turning it moves the fitted reset and with it
# the pull about the lock point.
proc fit::turn {samples} {
    variable turn_margin
    set order [lsort -real -indices [lmap sample $samples {
        set x [lindex $sample 0]
        expr {$x - 0.5 * floor(2 * $x)}
    }]]
    set count [llength $order]
    set result $samples
    for {set rank 0} {$rank < $count} {incr rank} {
        set index [lindex $order $rank]
        set gain [lindex $samples $index 1]
        set other [expr {$gain >= 0 ? $gain - 0.5 : $gain + 0.5}]
        set before [lindex $samples [lindex $order [expr {($rank + $count - 1) % $count}]] 1]
        set after [lindex $samples [lindex $order [expr {($rank + 1) % $count}]] 1]
        if {abs($other) <= 0.25 + $turn_margin && $before * $other > 0 && $after * $other > 0} {
            lset result $index 1 $other
        }
    }
    return $result
}

# y = offset + amplitude z by least squares, as {offset amplitude}, or nothing when z does not vary
proc fit::least_squares {zs ys} {
    set count [llength $zs]
    set sz 0.0
    set szz 0.0
    set sy 0.0
    set szy 0.0
    foreach z $zs y $ys {
        set sz [expr {$sz + $z}]
        set szz [expr {$szz + $z * $z}]
        set sy [expr {$sy + $y}]
        set szy [expr {$szy + $z * $y}]
    }
    set denominator [expr {$count * $szz - $sz * $sz}]
    if {$denominator <= 1e-12} {
        return {}
    }
    set amplitude [expr {($count * $szy - $sz * $sy) / $denominator}]
    return [list [expr {($sy - $amplitude * $sz) / $count}] $amplitude]
}

# the shape fitted to the samples: a grid over center and steepness, then a finer one about the best, with
# offset and amplitude by least squares at each point. The samples must cover the period, and the fit must stay
# within half as much again as the largest sample and follow them within a quarter of it.
proc fit::shape {samples} {
    set gap [coverage $samples]
    set samples [turn $samples]
    set best [shape_search $samples [steps 0 0.0025 200] [steps -0.9 0.05 38] {}]
    if {![llength $best]} {
        error "the phase response samples fit no shape with a stable zero"
    }
    lassign $best - center steepness
    set centers [steps [expr {$center - 0.003}] 0.0002 31]
    set steepnesses [lmap value [steps [expr {$steepness - 0.05}] 0.005 21] {expr {min(max($value, -0.95), 0.95)}}]
    lassign [shape_search $samples $centers $steepnesses $best] error center steepness offset amplitude
    set shape [dict create offset $offset amplitude $amplitude steepness $steepness \
                   center [expr {$center - 0.5 * floor(2 * $center)}]]

    set residual [expr {sqrt($error / [llength $samples])}]
    set largest 0.0
    foreach sample $samples {
        set largest [expr {max($largest, abs([lindex $sample 1]))}]
    }
    set peak 0.0
    for {set step 0} {$step < 2000} {incr step} {
        set peak [expr {max($peak, abs([shape_value $shape [expr {0.5 * $step / 2000}]]))}]
    }
    if {$peak > 1.5 * $largest + 0.005} {
        error "the fitted phase response reaches [format %.3f $peak] cycle between samples of at most [format %.3f $largest]"
    }
    if {$residual > 0.25 * $largest + 0.003} {
        error "the fitted phase response misses the samples by [format %.4f $residual] cycle rms, against samples of at\
            most [format %.3f $largest]"
    }
    return [dict merge $shape [dict create residual $residual gap $gap peak $peak]]
}

proc fit::steps {first step count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$first + $index * $step}]
    }
    return $values
}

proc fit::shape_search {samples centers steepnesses best} {
    foreach center $centers {
        foreach steepness $steepnesses {
            set found [shape_line $samples $center $steepness]
            if {[llength $found] && [lindex $found 2] > 0 && (![llength $best] || [lindex $found 0] < [lindex $best 0])} {
                set best [list [lindex $found 0] $center $steepness [lindex $found 1] [lindex $found 2]]
            }
        }
    }
    return $best
}

# the model's pull from the fitted shape: the stable zero (the gain falling through zero) becomes theta = 0 and
# the sign is turned, since the model subtracts the pull:
# pull(theta) = pull_offset + pull_sin1 sawtooth(v), v = 4 pi (theta + pull_shift)
proc fit::pull_terms {shape} {
    set steps 4000
    set zero ""
    set center [dict get $shape center]
    for {set step 0} {$step < $steps} {incr step} {
        set x0 [expr {$center - 0.25 + 0.5 * $step / $steps}]
        set x1 [expr {$center - 0.25 + 0.5 * ($step + 1) / $steps}]
        set g0 [shape_value $shape $x0]
        set g1 [shape_value $shape $x1]
        if {$g0 > 0 && $g1 <= 0} {
            set zero [expr {$x0 + ($x1 - $x0) * $g0 / ($g0 - $g1)}]
            break
        }
    }
    if {$zero eq ""} {
        error "the phase response has no stable zero: the injection holds no lock point"
    }
    return [dict create phase_zero [expr {$zero - 0.5 * floor(2 * $zero)}] \
                pull_offset [expr {-[dict get $shape offset]}] pull_sin1 [dict get $shape amplitude] \
                pull_steepness [dict get $shape steepness] pull_shift [expr {$zero - $center}]]
}

# the model's pull at a phase (ring cycles), as the Verilog-A ring computes it
proc fit::pull_value {pull theta} {
    set v [expr {4 * acos(-1) * ($theta + [dict get $pull pull_shift])}]
    return [expr {[dict get $pull pull_offset] + [dict get $pull pull_sin1] * [sawtooth $v [dict get $pull pull_steepness]]}]
}

# lock range (%) at a ratio from the pull: the smaller of the largest pull and the largest push, over N
proc fit::lock_range {pull ratio} {
    set most -1e9
    set least 1e9
    for {set step 0} {$step < 2000} {incr step} {
        set value [pull_value $pull [expr {0.5 * $step / 2000}]]
        set most [expr {max($most, $value)}]
        set least [expr {min($least, $value)}]
    }
    return [expr {100.0 * min($most, -$least) / $ratio}]
}

# the wake curve from ph0 after sleep falls at released, against the ring's held frequency at the same codes.
# The fast part is a ratio to the end frequency (the mean of the last ten cycles): no ring before wake_delay, where
# the cycles become regular (each shorter than twice the end period), then 1 + wake_step exp(-(t - wake_delay) /
# wake_tau), from a line through the log of the error where it lies between 0.3% and 30%. The end frequency's
# offset from the held one is left by the fine DAC's bypass, which lets go at release, and it decays with the
# filter's time constant offset_tau; wake_offset is its size at release.
proc fit::wake {crossings released held release offset_tau} {
    foreach {name value} [list "held frequency" $held "release time" $release "filter time constant" $offset_tau] {
        if {![is_number $value] || $value <= 0} {
            error "the wake fit needs a positive $name, not \"$value\""
        }
    }
    if {$release <= $released} {
        error "the fine DAC's bypass lets go before the wake"
    }
    set crossings [lmap crossing $crossings {expr {$crossing > $released ? $crossing : [continue]}}]
    if {[llength $crossings] < 30} {
        error "the ring made [llength $crossings] cycles after wake, 30 needed"
    }
    set times {}
    set rates {}
    foreach t0 [lrange $crossings 0 end-1] t1 [lrange $crossings 1 end] {
        lappend times [expr {($t0 + $t1) / 2 - $released}]
        lappend rates [expr {1.0 / ($t1 - $t0)}]
    }
    set final 0.0
    foreach rate [lrange $rates end-9 end] {
        set final [expr {$final + $rate / 10.0}]
    }
    if {[lindex $crossings end-10] <= $release} {
        error "the wake run's last ten cycles begin before the fine DAC's bypass lets go"
    }
    set ratios [lmap rate $rates {expr {$rate / $final}}]
    set xs {}
    set ys {}
    set signs 0
    foreach time $times ratio $ratios {
        set error [expr {$ratio - 1}]
        if {abs($error) >= 0.003 && abs($error) <= 0.3} {
            lappend xs $time
            lappend ys [expr {log(abs($error))}]
            incr signs [expr {$error > 0 ? 1 : -1}]
        }
    }
    if {[llength $xs] < 3} {
        error "the wake has [llength $xs] cycles between 0.3% and 30% from its end frequency, 3 needed"
    }
    lassign [line $xs $ys] intercept slope
    if {$slope >= 0} {
        error "the ring's frequency after wake does not settle"
    }
    set tau [expr {-1.0 / $slope}]
    set start [lindex $crossings 0]
    foreach t0 [lrange $crossings 0 end-1] t1 [lrange $crossings 1 end] {
        if {($t1 - $t0) * $final > 2} {
            set start $t1
        }
    }
    set start [expr {$start - $released}]
    set step [expr {($signs > 0 ? 1 : -1) * exp($intercept + $slope * $start)}]

    # the offset at the end, taken back to the release along the filter's decay
    set end_time [expr {([lindex $crossings end-10] + [lindex $crossings end]) / 2.0}]
    set end_offset [expr {$final / $held - 1}]
    set offset [expr {$end_offset * exp(($end_time - $release) / $offset_tau)}]
    return [dict create wake_delay $start wake_step $step wake_tau $tau \
                wake_offset $offset wake_release [expr {$release - $released}] wake_offset_tau $offset_tau \
                wake_settle_ns [expr {[settle_time $times $ratios 0.003] * 1e9}] wake_end_mhz [expr {$final / 1e6}] \
                wake_end_offset_pct [expr {100.0 * $end_offset}] wake_offset_pct [expr {100.0 * $offset}]]
}

# the ring's frequency from its crossings between two times
proc fit::held_frequency {crossings from to} {
    set inside [lmap crossing $crossings {expr {$crossing >= $from && $crossing <= $to ? $crossing : [continue]}}]
    if {[llength $inside] < 8} {
        error "the held run gave [llength $inside] ring cycles between [format %.1f [expr {$from * 1e9}]] and\
            [format %.1f [expr {$to * 1e9}]] ns, 8 needed"
    }
    return [expr {1.0 / [mean_period $inside]}]
}

# a waveform's time average between two times, by trapezoids over its samples there
proc fit::mean_between {times values from to} {
    set area 0.0
    set span 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t0 >= $from && $t1 <= $to} {
            set area [expr {$area + ($v0 + $v1) * ($t1 - $t0) / 2.0}]
            set span [expr {$span + $t1 - $t0}]
        }
    }
    if {$span < 0.5 * ($to - $from)} {
        error "the waveform covers [format %.1f [expr {$span * 1e9}]] ns of the [format %.1f [expr {($to - $from) * 1e9}]] ns to average"
    }
    return [expr {$area / $span}]
}

# the first time after a start at which a waveform falls through a level
proc fit::first_fall {times values level after} {
    foreach time [rising $times [lmap value $values {expr {-$value}}] [expr {-$level}]] {
        if {$time > $after} {
            return $time
        }
    }
    error "the waveform never falls through $level after [format %.1f [expr {$after * 1e9}]] ns"
}

# bias and fine DAC awake at a fine code, their output held at the ring's mean supply, and a step of current into
# vbn through a kit resistor at step_at: pbase follows the step at once and pfilter with the filter's time constant
proc fit::filter_deck {fine volt} {
    variable vdd
    variable header
    variable netlist
    variable filter_step_at
    variable filter_stop
    set lines [list "isovane model: fine DAC filter" ".include \"$header\"" ".include \"$netlist\"" \
                   "vsupply vdd 0 $vdd" "vsleep sleep 0 0" "vout vring 0 $volt" \
                   "vstep step_source 0 pwl(0 0 $filter_step_at 0 [expr {$filter_step_at + 1e-9}] 0.5)" \
                   "xstep step_source vbn 0 sky130_fd_pr__res_xhigh_po_0p35 l=70 mult=1 m=1" \
                   "xbias vdd 0 sleep vbn bias" \
                   "xdac vdd 0 vbn sleep fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vring fine_dac"]
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend lines "vfine$bit fine$bit 0 [expr {(($fine >> $bit) & 1) * $vdd}]"
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran 1n $filter_stop 0 10n" "wrdata filter.txt v(xdac.pfilter) v(xdac.pbase)" "rusage tranpoints" ".endc" ".end"
    return [join $lines \n]
}

# the filter's time constant from pfilter - pbase after the step: a line through its log from one to six
# tenths of the run after the step, where it must keep one sign
proc fit::filter_tau {times differences step_at stop} {
    set span [expr {$stop - $step_at}]
    set xs {}
    set ys {}
    set signs 0
    foreach time $times difference $differences {
        if {$time >= $step_at + 0.1 * $span && $time <= $step_at + 0.6 * $span} {
            if {abs($difference) < 1e-6} {
                error "pfilter is within 1 uV of pbase [format %.2f [expr {($time - $step_at) * 1e6}]] us after the step"
            }
            lappend xs $time
            lappend ys [expr {log(abs($difference))}]
            incr signs [expr {$difference > 0 ? 1 : -1}]
        }
    }
    if {[llength $xs] < 10} {
        error "the filter run has [llength $xs] points to fit, 10 needed"
    }
    if {abs($signs) != [llength $xs]} {
        error "pfilter crosses pbase after the step"
    }
    lassign [line $xs $ys] intercept slope
    if {$slope >= 0} {
        error "pfilter does not approach pbase after the step"
    }
    return [expr {-1.0 / $slope}]
}

# the time after which the ratio stays within the share of 1, interpolated, or the first sample's time
proc fit::settle_time {times ratios share} {
    set last -1
    set index 0
    foreach ratio $ratios {
        if {abs($ratio - 1) > $share} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return [lindex $times 0]
    }
    if {$last + 1 >= [llength $times]} {
        error "the ring's frequency never settles within [expr {100 * $share}]% of its end value"
    }
    set t0 [lindex $times $last]
    set t1 [lindex $times $last+1]
    set e0 [expr {abs([lindex $ratios $last] - 1)}]
    set e1 [expr {abs([lindex $ratios $last+1] - 1)}]
    if {$e0 == $e1} {
        return $t1
    }
    return [expr {$t0 + ($e0 - $share) * ($t1 - $t0) / ($e0 - $e1)}]
}

# the fit run at a corner and the model's parameters from it, with the fit's figures for the log.
# header, netlist, top, vdd and temperature must be set first.
proc fit::corner {folder corner_temperature} {
    variable vdd
    variable target
    set run [model::ngspice $folder fits [deck]]
    set log [dict get $run log]
    set found [model::values $log]
    model::require $found {band_chosen fine_chosen} "the fit run"
    set replica [figures::named $log point_replica_ps]
    set periods [figures::named $log point_period_ps]
    set law [tuning [figures::named $log point_mhz] [dict get $found band_chosen] $corner_temperature]
    set figures [dict create]
    dict for {name value} $law {
        dict set figures fit_$name $value
    }
    dict set figures fit_band800 [dict get $found band_chosen]
    dict set figures fit_fine800 [dict get $found fine_chosen]

    set response [response_read $folder [response_edges [expr {1.0 / $target}]] [expr {$vdd / 2}]]
    set shape [shape [dict get $response samples]]
    set pull [pull_terms $shape]
    foreach sample [dict get $response samples] {
        lassign $sample phase gained
        puts "fit_response_sample: [format %.4f $phase] [format %.4f $gained]"
    }
    dict for {name value} $pull {
        dict set figures fit_$name $value
    }
    dict set figures fit_pull_residual [dict get $shape residual]
    dict set figures fit_pull_gap [dict get $shape gap]
    dict set figures fit_response_spread [dict get $response spread]
    dict set figures lock_range_pct [lock_range $pull 8]
    dict unset pull phase_zero

    # the held frequency at the wake's codes, and the filter's time constant at the ring's mean supply there
    set columns [read_columns [file join $folder held.txt]]
    set held [held_frequency [rising [dict get $columns time] [dict get $columns v(ph0)] [expr {$vdd / 2}]] 12e-9 30e-9]
    dict set figures fit_held_mhz [expr {$held / 1e6}]
    set volt [mean_between [dict get $columns time] [dict get $columns v(vring)] 12e-9 30e-9]
    variable filter_step_at
    variable filter_stop
    set filter [model::ngspice $folder filter [filter_deck [dict get $found fine_chosen] $volt]]
    set filter_columns [read_columns [file join $folder filter.txt]]
    set offset_tau [filter_tau [dict get $filter_columns time] [lmap high [dict get $filter_columns v(xdac.pfilter)] \
        low [dict get $filter_columns v(xdac.pbase)] {expr {$high - $low}}] $filter_step_at $filter_stop]
    dict set figures fit_filter_tau_us [expr {$offset_tau * 1e6}]

    # a ring that does not settle after wake leaves the model without a wake curve, and the standby run is skipped
    set columns [read_columns [file join $folder wake.txt]]
    set release [first_fall [dict get $columns time] [dict get $columns v(xdac.wake)] [expr {$vdd / 2}] 5.05e-9]
    set wake_problem ""
    if {[catch {wake [rising [dict get $columns time] [dict get $columns v(ph0)] [expr {$vdd / 2}]] 5.05e-9 \
                    $held $release $offset_tau} wake]} {
        set wake_problem $wake
        set wake {}
    }
    dict for {name value} $wake {
        dict set figures fit_$name $value
    }

    # replica a against a ring stage at 27, -40 and 125 C (points 4 to 6); the detector's zero is put at
    # det_trim 16 at 27 C, and the trim is det_delay's weighted load at the model's tt unit
    if {[llength $replica] != 7 || [llength $periods] != 7} {
        error "the fit run printed [llength $replica] replica delays and [llength $periods] periods, not 7"
    }
    set lags [lmap delay [lrange $replica 4 6] period [lrange $periods 4 6] {expr {($delay - $period / 6.0) * 1e-12}}]
    lassign [line {27 -40 125} $lags] lag_intercept lag_slope
    dict set figures fit_skew_slope_ps_per_c [expr {-$lag_slope * 1e12}]
    set parameters [dict merge $law $pull [dict filter $wake key wake_delay wake_step wake_tau wake_offset wake_release wake_offset_tau] \
        [model::trim_parameters] [dict create skew_slope [expr {-$lag_slope}]]]
    return [dict create law $law parameters $parameters figures $figures \
                cpu [expr {[dict get $run cpu] + [dict get $filter cpu]}] wake_problem $wake_problem]
}
