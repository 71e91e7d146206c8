# Column testbench

lappend auto_path [file join [pwd] tcl]
package require inuwel

set folder $::env(SIGNOFF_DIR)
set vsm [inuwel::number $::env(SIGNOFF_VSM) VSM]
set vdd [inuwel::number $::env(SIGNOFF_VDD) VDD]
set half [expr {$vsm / 2.0}]
set errors 0

# Start the shared cell at 1 for the write and the column's other cells in a pattern
set stored [dict create xrow0 1]
for {set k 1} {$k < 16} {incr k} {
    dict set stored xcol$k [expr {$k % 2}]
}

# Take the driver's output resistance at mid-code, through which the word line is driven
set resistance [inuwel::driver_resistance driver 8]
puts [format "driver output resistance at code 8: %.0f Ohm" $resistance]

# Write a zero into the shared cell at one word-line level, and say whether it landed by the end of the run
set runs 0
set high_line {}
proc write_lands {level} {
    global resistance stored half errors runs high_line folder vsm
    set name write[incr runs]
    set run [inuwel::column_deck write $level $resistance $stored]
    inuwel::simulate $name [dict get $run deck]
    file rename -force [file join $folder column.txt] [file join $folder $name.txt]
    set waves [inuwel::read_waves [file join $folder $name.txt]]
    set stop [dict get $run stop_s]
    set q [inuwel::value_at [dict get $waves v(xcolumn.xrow0.q)] $stop]
    set landed [expr {$q < $half}]

    # Check the rest of the column, and the high line while the word line is up
    set lost [inuwel::lost_cells $waves $stored $half xcolumn xrow0]
    if {[llength $lost]} {
        puts "write at $level V disturbed [join $lost {, }]"
        incr errors [llength $lost]
    }
    set write [lindex [inuwel::write_high_levels $waves [list 0 [expr {[dict get $run rise_s] - 0.5e-9}] [dict get $run fall_s]]] 0]
    set lowest [dict get $write lowest]
    set low_line [inuwel::value_at [dict get $waves v(bl)] [dict get $run fall_s]]
    dict set high_line $level [list $lowest $low_line]
    puts [format "write at word line %.4f V: q %.3f V at the end, %s; high line at least %.1f mV, low line %.1f mV when the word line falls" \
        $level $q [expr {$landed ? "written" : "not written"}] [expr {1e3 * $lowest}] [expr {1e3 * $low_line}]]
    return $landed
}

# Read the stored zero at the driver's lowest level, code 0 at VDD
dict set stored xrow0 0
set run [inuwel::column_deck read $vdd $resistance $stored]
inuwel::simulate read [dict get $run deck]
set waves [inuwel::read_waves [file join $folder column.txt]]
set read [lindex [inuwel::read_splits $waves [list 0 [expr {[dict get $run rise_s] - 0.1e-9}] [dict get $run stop_s]] \
    [expr {$inuwel::sense_ns * 1e-9}] 0.05] 0]
set split [dict get $read split]
set reach [dict get $read reach]
puts [format "read of a zero at word line %.3f V: split %.1f mV at %.2f ns after half level, 50 mV after %s" \
    $vdd [expr {1e3 * $split}] $inuwel::sense_ns [expr {$reach eq {} ? "never" : [format "%.3f ns" [expr {1e9 * $reach}]]}]]
set lost [inuwel::lost_cells $waves $stored $half xcolumn]
if {[llength $lost]} {
    puts "read disturbed [join $lost {, }]"
    incr errors [llength $lost]
}

# Bisect for the lowest word-line level at which the write lands within the write time
dict set stored xrow0 1
set figures [dict create driver_ohm $resistance read_split_mv [expr {1e3 * $split}]]
if {$reach ne {}} {
    dict set figures read_split_time_ns [expr {1e9 * $reach}]
}
set steps 8
try {
    set lowest_level [inuwel::bisect 0.3 $vsm $steps write_lands]
    puts [format "lowest word line that writes within %.1f ns: %.4f V (%d steps from 0.3 V to VSMA)" $inuwel::write_ns $lowest_level $steps]
    dict set figures write_level_mv [expr {1e3 * $lowest_level}]

    # Take the DC write trip of the half cell at that level
    set trip [inuwel::write_trip_at trip $lowest_level]
    puts [format "DC write trip at %.4f V: %.1f mV" $lowest_level $trip]
    dict set figures weakest_trip_mv $trip
} trap {INUWEL BISECT HIGH} {} {
    puts "the write does not land even with the word line at VSMA, so there is no weakest written cell"
    incr errors
}

# Take the high line at VSMA on the word line, where the cell pulls hardest on it
lassign [dict get $high_line $vsm] high_min low_line
if {$low_line > 0.05} {
    puts [format "the low line stands at %.1f mV when the word line falls" [expr {1e3 * $low_line}]]
    incr errors
}
dict set figures high_line_min_mv [expr {1e3 * $high_min}]
dict set figures high_line_drop_mv [expr {1e3 * ($vsm - $high_min)}]
dict set figures errors $errors
inuwel::report $figures
