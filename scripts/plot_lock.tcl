package require Tcl 8.6

proc fail {message} {
    puts stderr "plot_lock: $message"
    exit 1
}

proc is_number {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e308}} finite] && $finite}
}

# Reads comma or whitespace separated rows of time_ns, fine code, phase error
# in ps and lock flag. A header row naming those four columns may put them in
# any order among others; without one the rows must hold exactly the four.
proc read_trace {path} {
    if {![file exists $path]} {
        fail "no such file: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set wanted {time_ns fine phase_error_ps lock}
    set columns {}
    set width 4
    set rows {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {[^,\s]+} $line]
        set numeric 1
        foreach field $fields {
            if {![is_number $field]} {
                set numeric 0
                break
            }
        }
        if {!$numeric} {
            if {[llength $rows] > 0 || [llength $columns] > 0} {
                fail "$path line $line_number is not a row of numbers: \"$line\""
            }
            foreach name $wanted {
                set index [lsearch -exact $fields $name]
                if {$index < 0} {
                    fail "$path line $line_number: header has no column $name"
                }
                lappend columns $index
            }
            set width [llength $fields]
            continue
        }
        if {[llength $fields] != $width} {
            fail "$path line $line_number has [llength $fields] columns, $width expected"
        }
        if {[llength $columns] == 0} {
            lappend rows $fields
        } else {
            set row {}
            foreach index $columns {
                lappend row [lindex $fields $index]
            }
            lappend rows $row
        }
    }
    if {[llength $rows] < 2} {
        fail "$path has [llength $rows] data rows, at least 2 needed"
    }
    return $rows
}

proc plot {rows image title} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot not found (Debian package gnuplot-nox)"
    }
    set data_channel [file tempfile data_path plot_lock.dat]
    foreach row $rows {
        puts $data_channel [join $row " "]
    }
    close $data_channel

    set script [string map [list @IMAGE@ $image @DATA@ $data_path @TITLE@ [string map {\" '} $title]] {
set terminal pngcairo size 800,640 font ",9" noenhanced
set output "@IMAGE@"
set multiplot layout 3,1 title "@TITLE@"
set grid
set lmargin 10
set format x ""
set ylabel "fine code"
plot "@DATA@" using 1:2 with steps lw 1.5 notitle
set ylabel "phase error (ps)"
plot "@DATA@" using 1:3 with linespoints pt 7 ps 0.4 notitle
set format x "%g"
set xlabel "time (ns)"
set ylabel "lock"
set yrange [-0.2:1.2]
set ytics 0,1,1
plot "@DATA@" using 1:4 with steps lw 1.5 notitle
unset multiplot
}]
    set status [catch {exec gnuplot << $script 2>@1} message]
    file delete $data_path
    if {$status} {
        fail "gnuplot failed: $message"
    }
    if {![file exists $image] || [file size $image] == 0} {
        fail "gnuplot wrote no image to $image"
    }
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh plot_lock.tcl TRACE IMAGE.png ?TITLE?"
    exit 2
}
lassign $argv trace image title
if {$title eq ""} {
    set title [file tail $trace]
}
plot [read_trace $trace] [file normalize $image] $title
