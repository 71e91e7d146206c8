# Column testbench

lappend auto_path [file join [pwd] tcl]
package require inuwel

set folder $::env(SIGNOFF_DIR)
set vsm [inuwel::number $::env(SIGNOFF_VSM) VSM]
set vdd [inuwel::number $::env(SIGNOFF_VDD) VDD]
set half [expr {$vsm / 2.0}]
set errors 0

# Boost times of the assist mode, from nbl's rise to the word line's fall: the shortest for the bisection, the
# longest for the line's hold
set shortest_boost_ns 0.7
set longest_boost_ns 1.1

# Start the shared cell at 1 for the write and the column's other cells in a pattern
set alternate [dict create xrow0 1]
for {set k 1} {$k < 16} {incr k} {
    dict set alternate xcol$k [expr {$k % 2}]
}

# Store a one on the written line's side of every other cell, which bleeds a line below ground the most
set ones [dict create xrow0 1]
for {set k 1} {$k < 16} {incr k} {
    dict set ones xcol$k 1
}

# Take the driver's output resistance at mid-code, through which the word line is driven
set resistance [inuwel::driver_resistance driver 8]
puts [format "driver output resistance at code 8: %.0f Ohm" $resistance]

# Write a zero into the shared cell at one word-line level in a mode, and say whether it landed by the end of the run
set runs 0
set high_line {}
set disturb {0.0 {}}
set source_lowest 0.0
proc write_run {mode level stored args} {
    global resistance half errors runs high_line folder vsm disturb source_lowest
    set name ${mode}_write[incr runs]
    set run [inuwel::column_deck write $level $resistance $stored -mode $mode {*}$args]
    inuwel::simulate $name [dict get $run deck]
    file rename -force [file join $folder column.txt] [file join $folder $name.txt]
    set waves [inuwel::read_waves [file join $folder $name.txt]]
    set stop [dict get $run stop_s]
    set fall [dict get $run fall_s]
    set q [inuwel::value_at [dict get $waves v(xcolumn.xrow0.q)] $stop]
    set landed [expr {$q < $half}]

    # Check the rest of the column, and the high line while the word line is up
    set lost [inuwel::lost_cells $waves $stored $half xcolumn xrow0]
    if {[llength $lost]} {
        puts "$mode write at $level V disturbed [join $lost {, }]"
        incr errors [llength $lost]
    }
    set moved [inuwel::disturbance $waves $stored $vsm xcolumn xrow0]
    if {[lindex $moved 0] > [lindex $disturb 0]} {
        set disturb $moved
    }
    set write [lindex [inuwel::write_high_levels $waves [list 0 [expr {[dict get $run rise_s] - 0.5e-9}] $fall]] 0]
    set lowest [dict get $write lowest]
    set low_line [inuwel::value_at [dict get $waves v(bl)] $fall]
    set source [inuwel::lowest [dict get $waves v(xcolumn.xwrite.shared_source)] 0 $stop]
    set source_lowest [expr {min($source_lowest, $source)}]
    if {$mode eq "base"} {
        dict set high_line $level [list $lowest $low_line]
    }
    puts [format "%s write at word line %.4f V: q %.3f V at the end, %s; high line at least %.1f mV, low line %.1f mV when the word line falls, shared source at least %.1f mV" \
        $mode $level $q [expr {$landed ? "written" : "not written"}] [expr {1e3 * $lowest}] [expr {1e3 * $low_line}] [expr {1e3 * $source}]]
    return [dict create landed $landed low_line $low_line]
}
proc write_lands {mode boost_ns level} {
    global alternate
    return [dict get [write_run $mode $level $alternate -boost $boost_ns] landed]
}

# Read the stored zero at the driver's lowest level, code 0 at VDD
dict set alternate xrow0 0
set run [inuwel::column_deck read $vdd $resistance $alternate]
inuwel::simulate read [dict get $run deck]
set waves [inuwel::read_waves [file join $folder column.txt]]
set read [lindex [inuwel::read_splits $waves [list 0 [expr {[dict get $run rise_s] - 0.1e-9}] [dict get $run stop_s]] \
    [expr {$inuwel::sense_ns * 1e-9}] 0.05] 0]
set split [dict get $read split]
set reach [dict get $read reach]
puts [format "read of a zero at word line %.3f V: split %.1f mV at %.2f ns after half level, 50 mV after %s" \
    $vdd [expr {1e3 * $split}] $inuwel::sense_ns [expr {$reach eq {} ? "never" : [format "%.3f ns" [expr {1e9 * $reach}]]}]]
set lost [inuwel::lost_cells $waves $alternate $half xcolumn]
if {[llength $lost]} {
    puts "read disturbed [join $lost {, }]"
    incr errors [llength $lost]
}

# Bisect, in the base mode, for the lowest word-line level at which the write lands within the write time
dict set alternate xrow0 1
set figures [dict create driver_ohm $resistance read_split_mv [expr {1e3 * $split}]]
if {$reach ne {}} {
    dict set figures read_split_time_ns [expr {1e9 * $reach}]
}
set steps 8
set base_level {}
try {
    set base_level [inuwel::bisect 0.3 $vsm $steps [list write_lands base $shortest_boost_ns]]
    puts [format "base mode: lowest word line that writes within %.1f ns: %.4f V (%d steps from 0.3 V to VSMA)" $inuwel::write_ns $base_level $steps]
    dict set figures write_level_mv [expr {1e3 * $base_level}]

    # Take the DC write trip of the half cell at that level
    set base_trip [inuwel::write_trip_at trip_base $base_level]
    puts [format "base mode: DC write trip at %.4f V: %.1f mV" $base_level $base_trip]
    dict set figures weakest_trip_mv $base_trip
} trap {INUWEL BISECT HIGH} {} {
    puts "the base-mode write does not land even with the word line at VSMA, so there is no weakest written cell"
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

# Write with the assist where the base mode writes, at VSMA and at the base mode's lowest level, and there again
# with nbl already high when we rises
set assist_misses 0
foreach level [concat $vsm $base_level] {
    if {![write_lands assist $shortest_boost_ns $level]} {
        puts [format "assist mode: the write at word line %.4f V, where the base mode writes, did not land" $level]
        incr assist_misses
    }
}
if {$base_level ne {} && ![dict get [write_run assist $base_level $alternate -early 1] landed]} {
    puts [format "assist mode: the write at word line %.4f V with nbl high before we rises did not land" $base_level]
    incr assist_misses
}
dict set figures assist_misses $assist_misses

# Bisect, in the assist mode, below the base mode's lowest level, with nbl at the shortest boost time
if {$base_level ne {} && !$assist_misses} {
    set assist_level [inuwel::bisect 0.5 $base_level $steps [list write_lands assist $shortest_boost_ns]]
    puts [format "assist mode: lowest word line that writes within %.1f ns with nbl %.1f ns before the word line falls: %.4f V (%d steps from 0.5 V to the base mode's level)" \
        $inuwel::write_ns $shortest_boost_ns $assist_level $steps]
    dict set figures assist_level_mv [expr {1e3 * $assist_level}]

    # Take the held-equivalent depth from the DC write trips at the two levels, with the lines run below ground
    set assist_trip [inuwel::write_trip_at trip_assist $assist_level -0.3]
    set depth [expr {$base_trip - $assist_trip}]
    puts [format "assist mode: DC write trip at %.4f V: %.1f mV, so the held-equivalent depth is %.1f mV" $assist_level $assist_trip $depth]
    dict set figures assist_trip_mv $assist_trip
    dict set figures held_depth_mv $depth
}

# Hold the line through the longest write, with a one beside the written line in every other cell: at VSMA, where
# the written cell flips at once and then drains the line hardest, and 20 mV below the assist's lowest level, where
# the cell never flips and drives its pull-up current into the line for the whole boost
set hold [write_run assist $vsm $ones -boost $longest_boost_ns]
if {![dict get $hold landed]} {
    puts "assist mode: the longest write at VSMA did not land"
    incr assist_misses
}
set held [expr {-1e3 * [dict get $hold low_line]}]
puts [format "assist mode: the longest write (nbl %.1f ns before the word line falls) of a flipped cell at %.4f V holds the line %.1f mV below ground when the word line falls" \
    $longest_boost_ns $vsm $held]
dict set figures assist_hold_mv $held
if {[info exists assist_level]} {
    set level [expr {$assist_level - 0.02}]
    set unflipped [write_run assist $level $ones -boost $longest_boost_ns]
    set below [expr {-1e3 * [dict get $unflipped low_line]}]
    puts [format "assist mode: the longest write of an unflipped cell at %.4f V leaves the line %.1f mV below ground when the word line falls" $level $below]
    dict set figures assist_unflipped_mv $below
}
dict set figures assist_source_depth_mv [expr {-1e3 * $source_lowest}]
puts [format "the shared source's lowest level over every write: %.1f mV" [expr {1e3 * $source_lowest}]]

# Report the unselected cells' largest move from their rails over every write, in both modes
lassign $disturb moved where
puts [format "unselected cells: largest move of a stored node from its rail %.1f mV (%s)" $moved [expr {$where eq {} ? "none" : $where}]]
dict set figures unselected_move_mv $moved
dict set figures errors [expr {$errors + $assist_misses}]
inuwel::report $figures
