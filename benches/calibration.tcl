# Calibration sweep of one process corner and temperature

lappend auto_path [file join [pwd] tcl]
package require inuwel

set folder $::env(SIGNOFF_DIR)
set temp [inuwel::number $::env(SIGNOFF_TEMP) temperature]
set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set table [open [file join $folder calibration.txt] w]

# Count the rings at the test conditions
set rings [inuwel::ring_frequencies rings]
foreach ring {n p} {
    set count [expr {[dict get $rings f_${ring}_hz] * $inuwel::gate_s}]
    puts $table "count $ring $count"
    puts [format "count_%s = %.4f" $ring $count]
}

# Take every code's level at the test conditions and at the margin rows' conditions
proc levels {label temp vdd vsm} {
    global table codes
    inuwel::at_conditions $label $temp $vdd $vsm {
        set found [inuwel::code_levels $label $codes $vdd]
    }
    foreach code $codes level $found {
        puts $table [list level $temp $vdd $vsm $code [expr {1000 * $level}]]
    }
    puts [format "%s: %s mV" $label [join [lmap level $found {format %.1f [expr {1000 * $level}]}] " "]]
}
levels nominal 25 1.0 1.2
foreach vsm {1.14 1.26} {
    foreach vdd {0.95 1.05} {
        levels levels_v[string map {. p} $vdd]_vsm[string map {. p} $vsm] $temp $vdd $vsm
    }
}

# Draw the cell on a grid of word-line levels, with two levels between grid points that check the interpolation
set grid {0.94 0.96 0.98 1.0 1.02 1.04 1.06 1.08 1.1 1.12 1.14 1.16}
set checks {1.05 1.11}
inuwel::at_conditions grid $temp 1.0 1.14 {
    set draws [inuwel::mismatch_margins grid [concat $grid $checks]]
}
puts "the cell's devices drawn $inuwel::draws times with the kit's mismatch sections in place of the corner's, in one ngspice session a kind"
set index 0
foreach level [concat $grid $checks] {
    set kind [expr {$level in $checks ? "check" : "grid"}]
    set row [list $kind $temp 1.14 $level]
    foreach side {read_a read_b write_bl write_blb} {
        lappend row {*}[inuwel::mean_sigma [dict get $draws $index $side]]
    }
    lappend row $inuwel::draws
    puts $table $row
    puts [format "%s level %.3f V: read lobes %.1f (%.2f) and %.1f (%.2f) mV, write trips %.1f (%.2f) and %.1f (%.2f) mV" $kind $level {*}[lrange $row 4 11]]
    incr index
}

# Draw the write side again at VSM 1.26 V, where the assist mode's low codes are hardest to write, on a grid that
# reaches the highest level, with the lines run below ground because the low levels' trips lie there when cold
set high_grid {0.94 0.96 0.98 1.0 1.02 1.04 1.06 1.08 1.1 1.12 1.14 1.16 1.18 1.2 1.22 1.24 1.26}
inuwel::at_conditions high_grid $temp 1.0 1.26 {
    set draws [inuwel::mismatch_margins high_grid $high_grid -kind write -low -0.3]
}
set index 0
foreach level $high_grid {
    set row [list write_grid $temp 1.26 $level]
    foreach side {write_bl write_blb} {
        lappend row {*}[inuwel::mean_sigma [dict get $draws $index $side]]
    }
    lappend row $inuwel::draws
    puts $table $row
    puts [format "write grid at VSM 1.26 V, level %.3f V: write trips %.1f (%.2f) and %.1f (%.2f) mV" $level {*}[lrange $row 4 7]]
    incr index
}
close $table
puts "calibration_levels = [expr {[llength $grid] + [llength $checks] + [llength $high_grid]}]"
