# Calibration of the fuse-code map

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require inuwel

set corners {tt ss ff sf fs}
set read_limit 120.0
set write_limit 150.0

# Run the calibration bench at every corner
if {"-reuse" ni $argv} {
    puts "calibrate: running the calibration bench at $corners"
    exec signoff sim signoff/inuwel.toml calibration --corner [join $corners ,] -j [llength $corners] >@ stdout 2>@ stderr
}

# Read each corner's table
set found [dict create]
set views [dict create]
foreach corner $corners {
    set paths [glob -nocomplain [file join $root build signoff inuwel.sim.calibration spec calibration $corner* calibration.txt]]
    if {[llength $paths] != 1} {
        error "calibrate: found [llength $paths] tables for corner $corner"
    }
    set folder [file dirname [lindex $paths 0]]

    # Note whether the run simulated the drawn driver, from the cells that signoff gave it
    set cells [inuwel::read_file [file join $folder cells.spice]]
    set view [expr {[regexp -line {^\* inuwel_driver, extracted} $cells] ? "extracted layout" : "schematic"}]
    if {![regexp -line {^\* inuwel_driver} $cells]} {
        error "calibrate: the run of corner $corner holds no inuwel_driver"
    }
    dict lappend views $view $corner

    set lines [split [string trim [inuwel::read_file [lindex $paths 0]]] \n]
    set record [dict create]
    foreach line $lines {
        switch -- [lindex $line 0] {
            count {dict set record count_[lindex $line 1] [lindex $line 2]}
            margins {
                lassign $line - temp vdd vsm code level rsnm trip
                dict lappend record rows [list $temp $vdd $vsm $code $level $rsnm $trip]
            }
            default {error "calibrate: the line '$line' of corner $corner is not understood"}
        }
    }
    if {[llength [dict get $record rows]] != 80} {
        error "calibrate: corner $corner has [llength [dict get $record rows]] rows, not 80"
    }
    dict set found $corner $record
}

# Pick each corner's code with the largest worst margin over the row conditions.
# Judge each code with its neighbours, because one count of ring phase moves the fused code by one.
set fit {}
set corner_worst {}
dict for {corner record} $found {
    set worst [lrepeat 16 Inf]
    set nominal [lrepeat 16 {}]
    foreach row [dict get $record rows] {
        lassign $row temp vdd vsm code level rsnm trip
        if {$temp == 25} {
            lset nominal $code $level
            continue
        }
        set margin [expr {min($rsnm - $read_limit, $trip - $write_limit)}]
        lset worst $code [expr {min([lindex $worst $code], $margin)}]
    }
    lassign [inuwel::best_code $worst 1] best guarded
    set window {}
    for {set code 0} {$code < 16} {incr code} {
        if {[lindex $worst $code] >= 0} {
            lappend window $code
        }
    }
    lappend corner_worst $worst
    dict set found $corner best $best
    dict set found $corner guarded $guarded
    dict set found $corner worst $worst
    dict set found $corner window $window
    dict set found $corner target_mv [lindex $nominal $best]
    dict set found $corner nominal $nominal
    lappend fit [list [dict get $record count_n] [dict get $record count_p] $best]
    puts [format "calibrate: %s counts %.2f and %.2f, best code %d (worst margin %.1f mV, %.1f mV with its neighbours), valid codes %s" $corner \
        [dict get $record count_n] [dict get $record count_p] $best [lindex $worst $best] $guarded [expr {[llength $window] ? $window : {none}}]]
}

# Pick the best code that every corner could share, for comparison with the trim
lassign [inuwel::best_code [inuwel::worst_of $corner_worst]] fixed_code fixed_margin
puts [format "calibrate: best fixed code %d, worst margin %.1f mV over the corners" $fixed_code $fixed_margin]

# Fit code = a + b n + c p by least squares
proc solve3 {matrix vector} {
    lassign $matrix r0 r1 r2
    set determinant [determinant $matrix]
    if {abs($determinant) < 1e-12} {
        error "calibrate: the corners' counts do not fix three coefficients"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced $matrix
        for {set row 0} {$row < 3} {incr row} {
            lset replaced $row $column [lindex $vector $row]
        }
        lappend result [expr {[determinant $replaced] / $determinant}]
    }
    return $result
}
proc determinant {m} {
    lassign $m a b c
    lassign $a a0 a1 a2
    lassign $b b0 b1 b2
    lassign $c c0 c1 c2
    return [expr {$a0 * ($b1 * $c2 - $b2 * $c1) - $a1 * ($b0 * $c2 - $b2 * $c0) + $a2 * ($b0 * $c1 - $b1 * $c0)}]
}
set normal [lrepeat 3 [lrepeat 3 0.0]]
set right [lrepeat 3 0.0]
foreach point $fit {
    lassign $point n p code
    set basis [list 1.0 $n $p]
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
        }
        lset right $i [expr {[lindex $right $i] + [lindex $basis $i] * $code}]
    }
}
set coefficients [solve3 $normal $right]

# Widen the corners' ranges by 10%
set ns [lmap point $fit {lindex $point 0}]
set ps [lmap point $fit {lindex $point 1}]
set ratios [lmap point $fit {expr {[lindex $point 0] / [lindex $point 1]}}]
set n_range [list [expr {int(floor(0.9 * [tcl::mathfunc::min {*}$ns]))}] [expr {int(ceil(1.1 * [tcl::mathfunc::max {*}$ns]))}]]
set p_range [list [expr {int(floor(0.9 * [tcl::mathfunc::min {*}$ps]))}] [expr {int(ceil(1.1 * [tcl::mathfunc::max {*}$ps]))}]]
set ratio_range [list [format %.4f [expr {0.9 * [tcl::mathfunc::min {*}$ratios]}]] [format %.4f [expr {1.1 * [tcl::mathfunc::max {*}$ratios]}]]]

# Write the calibration that fuse_code reads
set inuwel::calibration::coefficients [lmap value $coefficients {format %.6g $value}]
set inuwel::calibration::n_range $n_range
set inuwel::calibration::p_range $p_range
set inuwel::calibration::ratio_range $ratio_range
set typical_code [inuwel::fuse_code [expr {round([dict get $found tt count_n])}] [expr {round([dict get $found tt count_p])}]]
set text "# Fuse-code calibration\n# Generated by scripts/calibrate.tcl (make calibrate) from the calibration bench at the five corners. Do not edit.\n\n"
append text "namespace eval inuwel::calibration {\n"
append text "    variable coefficients {$inuwel::calibration::coefficients}\n"
append text "    variable n_range {$n_range}\n"
append text "    variable p_range {$p_range}\n"
append text "    variable ratio_range {$ratio_range}\n"
append text "    variable typical_code $typical_code\n"
append text "    variable fixed_code $fixed_code\n"
append text "    variable targets {\n"
set record "Corner | n count | p count | best code | its worst margin with neighbours (mV) | valid codes | fused code | target level (mV) | level error before trim (mV) | level error after trim (mV)\n"
dict for {corner data} $found {
    set n [dict get $data count_n]
    set p [dict get $data count_p]
    set fused [inuwel::fuse_code [expr {round($n)}] [expr {round($p)}]]
    set target [dict get $data target_mv]
    set before [expr {[lindex [dict get $data nominal] $typical_code] - $target}]
    set after [expr {[lindex [dict get $data nominal] $fused] - $target}]
    append text [format "        %s %.1f\n" $corner $target]
    append record [format "%s | %.2f | %.2f | %d | %.1f | %s | %d | %.1f | %.1f | %.1f\n" $corner $n $p [dict get $data best] [dict get $data guarded] \
        [expr {[llength [dict get $data window]] ? [dict get $data window] : "none"}] $fused $target $before $after]
}
append text "    }\n}\n"
inuwel::write_file [file join $root tcl calibration.tcl] $text
append record [format "Best fixed code %d, worst margin %.1f mV over the corners (margins are the lower of read SNM less 120 mV and write trip less 150 mV)\n" $fixed_code $fixed_margin]
inuwel::write_file [file join $root doc calibration_record.txt] "# Generated by scripts/calibrate.tcl (make calibrate) from the calibration bench, with the driver as [join [lmap {view names} $views {format "%s at %s" $view [join $names {, }]}] {, and }]\n$record"
puts "calibrate: wrote tcl/calibration.tcl and doc/calibration_record.txt"
puts $record
