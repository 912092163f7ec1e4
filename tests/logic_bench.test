package require Tcl 8.6
package require tcltest
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches logic_bench.tcl]
source [file join $here .. scripts measure.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_bench_test_[pid]]
file mkdir $scratch
tcltest::configure -verbose {pass error} -tmpdir $scratch {*}$argv

# a lock trace: low, high from 30 ns, low again from 70 ns
set times {0 10e-9 20e-9 30e-9 40e-9 50e-9 60e-9 70e-9 80e-9}
set lock {0 0 0 1 1 1 1 0 0}

# trace queries

test sample-1.1 {value of the last point at or before the time} -body {
    list [logicbench::sample $times $lock 29e-9] [logicbench::sample $times $lock 30e-9] \
        [logicbench::sample $times $lock 69.9e-9] [logicbench::sample $times $lock 80e-9]
} -result {0 1 1 0}

test sample-1.2 {a time outside the trace fails} -body {
    logicbench::sample $times $lock 81e-9
} -returnCodes error -match glob -result {*outside the trace*}

test first-1.1 {first rise and first fall after it} -body {
    set rise [logicbench::first $times $lock == 1 0]
    list [expr {round($rise * 1e9)}] [expr {round([logicbench::first $times $lock == 0 $rise] * 1e9)}]
} -result {30 70}

test first-1.2 {a search from inside a level returns its start time} -body {
    expr {round([logicbench::first $times $lock == 1 45e-9] * 1e9)}
} -result 45

test first-1.3 {a value never reached gives -1} -body {
    logicbench::first $times $lock == 2 0
} -result -1

test first-1.4 {relations on codes} -body {
    set codes {200 240 250 256 260 255 250 245 240}
    list [expr {round([logicbench::first $times $codes >= 256 0] * 1e9)}] \
        [expr {round([logicbench::first $times $codes <= 250 35e-9] * 1e9)}] \
        [expr {round([logicbench::first $times $codes != 200 0] * 1e9)}]
} -result {30 60 10}

test first-1.5 {an unknown relation fails} -body {
    logicbench::first $times $lock > 0 0
} -returnCodes error -match glob -result {*unknown relation*}

test holds-1.1 {a level held through a window and one broken at either end} -body {
    list [logicbench::holds $times $lock == 1 30e-9 69e-9] [logicbench::holds $times $lock == 1 25e-9 69e-9] \
        [logicbench::holds $times $lock == 1 30e-9 70e-9] [logicbench::holds $times $lock == 0 0 29e-9]
} -result {1 0 0 1}

test holds-1.2 {a window that ends before it starts fails} -body {
    logicbench::holds $times $lock == 1 50e-9 40e-9
} -returnCodes error -match glob -result {*before its start*}

test trace-1.1 {unequal lengths fail} -body {
    logicbench::sample $times [lrange $lock 1 end] 10e-9
} -returnCodes error -match glob -result {*equal numbers*}

test trace-1.2 {an empty trace fails} -body {
    logicbench::first {} {} == 1 0
} -returnCodes error -match glob -result {*equal numbers*}

test flag-1.1 {flag bits} -body {
    set flags {0 1 3 6 8 15}
    list [logicbench::flag $flags inj_en] [logicbench::flag $flags lock] [logicbench::flag $flags cal_fail] \
        [logicbench::flag $flags sleep]
} -result {{0 1 1 0 0 1} {0 0 1 1 0 1} {0 0 0 1 0 1} {0 0 0 0 1 1}}

test flag-1.2 {divider and polarity bits above div_sel} -body {
    set flags {64 128 256 448 63}
    list [logicbench::flag $flags div_invert] [logicbench::flag $flags div_align] [logicbench::flag $flags pol]
} -result {{1 0 0 1 0} {0 1 0 1 0} {0 0 1 1 0}}

# the search's expected codes against a ring law worked by hand: 1.5 GHz x 1.13513 / (1 + 0.06 b) is
# 818.6 MHz at band 18 and 795.7 MHz at band 19, so 800 MHz is band 18, where fine 0 gives 721.15 MHz
# and 800 MHz needs 1023 x (800 / 721.15 - 1) / 0.27 = 414.3

set law {f_band0 1.5e9 band_slope 0.06 fine_span 0.27 frequency_scale 1 temp_linear 0 temp_fit 27 temperature 27}

test expected-1.1 {band and fine code for 800 MHz} -body {
    lassign [logicbench::expected_codes $law 8] band fine
    list $band [format %.1f $fine]
} -result {18 414.3}

test expected-1.2 {a faster ring takes a slower band: 2043.5 MHz / (1 + 0.06 b) at least 800 MHz up to band 25} -body {
    lindex [logicbench::expected_codes [dict replace $law frequency_scale 1.2] 8] 0
} -result 25

test expected-1.3 {600 MHz} -body {
    lindex [logicbench::expected_codes $law 6] 0
} -result 30

test expected-1.4 {temperature moves the choice: 3% faster at 57 C, band 19} -body {
    lindex [logicbench::expected_codes [dict replace $law temp_linear 1e-3 temperature 57] 8] 0
} -result 19

test detuned-1.1 {codes 1% either side of 800 MHz in band 18: 1023 x (808 / 721.15 - 1) / 0.27 and with 792} -body {
    list [format %.1f [logicbench::fine_for $law 18 8 1.0]] [format %.1f [logicbench::fine_for $law 18 8 -1.0]]
} -result {456.3 372.2}

test count-error-1.1 {codes 415 and 400 in band 18: 721.154 MHz x (1 + 0.27 x 415 / 1023) is 800.142 MHz, with 400 797.287 MHz} -body {
    list [format %.4f [logicbench::count_error $law 18 415 8]] [format %.4f [logicbench::count_error $law 18 400 8]]
} -result {0.0178 -0.3391}

test count-error-1.2 {half an LSB at codes 0 and 1023: 50 x 0.27 / 1023 and that over 1.27} -body {
    list [format %.5f [logicbench::half_lsb $law 0]] [format %.5f [logicbench::half_lsb $law 1023]]
} -result {0.01320 0.01039}

test acceptable-1.1 {bands either side of the target within the band windows' resolution} -body {
    # 1.5 GHz x 1.13513 / 2.44 = 697.8 MHz at band 24, 0.3% under 700 MHz, so bands 23 and 24 both pass
    list [logicbench::band_acceptable $law 22 7] [logicbench::band_acceptable $law 23 7] \
        [logicbench::band_acceptable $law 24 7] [logicbench::band_acceptable $law 25 7]
} -result {0 1 1 0}

test acceptable-1.2 {800 MHz: band 18 at +2.3% and band 19 at -0.54%, not 17 or 20 (773.9 MHz)} -body {
    lmap band {17 18 19 20} {logicbench::band_acceptable $law $band 8}
} -result {0 1 1 0}

test acceptable-1.3 {a band out of range} -body {
    list [logicbench::band_acceptable $law -1 8] [logicbench::band_acceptable $law 32 8]
} -result {0 0}

test expected-1.5 {a missing law parameter fails} -body {
    logicbench::expected_codes [dict remove $law fine_span] 8
} -returnCodes error -match glob -result {*fine_span*}

# register port stimulus

test bus-1.1 {a bit that never changes is a level} -body {
    list [logicbench::bus_bit {0 5} 1] [logicbench::bus_bit {0 5} 0]
} -result {0.0 1.8}

test bus-1.2 {a bit with changes is a pwl with 100 ps edges} -body {
    logicbench::bus_bit {0 0 27.5e-9 6 37.5e-9 0} 1
} -result {pwl(0 0.0 2.75e-08 0.0 2.76e-08 1.8 3.75e-08 1.8 3.76e-08 0.0)}

test registers-1.1 {a write to address 6 of 0x0a at cycle 3, read address 8} -body {
    set inputs [logicbench::register_inputs {{3 6 10}} 8]
    list [dict get $inputs wr] [dict get $inputs addr1] [dict get $inputs addr3] [dict get $inputs wdata0] \
        [dict get $inputs wdata1]
} -result {{pwl(0 0.0 2.75e-08 0.0 2.76e-08 1.8 3.75e-08 1.8 3.76e-08 0.0)} {pwl(0 0.0 2.75e-08 0.0 2.76e-08 1.8 3.75e-08 1.8 3.76e-08 0.0)} {pwl(0 1.8 2.75e-08 1.8 2.76e-08 0.0 3.75e-08 0.0 3.76e-08 1.8)} 0.0 {pwl(0 0.0 2.75e-08 0.0 2.76e-08 1.8 3.75e-08 1.8 3.76e-08 0.0)}}

# the trace file, read back through the measurement library's reader

test file-1.1 {a trace file of the bench's layout} -setup {
    set path [file join [tcltest::temporaryDirectory] logic_trace.txt]
    file copy -force [file join $here cases logic_trace.txt] $path
} -body {
    set data [measure::read_wrdata $path]
    set flags [dict get $data flags]
    set times [dict get $data time]
    list [lmap value [dict get $data band] {expr {int($value)}}] [expr {round([logicbench::first $times [logicbench::flag $flags lock] == 1 [lindex $times 0]] * 1e9)}]
} -cleanup {
    file delete $path
} -result {{0 16 18 18 18} 40}

test file-1.2 {a garbled trace file fails} -setup {
    set path [file join [tcltest::temporaryDirectory] logic_trace_garbled.txt]
    set handle [open $path w]
    puts $handle " time band fine trim rdata flags detuning"
    puts $handle " 1e-12 0 512 0 6 32 -100"
    puts $handle " 2e-12 0 512 zero 6 32 -100"
    close $handle
} -body {
    measure::read_wrdata $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*not a row of numbers*}

# a case whose simulation fails gives no figure: the run ends in an error after every case

test run-1.1 {simulations that fail leave no count} -setup {
    namespace eval model {}
    proc model::build {root folder} {return {osdi none.osdi vvp none.vvp}}
    proc model::deck {title settings} {return ""}
    proc model::ngspice {folder name text} {error "ngspice $name failed: stub"}
} -body {
    logicbench::run [file join [tcltest::temporaryDirectory] run] {unreachable guard}
} -cleanup {
    namespace delete model
    file delete -force [file join [tcltest::temporaryDirectory] run]
} -returnCodes error -match glob -result {*2 cases did not run (unreachable guard)*}

test run-1.2 {an unknown case fails before any simulation} -setup {
    namespace eval model {}
    proc model::build {root folder} {return {osdi none.osdi vvp none.vvp}}
    proc model::deck {title settings} {return ""}
    proc model::ngspice {folder name text} {error "not to be called"}
} -body {
    logicbench::run [file join [tcltest::temporaryDirectory] run] {nosuch}
} -cleanup {
    namespace delete model
    file delete -force [file join [tcltest::temporaryDirectory] run]
} -returnCodes error -match glob -result {*unknown case nosuch*}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
flush stdout
exit [expr {$failed > 0}]
