if {[namespace which model::circuit_trim_weights] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] model model.tcl]
}

namespace eval skew {
    variable fref 100e6
    variable trim_bits 5
    # det_delay's trim loads in units, bit 0 first, from its schematic as the model reads them
    variable trim_weights [model::circuit_trim_weights [file join $model::circuits det_delay.spice]]
    # det_delay alone is timed at these codes during the tuning runs; 31 checks that the steps add up
    variable table_codes {0 1 2 4 8 16 31}
    variable start_code 16
    variable first_edge 3e-9
}

# the trim search as the sequencer runs it: one bit at a time from the top, a bit kept while the detector
# clock still comes first (early = 0); the result and the code above it decide both ways
proc skew::search {early_of} {
    variable trim_bits
    set code 0
    set visited {}
    for {set bit [expr {$trim_bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set early [{*}$early_of $trial]
        if {$early ni {0 1}} {
            error "skew::search: decision for code $trial is \"$early\", not 0 or 1"
        }
        lappend visited $trial $early
        if {!$early} {
            set code $trial
        }
    }
    return [dict create code $code visited $visited]
}

# load of a trim code in units
proc skew::units {code} {
    variable trim_bits
    variable trim_weights
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $trim_bits)} {
        error "skew::units: code \"$code\" is outside 0 to [expr {(1 << $trim_bits) - 1}]"
    }
    set total 0
    for {set bit 0} {$bit < $trim_bits} {incr bit} {
        if {$code & (1 << $bit)} {
            incr total [lindex $trim_weights $bit]
        }
    }
    return $total
}

# straight line through the codes timed alone against their load in units: the delay is linear in the load,
# and a fit over seven codes averages the timing scatter of single runs (about 2 ps)
proc skew::fit {table} {
    variable trim_bits
    if {[dict size $table] < 3} {
        error "skew::fit: the trim table has [dict size $table] codes, at least 3 needed"
    }
    set count 0
    set sum_load 0.0
    set sum_delay 0.0
    dict for {code delay} $table {
        if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $trim_bits)} {
            error "skew::fit: code \"$code\" is outside 0 to [expr {(1 << $trim_bits) - 1}]"
        }
        if {![string is double -strict $delay]} {
            error "skew::fit: the delay at code $code is \"$delay\""
        }
        incr count
        set sum_load [expr {$sum_load + [units $code]}]
        set sum_delay [expr {$sum_delay + $delay}]
    }
    set mean_load [expr {$sum_load / $count}]
    set mean_delay [expr {$sum_delay / $count}]
    set covariance 0.0
    set variance 0.0
    dict for {code delay} $table {
        set load [units $code]
        set covariance [expr {$covariance + ($load - $mean_load) * ($delay - $mean_delay)}]
        set variance [expr {$variance + ($load - $mean_load) ** 2}]
    }
    if {$variance == 0} {
        error "skew::fit: the trim table holds one code only"
    }
    set step [expr {$covariance / $variance}]
    set intercept [expr {$mean_delay - $step * $mean_load}]
    set residual 0.0
    dict for {code delay} $table {
        set residual [expr {max($residual, abs($delay - $intercept - $step * [units $code]))}]
    }
    return [dict create step $step intercept $intercept residual $residual]
}

# skew at a code from the skew of the locked run at its own code; positive when the detector clock is late
proc skew::skew_at {table measured_code measured_skew code} {
    return [expr {$measured_skew + [dict get [fit $table] step] * ([units $code] - [units $measured_code])}]
}

# the larger change of two, with its sign
proc skew::larger_change {reference first second} {
    set a [expr {$first - $reference}]
    set b [expr {$second - $reference}]
    return [expr {abs($a) >= abs($b) ? $a : $b}]
}

proc skew::bits {name count value_expression} {
    set lines {}
    for {set bit 0} {$bit < $count} {incr bit} {
        set low [expr {1 << $bit}]
        lappend lines "v$name$bit $name$bit 0 \{vsupply*(floor($value_expression/$low)-2*floor($value_expression/[expr {2 * $low}]))\}"
    }
    return $lines
}

# one corner's deck: the analog top at zero detuning, and det_delay alone for the trim table
proc skew::deck {header netlist top vdd temp cases} {
    variable first_edge
    variable table_codes
    variable start_code
    variable fref
    set period [expr {1.0 / $fref}]
    set edge 150e-12
    set lines [list "skew bench: detector clock against the divided edge" ".include \"$header\"" \
                   ".include \"$netlist\"" ".include \"$top\""]
    if {$temp ne ""} {
        lappend lines ".temp $temp"
    }
    lappend lines ".option noinit" ".param vsupply=$vdd band=16 fine=512 trim=$start_code table=0 inject=0 sel0=0 sel1=1" \
        ".param tref=3e-9 talign=1 tstop=14e-9"
    lappend lines "vsupply vdd 0 $vdd" \
        "vref ref_source 0 pulse(0 $vdd \{tref\} $edge $edge [expr {$period / 2 - $edge}] $period)" \
        "rref ref_source ref_in 50" \
        "xdut vdd 0 ref_in ph0 ph1 ph2 ph3 ph4 ph5 band0 band1 band2 band3 band4" \
        "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 inj_en inj2_en div_sel0 div_sel1 div_invert" \
        "+ div_align det_trim0 det_trim1 det_trim2 det_trim3 det_trim4 sleep rst_n ref_clk div_out early pol isovane" \
        "cph0 ph0 0 20f" "cph1 ph1 0 20f" "cph2 ph2 0 20f" "cph3 ph3 0 20f" "cph4 ph4 0 20f" "cph5 ph5 0 20f" \
        "cref_clk ref_clk 0 20f" "cdiv_out div_out 0 5f" "cearly early 0 5f"
    lappend lines {*}[bits band 5 band] {*}[bits fine 10 fine] {*}[bits det_trim 5 trim]

    # logic pins: set through 500 ohm with real edges; div_invert follows pol as the logic sets it
    lappend lines "vinject inject_source 0 \{vsupply*inject\}" "rinject inject_source inj_en 500" \
        "rinject2 inject_source inj2_en 500" \
        "vsel0 div_sel0 0 \{vsupply*sel0\}" "vsel1 div_sel1 0 \{vsupply*sel1\}" "vsleep sleep 0 0" \
        "vreset reset_source 0 pwl(0 0 1n 0 1.1n $vdd)" "rreset reset_source rst_n 500" \
        "valign align_source 0 pulse(0 $vdd \{talign\} 100p 100p [expr {$period - 100e-12}] 1)" \
        "ralign align_source div_align 500" \
        "xmpolp div_invert pol vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26" \
        "xmpoln div_invert pol 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
        "cpol pol 0 3f" "cdiv_invert div_invert 0 3f"

    # det_delay alone on its own reference buffer, its inputs loaded as replica a's are
    lappend lines "ralone ref_source alone_in 50" \
        "xalone_ref vdd 0 alone_in 0 alone_clk_ref alone_p alone_n ref_buffer" \
        "calone_clk_ref alone_clk_ref 0 20f" "calone_p alone_p 0 60f" "calone_n alone_n 0 60f" \
        {*}[bits alone_trim 5 table] \
        "xalone vdd 0 alone_p alone_n 0 alone_trim0 alone_trim1 alone_trim2 alone_trim3 alone_trim4 alone_clk det_delay" \
        "calone_clk alone_clk 0 23f"

    # ring started in a state it cannot hold; the off band plates start where a long run leaves them
    lappend lines ".ic v(xdut.s1p)=0 v(xdut.s1n)=1.1 v(xdut.s2p)=1.1 v(xdut.s2n)=0 v(xdut.s3p)=0.55 v(xdut.s3n)=0.55"
    foreach {stage side level} {1 n 1.045 2 p 1.045 3 p 0.52 3 n 0.52} {
        lappend lines ".ic [join [lmap bit {0 1 2 3 4} {string cat "v(xdut.xring.xst$stage.xbk$side.m$bit)=$level"}]]"
    }

    # latches and dynamic nodes start in the state that sleep would leave them in, else the operating point
    # is not found: every flop's output stage reads q = 0 and the detector's latch holds early = 0
    set flops {xretime1 xretime2 xretime3 xflop1 xflop2 xflop3 xflop4}
    lappend lines ".ic [join [lmap flop $flops {string cat "v(xdut.xdiv.$flop.c)=$vdd"}]]"
    foreach det {xdut.xdet xalone} {
        lappend lines ".ic [join [lmap flop {xflop xload1 xload2 xload3 xload4 xload5} {string cat "v($det.$flop.c)=$vdd"}]]"
    }
    lappend lines ".ic v(xdut.xbbpd.q)=$vdd v(xdut.xbbpd.qb)=0"

    set half [expr {$vdd / 2.0}]
    lappend lines ".control" "set num_threads=1"
    set index 0
    foreach case $cases {
        dict with case {}
        set target_mhz [expr {$ratio * $fref / 1e6}]
        set ring [expr {1.0 / ($ratio * $fref)}]
        set tune_stop [expr {4e-9 + 5.5 * $ring}]
        set lock_stop [expr {$first_edge + 4.5 * $period + 6e-9}]
        lappend lines "echo \"case_$index = $name\"" \
            "alterparam sel0 = [expr {$ratio == 7}]" "alterparam sel1 = [expr {$ratio == 8}]" \
            "alterparam inject = 0" "alterparam talign = 1" "alterparam tref = 3e-9" "alterparam tstop = $tune_stop" \
            "alterparam trim = $start_code" "alterparam fine = 512"
        # band search at mid fine, five halvings of 32 bands, then two fine points; det_delay alone is
        # timed at one table code in each of these seven runs. Values that outlive a run are kept in
        # variables, because each run's vectors belong to its own plot.
        lappend lines "set low = 0" "set high = 31"
        foreach code $table_codes step {0 1 2 3 4 fine256 fine768} {
            lappend lines "alterparam table = $code"
            if {[string is integer $step]} {
                lappend lines "let middle = floor((\$low + \$high + 1) / 2)" "set middle = \"\$&middle\"" \
                    "alterparam band = \$middle"
            } else {
                lappend lines "alterparam band = \$low" "alterparam fine = [string range $step 4 end]"
            }
            # the band search times two periods, which the slowest band (370 MHz) fits; the fine points four
            set periods [expr {[string is integer $step] ? 2 : 4}]
            set stop [expr {[string is integer $step] ? 4e-9 + 3 * 2.7e-9 : $tune_stop}]
            lappend lines "reset" "tran 5p $stop 0 20p" \
                "meas tran first when v(ph0)=$half rise=1 td=4n" \
                "meas tran last when v(ph0)=$half rise=[expr {$periods + 1}] td=4n" \
                "let mhz = $periods / (last - first) / 1e6" \
                "meas tran alone_ref when v(alone_p)=$half fall=1" "meas tran alone_clk_rise when v(alone_clk)=$half rise=1 td=\$&alone_ref" \
                "let alone_delay = alone_clk_rise - alone_ref" "echo \"case_${index}_table_$code = \$&alone_delay\""
            if {[string is integer $step]} {
                lappend lines "echo \"case_${index}_band_mhz_$step = \$&mhz\"" \
                    "if mhz >= $target_mhz" "  set low = \$middle" "else" "  let below = \$middle - 1" \
                    "  set high = \"\$&below\"" "end"
            } else {
                lappend lines "set $step = \"\$&mhz\"" "echo \"case_${index}_$step = \$&mhz\""
            }
        }
        lappend lines "echo \"case_${index}_band = \$low\"" \
            "let fine_exact = 256 + ($target_mhz - \$fine256) / (\$fine768 - \$fine256) * 512" \
            "let fine_code = min(max(floor(fine_exact + 0.5), 0), 1023)" \
            "echo \"case_${index}_fine_exact = \$&fine_exact\"" \
            "echo \"case_${index}_fine = \$&fine_code\"" "alterparam fine = \$&fine_code" "alterparam table = 0"

        # prerun: free running up to the first pulse, then the reference moved so that the pulse ends on an
        # upward crossing of stage 1, where the ring locks at once
        set pre_stop [expr {$first_edge + $period / 2 + 1e-9 + 1.5 * $ring}]
        lappend lines [string map [list @HALF@ $half @K@ $index @REF@ $first_edge @PRESTOP@ $pre_stop \
                                       @LOCKSTOP@ $lock_stop @PERIOD@ $period @RING@ $ring] {
alterparam inject = 1
alterparam tref = @REF@
alterparam tstop = @PRESTOP@
reset
tran 5p @PRESTOP@ 0 20p
meas tran trailing when v(xdut.inj1)=@HALF@ fall=1
meas tran crossing when v(xdut.s1p)=v(xdut.s1n) rise=1 td=$&trailing
let shift = crossing - trailing
echo "case_@K@_shift = $&shift"
let tref_locked = @REF@ + shift
set tref_locked = "$&tref_locked"
alterparam tref = $tref_locked
let talign_locked = tref_locked + 2 * @PERIOD@ + 0.5e-9
alterparam talign = $&talign_locked
alterparam tstop = @LOCKSTOP@
reset
tran 5p @LOCKSTOP@ 0 10p
}]
        foreach compare {0 1} {
            lappend lines [string map [list @HALF@ $half @K@ $index @C@ $compare @N@ [expr {3.5 + $compare}] \
                                           @PERIOD@ $period @RING@ $ring] {
let from = $tref_locked + @N@ * @PERIOD@ - 0.5e-9
meas tran clock when v(xdut.det_clk)=@HALF@ rise=1 td=$&from
let window = clock - @RING@ / 2
meas tran divided when v(div_out)=@HALF@ rise=1 td=$&window
let decided = clock + 2e-9
meas tran early_level find v(early) at=$&decided
meas tran pol_level find v(pol) at=$&decided
let skew_value = clock - divided
let divided_@C@ = divided
echo "case_@K@_skew_@C@ = $&skew_value"
echo "case_@K@_early_@C@ = $&early_level"
echo "case_@K@_pol_@C@ = $&pol_level"
}]
        }
        lappend lines "let count_value = (divided_1 - divided_0) / $ring" "echo \"case_${index}_count = \$&count_value\""
        lappend lines {*}[path_lines $index $half [expr {4.5 * $period - 0.5e-9}]]
        incr index
    }
    lappend lines "rusage totiter" ".endc" ".end"
    return [join $lines \n]
}

# stage times of the divided path and of det_delay's copy of it on the second compared cycle, from the
# reference's falling edge; printed to the log only, to show where the two paths part over corners
set skew::real_path {
    repa {v(xdut.repa_p)=v(xdut.repa_n) cross=1}
    trig_a {v(xdut.trig_a)=@HALF@ rise=1}
    inj1_rise {v(xdut.inj1)=@HALF@ rise=1}
    inj1_fall {v(xdut.inj1)=@HALF@ fall=1}
    s3_rise {v(xdut.s3n)=v(xdut.s3p) rise=1}
    s3_fall {v(xdut.s3n)=v(xdut.s3p) fall=1}
    tap5_rise {v(xdut.tap5)=@HALF@ rise=1}
    tap2_rise {v(xdut.tap2)=@HALF@ rise=1}
    div_clk {v(xdut.xdiv.clk)=@HALF@ rise=1}
    q1 {v(xdut.xdiv.q1)=@HALF@ rise=1}
    div_out {v(div_out)=@HALF@ rise=1}
}
set skew::copy_path {
    trig {v(xdut.xdet.trig)=@HALF@ rise=1}
    pulse {v(xdut.xdet.pulse)=@HALF@ rise=1}
    fire_b {v(xdut.xdet.fire_b)=v(xdut.xdet.mid) fall=1}
    tap {v(xdut.xdet.tap)=@HALF@ rise=1}
    copy_clk {v(xdut.xdet.div_clk)=@HALF@ rise=1}
    q {v(xdut.xdet.q)=@HALF@ rise=1}
    late {v(xdut.xdet.late)=@HALF@ rise=1}
    trim_node {v(xdut.xdet.trim_node)=@HALF@ fall=1}
    det_clk {v(xdut.det_clk)=@HALF@ rise=1}
}

proc skew::path_lines {index half from} {
    variable real_path
    variable copy_path
    set lines [list "let path_from = \$tref_locked + $from" \
                   "meas tran path_ref when v(xdut.ref_p)=$half fall=1 td=\$&path_from"]
    foreach {name condition} [concat $real_path $copy_path] {
        lappend lines "meas tran path_$name when [string map [list @HALF@ $half] $condition] td=\$&path_ref" \
            "let path_$name = (path_$name - path_ref) * 1e12" "echo \"case_${index}_path_$name = \$&path_$name\""
    }
    lappend lines "let path_to = path_ref + 1e-9"
    foreach {name node} {vring xdut.vring vrep xdut.xring.vrep mid xdut.xdet.mid} {
        lappend lines "meas tran level_$name avg v($node) from=\$&path_ref to=\$&path_to" \
            "echo \"case_${index}_level_$name = \$&level_$name\""
    }
    return $lines
}

# ngspice in batch mode; an error line, a failed run or a missing figure fails the bench
proc skew::ngspice {folder name text} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set here [pwd]
    cd $folder
    set failed [catch {exec /usr/bin/time -f "cpu_seconds = %U" ngspice -b $deck >& $log} message]
    cd $here
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$failed} {
        error "ngspice $name failed: [string range $message 0 300]; see $log"
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small|interrupted due to error|out of interval} $line]} {
            error "ngspice $name: [string trim $line]; see $log"
        }
    }
    return $output
}

# name = value lines, the last of each name kept
proc skew::values {log} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "skew: $name has the value \"$value\""
            }
            dict set result $name $value
        }
    }
    return $result
}

proc skew::need {values name} {
    if {![dict exists $values $name]} {
        error "skew: the run printed no $name"
    }
    return [dict get $values $name]
}

# one case's figures from the log: its trim table, the locked skew at the start code, the decisions
proc skew::case_figures {values index ratio} {
    variable table_codes
    variable start_code
    set table {}
    foreach code $table_codes {
        dict set table $code [expr {[need $values case_${index}_table_$code] * 1e12}]
    }
    set skews {}
    foreach compare {0 1} {
        lappend skews [expr {[need $values case_${index}_skew_$compare] * 1e12}]
    }
    set count [need $values case_${index}_count]
    if {abs($count - $ratio) > 0.25} {
        error "skew: case $index counts [format %.3f $count] ring periods between divided edges, not $ratio"
    }
    # the pulse pulls the ring in within a cycle; two comparisons apart by more than 3 ps mean it has not settled
    if {abs([lindex $skews 1] - [lindex $skews 0]) > 3.0} {
        error "skew: case $index has not settled, skews [format %.1f [lindex $skews 0]] and [format %.1f [lindex $skews 1]] ps"
    }
    set measured [lindex $skews 1]
    set early_of [list apply {{table start measured code} {
        expr {[skew::skew_at $table $start $measured $code] > 0 ? 1 : 0}}} $table $start_code $measured]
    set result [search $early_of]
    set code [dict get $result code]
    set line [fit $table]
    return [dict create table $table measured $measured code $code \
                searched [skew_at $table $start_code $measured $code] \
                step [dict get $line step] residual [dict get $line residual] \
                early [expr {[need $values case_${index}_early_1] > 0.9}] \
                band [need $values case_${index}_band] fine [need $values case_${index}_fine]]
}
