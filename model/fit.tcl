namespace eval fit {
    variable vdd 1.8
    variable temperature 27
    variable header ""
    variable netlist ""
    variable top ""
    variable folder ""
    variable fref 100e6
    variable target 800e6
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

# reference edges of the phase response run: eight single edges, each gap a whole number of ring periods
# and a sixteenth more than the last, so the edges fall across half a ring period
proc fit::response_edges {period} {
    set edges {}
    set time 4e-9
    for {set index 1} {$index <= 8} {incr index} {
        lappend edges $time
        set time [expr {$time + (6 + $index / 16.0) * $period}]
    }
    return $edges
}

# ring with its bias, DAC, buffers and loads, the reference buffer and the injection path, as in the analog top.
# One ngspice process: the tuning points, the phase response run, then the wake run.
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

    # reference: a 100 MHz clock, or the single edges of the phase response run
    set pwl {0 0}
    foreach edge [response_edges $ring_period] {
        lappend pwl [expr {$edge - 75e-12}] 0 [expr {$edge + 75e-12}] $vdd [expr {$edge + 3e-9}] $vdd [expr {$edge + 3.15e-9}] 0
    }
    lappend lines "vsupply vdd 0 $vdd" \
        "vclock clock_source 0 pulse(0 $vdd 4n 150p 150p [expr {$period / 2 - 150e-12}] $period)" \
        "vedges edge_source 0 pwl([join $pwl])" \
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

    set edges [response_edges $ring_period]
    set response_stop [expr {[lindex $edges end] + 8 * $ring_period}]
    set target_mhz [expr {$target / 1e6}]
    lappend lines [string map [list @HALF@ $half @TARGET@ $target_mhz @TEMP@ $temperature @RESPONSE_STOP@ $response_stop \
        @SET_BAND@ [code_setter band 5] @SET_FINE@ [code_setter fine 10] @VDD@ $vdd] {
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* a tuning point: the period over two ring cycles after one settles, replica a's delay at the second edge;
* a failed measure keeps its last value, so each is cleared first and a zero frequency marks a failure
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
  tran 20p 9n 0 20p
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

* phase response: single reference edges with both pulses on
alter vmode dc = 1
alter vinject dc = @VDD@
tran 20p @RESPONSE_STOP@ 0 20p
wrdata response.txt v(ph0) v(ref_in)

* wake: sleep released at 5 ns with the codes held, injection off
alter vmode dc = 0
alter vinject dc = 0
alter vwake dc = 1
tran 20p 140n 0 20p
wrdata wake.txt v(ph0) v(sleep)
rusage tranpoints
.endc
.end}]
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

# the mean of the crossings' offsets from a grid of period T, and the grid's origin, from crossings in a window
proc fit::grid_origin {crossings period} {
    set origin [lindex $crossings 0]
    set sum 0.0
    foreach crossing $crossings {
        set cycles [expr {round(($crossing - $origin) / $period)}]
        set sum [expr {$sum + $crossing - $cycles * $period}]
    }
    return [expr {$sum / [llength $crossings]}]
}

# phase response samples: for each reference edge, the ring's phase there (cycles, any origin) and the phase
# it gained from the pulses (cycles, advance positive, within a quarter cycle), from ph0's rising crossings
proc fit::response_samples {crossings edges period} {
    set samples {}
    set count [llength $edges]
    for {set index 0} {$index < $count} {incr index} {
        set edge [lindex $edges $index]
        set start [expr {$index == 0 ? 1.5e-9 : [lindex $edges $index-1] + 3 * $period}]
        set stop [expr {$index + 1 < $count ? [lindex $edges $index+1] + 0.3e-9 : 1}]
        set before [lmap crossing $crossings {expr {$crossing > $start && $crossing <= $edge + 0.3e-9 ? $crossing : [continue]}}]
        set after [lmap crossing $crossings {expr {$crossing >= $edge + 2.5 * $period && $crossing <= $stop ? $crossing : [continue]}}]
        if {[llength $before] < 2 || [llength $after] < 2} {
            error "edge [expr {$index + 1}] at [format %.3f [expr {$edge * 1e9}]] ns has [llength $before] ring crossings before it and [llength $after] after"
        }
        set old [grid_origin $before $period]
        set new [grid_origin $after $period]
        set cycles [expr {round(($new - $old) / $period)}]
        set gained [expr {($old + $cycles * $period - $new) / $period}]

        # the pulses act alike at both crossings of a stage, so a gain is known only within half a cycle
        set gained [expr {$gained - 0.5 * round(2 * $gained)}]
        set phase [expr {($edge - $old) / $period}]
        set phase [expr {$phase - floor($phase)}]
        lappend samples [list $phase $gained]
    }
    return $samples
}

# least squares of gained = c0 + a1 sin(4 pi x) + b1 cos(4 pi x) + a2 sin(8 pi x) + b2 cos(8 pi x)
proc fit::harmonics {samples} {
    if {[llength $samples] < 5} {
        error "[llength $samples] phase response samples, at least 5 needed"
    }
    set size 5
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    set pi [expr {acos(-1)}]
    foreach sample $samples {
        lassign $sample x y
        set row [list 1.0 [expr {sin(4 * $pi * $x)}] [expr {cos(4 * $pi * $x)}] [expr {sin(8 * $pi * $x)}] [expr {cos(8 * $pi * $x)}]]
        for {set i 0} {$i < $size} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $row $i] * $y}]
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    return [solve $normal $right]
}

# Gaussian elimination with partial pivoting
proc fit::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "the phase response samples do not fix the fit (they bunch at too few phases)"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

proc fit::gained {terms x} {
    lassign $terms c0 a1 b1 a2 b2
    set pi [expr {acos(-1)}]
    return [expr {$c0 + $a1 * sin(4 * $pi * $x) + $b1 * cos(4 * $pi * $x) + $a2 * sin(8 * $pi * $x) + $b2 * cos(8 * $pi * $x)}]
}

# the model's pull terms: the gain's stable zero (falling through zero) becomes theta = 0 and the sign is turned,
# since the model subtracts the pull
proc fit::pull_terms {terms} {
    set zero ""
    set steps 2000
    for {set step 0} {$step < $steps} {incr step} {
        set x0 [expr {0.5 * $step / $steps}]
        set x1 [expr {0.5 * ($step + 1) / $steps}]
        set g0 [gained $terms $x0]
        set g1 [gained $terms $x1]
        if {$g0 > 0 && $g1 <= 0} {
            set zero [expr {$x0 + 0.5 / $steps * $g0 / ($g0 - $g1)}]
            break
        }
    }
    if {$zero eq ""} {
        error "the phase response has no stable zero: the injection holds no lock point"
    }
    lassign $terms c0 a1 b1 a2 b2
    set pi [expr {acos(-1)}]
    set alpha [expr {4 * $pi * $zero}]
    set result [dict create phase_zero $zero pull_offset [expr {-$c0}] \
                    pull_sin1 [expr {-($a1 * cos($alpha) - $b1 * sin($alpha))}] \
                    pull_cos1 [expr {-($a1 * sin($alpha) + $b1 * cos($alpha))}] \
                    pull_sin2 [expr {-($a2 * cos(2 * $alpha) - $b2 * sin(2 * $alpha))}] \
                    pull_cos2 [expr {-($a2 * sin(2 * $alpha) + $b2 * cos(2 * $alpha))}]]
    return $result
}

# lock range (%) at a ratio from the pull: the smaller of the largest pull and the largest push, over N
proc fit::lock_range {pull ratio} {
    set terms [list [expr {-[dict get $pull pull_offset]}] [expr {-[dict get $pull pull_sin1]}] \
                   [expr {-[dict get $pull pull_cos1]}] [expr {-[dict get $pull pull_sin2]}] [expr {-[dict get $pull pull_cos2]}]]
    set most -1e9
    set least 1e9
    for {set step 0} {$step < 1000} {incr step} {
        set value [expr {-[gained $terms [expr {0.5 * $step / 1000}]]}]
        set most [expr {max($most, $value)}]
        set least [expr {min($least, $value)}]
    }
    return [expr {100.0 * min($most, -$least) / $ratio}]
}

# the wake curve from ph0 after sleep falls at the given time, as a ratio to the end frequency (the mean of the
# last ten cycles): no ring before wake_delay, where the cycles become regular (each shorter than twice the end
# period), then 1 + wake_step exp(-(t - wake_delay) / wake_tau), from a line through the log of the error
# where it lies between 0.3% and 30%
proc fit::wake {crossings released} {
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
    return [dict create wake_delay $start wake_step $step wake_tau $tau \
                wake_settle_ns [expr {[settle_time $times $ratios 0.003] * 1e9}] wake_end_mhz [expr {$final / 1e6}]]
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

    set columns [read_columns [file join $folder response.txt]]
    set ring_period [expr {1.0 / $target}]
    set crossings [rising [dict get $columns time] [dict get $columns v(ph0)] [expr {$vdd / 2}]]
    set pull [pull_terms [harmonics [response_samples $crossings [response_edges $ring_period] $ring_period]]]
    dict for {name value} $pull {
        dict set figures fit_$name $value
    }
    dict set figures lock_range_pct [lock_range $pull 8]
    dict unset pull phase_zero

    # a ring that does not settle after wake leaves the model without a wake curve, and the standby run is skipped
    set columns [read_columns [file join $folder wake.txt]]
    set wake_problem ""
    if {[catch {wake [rising [dict get $columns time] [dict get $columns v(ph0)] [expr {$vdd / 2}]] 5.05e-9} wake]} {
        set wake_problem $wake
        set wake {}
    }
    dict for {name value} $wake {
        dict set figures fit_$name $value
    }

    # replica a against a ring stage at 27, -40 and 125 C (points 4 to 6); the detector's zero is put at
    # det_trim 16 at 27 C, and the trim step is the architecture's 5 ps
    if {[llength $replica] != 7 || [llength $periods] != 7} {
        error "the fit run printed [llength $replica] replica delays and [llength $periods] periods, not 7"
    }
    set lags [lmap delay [lrange $replica 4 6] period [lrange $periods 4 6] {expr {($delay - $period / 6.0) * 1e-12}}]
    lassign [line {27 -40 125} $lags] lag_intercept lag_slope
    set trim_step 5e-12
    dict set figures fit_skew_slope_ps_per_c [expr {-$lag_slope * 1e12}]
    set parameters [dict merge $law $pull [dict filter $wake key wake_delay wake_step wake_tau] \
        [dict create skew_slope [expr {-$lag_slope}] skew_trim_step $trim_step skew_offset [expr {-16 * $trim_step}]]]
    return [dict create law $law parameters $parameters figures $figures cpu [dict get $run cpu] wake_problem $wake_problem]
}
