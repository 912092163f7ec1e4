package require Tcl 8.6
package require tcltest
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts skew.tcl]
tcltest::configure -verbose {pass error} {*}$argv

# det_delay alone: 100 ps at code 0, 3.2 ps a unit of load
proc linear_table {{unit 3.2}} {
    set table {}
    foreach code {0 1 2 4 8 16 31} {
        dict set table $code [expr {100.0 + $unit * [skew::units $code]}]
    }
    return $table
}

proc decide {offset slope code} {
    expr {$offset + $slope * $code > 0 ? 1 : 0}
}

# trim search

test search-1.1 {ends on the last code where the detector clock still comes first} -body {
    dict get [skew::search {decide -50.0 3.2}] code
} -result 15

test search-1.2 {a late clock at every code ends at 0} -body {
    dict get [skew::search {decide 10.0 3.2}] code
} -result 0

test search-1.3 {an early clock at every code ends at 31} -body {
    dict get [skew::search {decide -200.0 3.2}] code
} -result 31

test search-1.4 {decisions of the opposite sense end elsewhere} -body {
    dict get [skew::search {apply {{code} {expr {-50.0 + 3.2 * $code > 0 ? 0 : 1}}}}] code
} -result 31

test search-1.5 {visits one code a bit, from the top} -body {
    dict get [skew::search {decide -50.0 3.2}] visited
} -result {16 1 8 0 12 0 14 0 15 0}

test search-1.6 {a decision that is not 0 or 1 fails} -body {
    skew::search {apply {{code} {return maybe}}}
} -returnCodes error -match glob -result {*not 0 or 1*}

# trim loads

test units-1.1 {codes weigh 1, 2, 4, 7 and 14 units} -body {
    lmap code {0 1 3 8 15 16 31} {skew::units $code}
} -result {0 1 3 7 14 14 28}

test units-1.2 {a code outside the trim fails} -body {
    skew::units 32
} -returnCodes error -match glob -result {*outside*}

test units-1.3 {a garbled code fails} -body {
    skew::units 1x
} -returnCodes error -match glob -result {*outside*}

test units-1.4 {every bit weighs at most one unit more than the bits below it, so the search leaves no gap} -body {
    set below 0
    set gaps 0
    foreach weight $skew::trim_weights {
        if {$weight > $below + 1} {
            incr gaps
        }
        incr below $weight
    }
    set gaps
} -result 0

test units-1.5 {the weights are det_delay's trim capacitors, read by the model's own reader} -body {
    list $skew::trim_weights [expr {$skew::trim_weights eq $model::trim_weights}]
} -result {{1 2 4 7 14} 1}

# trim table

test fit-1.1 {a linear trim gives its step and no residual} -body {
    set line [skew::fit [linear_table]]
    list [format %.2f [dict get $line step]] [format %.2f [dict get $line intercept]] [format %.2f [dict get $line residual]]
} -result {3.20 100.00 0.00}

test fit-1.2 {a bent table shows its residual} -body {
    set table [linear_table]
    dict set table 16 [expr {[dict get $table 16] - 6.0}]
    expr {[dict get [skew::fit $table] residual] > 3.0}
} -result 1

test fit-1.3 {a garbled delay fails} -body {
    skew::fit [dict replace [linear_table] 4 1x]
} -returnCodes error -match glob -result {*delay at code 4*}

test fit-1.4 {a code outside the trim fails} -body {
    skew::fit [dict replace [linear_table] 32 200.0]
} -returnCodes error -match glob -result {*outside*}

test fit-1.5 {too few codes fail} -body {
    skew::fit {0 100.0 1 103.2}
} -returnCodes error -match glob -result {*at least 3*}

test skew-1.1 {skew moves with the trim from the locked run's code} -body {
    format %.1f [skew::skew_at [linear_table] 16 -40.0 22]
} -result -20.8

test skew-1.2 {a larger code delays the detector clock} -body {
    expr {[skew::skew_at [linear_table] 16 0.0 17] > [skew::skew_at [linear_table] 16 0.0 16]}
} -result 1

test skew-1.3 {a code outside the trim fails} -body {
    skew::skew_at [linear_table] 16 0.0 32
} -returnCodes error -match glob -result {*outside*}

# drift with the trim frozen

test change-1.1 {the larger change, cold first} -body {
    skew::larger_change 1.0 4.0 -6.0
} -result -7.0

test change-1.2 {the larger change, hot first} -body {
    skew::larger_change 1.0 -6.0 4.0
} -result -7.0

test change-1.3 {the larger change when it is positive} -body {
    skew::larger_change 0.0 9.0 -2.0
} -result 9.0

# deck

test deck-1.1 {the deck drives the ten fine bits and the top's fine9 port} -body {
    set deck [skew::deck header.spice cells.spice isovane.spice 1.8 "" [list [dict create name n8 ratio 8]]]
    list [regexp {\nvfine9 fine9 0 } $deck] [regexp {\nvfine10 } $deck] [regexp {fine8 fine9 inj_en} $deck]
} -result {1 0 1}

test deck-1.2 {the fine points sit at a quarter and three quarters of 1024 codes} -body {
    set deck [skew::deck header.spice cells.spice isovane.spice 1.8 "" [list [dict create name n8 ratio 8]]]
    list [regexp {alterparam fine = 256\n} $deck] [regexp {alterparam fine = 768\n} $deck] \
        [regexp {fine=512 } $deck] [regexp {0\), 1023\)} $deck]
} -result {1 1 1 1}

# log reading

test values-1.1 {reads name = value lines and skips words} -body {
    skew::values "case_0 = n8\ncase_0_skew_1 = -1.5e-11\n  cpu_seconds = 12.5\n"
} -result {case_0_skew_1 -1.5e-11 cpu_seconds 12.5}

test values-1.2 {a garbled number fails} -body {
    skew::values "case_0_skew_1 = 1.2.3\n"
} -returnCodes error -match glob -result {*1.2.3*}

test values-1.3 {a figure the run did not print fails} -body {
    skew::need [skew::values "case_0_band_mhz_0 = \n"] case_0_band_mhz_0
} -returnCodes error -match glob -result {*printed no*}

# one case from a log

proc case_log {skew0 skew1 count} {
    set lines {}
    foreach code {0 1 2 4 8 16 31} {
        lappend lines "case_0_table_$code = [expr {(1400.0 + 3.2 * [skew::units $code]) * 1e-12}]"
    }
    lappend lines "case_0_skew_0 = [expr {$skew0 * 1e-12}]" "case_0_skew_1 = [expr {$skew1 * 1e-12}]" \
        "case_0_count = $count" "case_0_early_1 = 0.01" "case_0_band = 8" "case_0_fine = 242"
    return [skew::values [join $lines \n]]
}

test case-1.1 {the searched skew lies within a step below zero} -body {
    set figures [skew::case_figures [case_log -31.0 -30.0 8.002] 0 8]
    list [dict get $figures code] [format %.1f [dict get $figures searched]] [format %.2f [dict get $figures step]]
} -result {26 -1.2 3.20}

test case-1.2 {a divided edge a ring period off fails the count} -body {
    skew::case_figures [case_log -31.0 -30.0 9.0] 0 8
} -returnCodes error -match glob -result {*not 8*}

test case-1.3 {an unsettled lock fails} -body {
    skew::case_figures [case_log -40.0 -30.0 8.0] 0 8
} -returnCodes error -match glob -result {*not settled*}

test case-1.4 {a missing table code fails} -body {
    skew::case_figures [dict remove [case_log -31.0 -30.0 8.0] case_0_table_8] 0 8
} -returnCodes error -match glob -result {*case_0_table_8*}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
