# Datasheet curves

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require inuwel

set runs [file join $root build signoff inuwel spec]
if {[set at [lsearch $argv -from]] >= 0} {
    set runs [file normalize [lindex $argv $at+1]]
}
set data [file join $root build plots]
file mkdir $data
set corners {tt ss ff sf fs}

# Read the figures of each run of a bench, keyed by corner and temperature
proc bench_runs {bench} {
    global runs
    set found [dict create]
    foreach folder [glob -nocomplain -directory [file join $runs $bench] -type d *] {
        if {![regexp {^(tt|ss|ff|sf|fs)_temp_(-?[0-9.]+)} [file tail $folder] -> corner temp]} {
            continue
        }
        set log [file join $folder command.log]
        if {![file exists $log]} {
            error "plots: the run [file tail $folder] of $bench has no command.log"
        }
        dict set found $corner [expr {round($temp)}] [inuwel::values [inuwel::read_file $log]]
    }
    if {![dict size $found]} {
        error "plots: no run of $bench under $runs"
    }
    return $found
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "plots: a run prints no $name"
    }
    return [dict get $figures $name]
}

# Level against code, and its deviation from typical, at each corner at -40 and 125 C
puts "plots: level against code"
set level [bench_runs level]
set typical [dict get $level tt 25]
set columns {}
set lines {}
for {set code 0} {$code < 16} {incr code} {
    set row [list $code]
    foreach corner $corners {
        foreach temp {-40 125} {
            if {![dict exists $level $corner $temp]} {
                error "plots: the level bench has no run at $corner, $temp C"
            }
            set value [figure [dict get $level $corner $temp] level_code${code}_mv]
            lappend row $value [expr {$value - [figure $typical level_code${code}_mv]}]
        }
    }
    lappend lines [join $row " "]
}
inuwel::write_file [file join $data level.dat] "[join $lines \n]\n"

# Worst margins over temperature against corner, with the trimmed, best fixed and typical codes
puts "plots: margins against corner"
set margins [bench_runs margins]
set lines {}
set index 0
foreach corner $corners {
    set row [list $index $corner]
    foreach name {rsnm_mv rsnm_fixed_mv rsnm_typical_mv write_trip_mv write_trip_fixed_mv write_trip_typical_mv} {
        set worst Inf
        foreach temp {-40 125} {
            if {![dict exists $margins $corner $temp]} {
                error "plots: the margins bench has no run at $corner, $temp C"
            }
            set worst [expr {min($worst, [figure [dict get $margins $corner $temp] $name])}]
        }
        lappend row $worst
    }
    lappend lines [join $row " "]
    incr index
}
inuwel::write_file [file join $data margins.dat] "[join $lines \n]\n"
set fixed_code [figure [dict get $margins tt -40] fixed_code]
set typical_code [figure [dict get $margins tt -40] typical_code]

# Ring counts against corner and temperature at VDD 1.0 V, from the ring fit record
puts "plots: ring counts"
set counts [dict create]
foreach line [split [inuwel::read_file [file join $root doc ring_fit_record.txt]] \n] {
    set fields [lmap field [split $line |] {string trim $field}]
    if {[llength $fields] == 8 && [lindex $fields 0] in $corners && [lindex $fields 2] == 1.0} {
        lassign $fields corner temp - n_count - p_count
        dict set counts $corner [expr {round($temp)}] [list $n_count $p_count]
    }
}
set lines {}
set index 0
foreach corner $corners {
    set row [list $index $corner]
    foreach temp {-40 25 125} {
        if {![dict exists $counts $corner $temp]} {
            error "plots: the ring fit record has no count at $corner, $temp C, 1.0 V"
        }
        lappend row {*}[dict get $counts $corner $temp]
    }
    lappend lines [join $row " "]
    incr index
}
inuwel::write_file [file join $data rings.dat] "[join $lines \n]\n"

# Worst k against code at each corner, from the calibration's table, with the codes that each corner's sensor can give
puts "plots: margins in sigma against code"
proc record_rows {name columns} {
    global root
    set rows {}
    foreach line [split [inuwel::read_file [file join $root doc $name]] \n] {
        set fields [lmap field [split $line |] {string trim $field}]
        if {[llength $fields] == $columns && [lindex $fields 0] in $::corners} {
            lappend rows $fields
        }
    }
    if {![llength $rows]} {
        error "plots: doc/$name holds no row of $columns fields"
    }
    return $rows
}
set worst_k [dict create]
foreach row [record_rows sigma_table.txt 16] {
    lassign $row corner temp vdd code level read_k - write_k - - assist_k - - - high_k
    foreach kind {read write assist} value [list $read_k $write_k [expr {min($assist_k, $high_k)}]] {
        set key [list $corner $code $kind]
        if {![dict exists $worst_k $key] || $value < [dict get $worst_k $key]} {
            dict set worst_k $key $value
        }
    }
}
set lines {}
for {set code 0} {$code < 16} {incr code} {
    set row [list $code]
    foreach corner $corners {
        foreach kind {read write assist} {
            if {![dict exists $worst_k [list $corner $code $kind]]} {
                error "plots: the sigma table has no $kind k at $corner, code $code"
            }
            lappend row [dict get $worst_k [list $corner $code $kind]]
        }
    }
    lappend lines [join $row " "]
}
inuwel::write_file [file join $data sigma.dat] "[join $lines \n]\n"

# Codes of each mode's map from the calibration record, base mode first, each with its read and write k
set rows [record_rows calibration_record.txt 18]
if {[llength $rows] != 2 * [llength $corners]} {
    error "plots: the calibration record holds [llength $rows] corner rows, not [expr {2 * [llength $corners]}]"
}
foreach mode {base assist} file {sigma_trimmed.dat sigma_assist.dat} first [list 0 [llength $corners]] {
    set lines {}
    set index 0
    foreach row [lrange $rows $first [expr {$first + [llength $corners] - 1}]] {
        if {[lindex $row 0] ne [lindex $corners $index]} {
            error "plots: the $mode mode's rows of the calibration record are not in corner order"
        }
        foreach code [lindex $row 8] {
            set write [dict get $worst_k [list [lindex $row 0] $code [expr {$mode eq "base" ? "write" : "assist"}]]]
            lappend lines "$index $code [dict get $worst_k [list [lindex $row 0] $code read]] $write"
        }
        incr index
    }
    inuwel::write_file [file join $data $file] "[join $lines \n]\n"
}

# Draw the curves
set script [string map [list @DATA@ $data @DOC@ [file join $root doc] @FIXED@ $fixed_code @TYPICAL@ $typical_code] {
set terminal pngcairo size 640,440 font "sans,10" noenhanced
set grid
set key outside right

set output "@DOC@/level_curves.png"
set multiplot layout 2,1
set ylabel "wl level (mV)"
set xrange [-0.5:15.5]
set xtics 1
set title "Word-line level against code, nominal supplies, extracted driver"
plot for [i=0:9] "@DATA@/level.dat" using 1:(column(2 + 2 * i)) with linespoints pointsize 0.5 \
    title word("tt-40 tt125 ss-40 ss125 ff-40 ff125 sf-40 sf125 fs-40 fs125", i + 1)
set title "Deviation from tt, 25 C"
set ylabel "deviation (mV)"
set xlabel "code"
plot for [i=0:9] "@DATA@/level.dat" using 1:(column(3 + 2 * i)) with linespoints pointsize 0.5 notitle
unset multiplot

set output "@DOC@/margins.png"
set multiplot layout 1,2
set xrange [-0.5:4.5]
set xtics ("tt" 0, "ss" 1, "ff" 2, "sf" 3, "fs" 4)
set xlabel "corner"
set key bottom right inside
unset title
set yrange [100:*]
set ylabel "worst read SNM (mV)"
plot "@DATA@/margins.dat" using 1:3 with linespoints title "trimmed", \
     "" using 1:4 with linespoints title "code @FIXED@ (fixed)", \
     "" using 1:5 with linespoints title "code @TYPICAL@ (typical)", \
     120 with lines dashtype 2 title "limit"
set ylabel "worst write trip (mV)"
plot "@DATA@/margins.dat" using 1:6 with linespoints title "trimmed", \
     "" using 1:7 with linespoints title "code @FIXED@ (fixed)", \
     "" using 1:8 with linespoints title "code @TYPICAL@ (typical)", \
     150 with lines dashtype 2 title "limit"
unset multiplot

set output "@DOC@/sigma_curves.png"
set multiplot layout 2,1
set autoscale y
set xrange [-0.5:15.5]
set xtics 1
set key outside right
unset xlabel
set ylabel "read k"
set title "Worst k, -40/125 C, both VDD ends, 200 draws, normal lobes"
plot for [i=0:4] "@DATA@/sigma.dat" using 1:(column(2 + 3 * i)) with lines linecolor i + 1 title word("tt ss ff sf fs", i + 1), \
     for [i=0:4] "@DATA@/sigma_trimmed.dat" using ($1 == i ? $2 : 1/0):3 with points pointtype 7 linecolor i + 1 notitle, \
     for [i=0:4] "@DATA@/sigma_assist.dat" using ($1 == i ? $2 : 1/0):3 with points pointtype 6 linecolor i + 1 notitle, \
     5 with lines dashtype 2 linecolor "black" title "5", 6 with lines dashtype 3 linecolor "black" title "6"
unset title
set ylabel "write k"
set xlabel "code (solid, filled: base mode; dashed, open: assist mode)"
plot for [i=0:4] "@DATA@/sigma.dat" using 1:(column(3 + 3 * i)) with lines linecolor i + 1 title word("tt ss ff sf fs", i + 1), \
     for [i=0:4] "@DATA@/sigma.dat" using 1:(column(4 + 3 * i)) with lines dashtype 2 linecolor i + 1 notitle, \
     for [i=0:4] "@DATA@/sigma_trimmed.dat" using ($1 == i ? $2 : 1/0):4 with points pointtype 7 linecolor i + 1 notitle, \
     for [i=0:4] "@DATA@/sigma_assist.dat" using ($1 == i ? $2 : 1/0):4 with points pointtype 6 linecolor i + 1 notitle, \
     5 with lines dashtype 2 linecolor "black" title "5", 6 with lines dashtype 3 linecolor "black" title "6"
unset multiplot
set xtics ("tt" 0, "ss" 1, "ff" 2, "sf" 3, "fs" 4)
set xlabel "corner"

set output "@DOC@/ring_counts.png"
set autoscale y
set xrange [-0.5:4.5]
set ylabel "count over 128 ns"
set key outside right
set title "Ring counts against corner, VDD 1.0 V, schematic rings"
plot "@DATA@/rings.dat" using 1:3 with linespoints title "ro_n -40 C", \
     "" using 1:5 with linespoints title "ro_n 25 C", \
     "" using 1:7 with linespoints title "ro_n 125 C", \
     "" using 1:4 with linespoints dashtype 2 title "ro_p -40 C", \
     "" using 1:6 with linespoints dashtype 2 title "ro_p 25 C", \
     "" using 1:8 with linespoints dashtype 2 title "ro_p 125 C"
}]
set path [file join $data curves.gp]
inuwel::write_file $path $script
puts "plots: running gnuplot"
foreach name {level_curves margins sigma_curves ring_counts} {
    file delete [file join $root doc $name.png]
}
exec gnuplot $path >@ stdout 2>@ stderr
foreach name {level_curves margins sigma_curves ring_counts} {
    if {![file exists [file join $root doc $name.png]]} {
        error "plots: gnuplot wrote no doc/$name.png"
    }
    puts "plots: wrote doc/$name.png"
}
