# Column of the monitor

namespace eval inuwel {
    variable write_ns 2.0
    variable sense_ns 0.3
}

# Lowest value at which a test still passes, by bisection with a fixed number of steps. The test is a command
# prefix that takes the value and returns 1 or 0, and it must pass at high and fail at low.
proc inuwel::bisect {low high steps test} {
    number $low "the low end"
    number $high "the high end"
    if {$high <= $low} {
        error "the high end $high is not above the low end $low"
    }
    if {![string is integer -strict $steps] || $steps < 1} {
        error "'$steps' is not a whole number of steps"
    }
    if {![pass_of [{*}$test $high]]} {
        return -code error -errorcode {INUWEL BISECT HIGH} "the test fails at the high end $high"
    }
    if {[pass_of [{*}$test $low]]} {
        error "the test passes at the low end $low"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[pass_of [{*}$test $middle]]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

proc inuwel::pass_of {answer} {
    if {$answer ni {0 1}} {
        error "the test answered '$answer', not 1 or 0"
    }
    return $answer
}

# Deck of the column: one write of a zero into the shared cell, or one read of its stored zero, with the word
# line from a source through the driver's output resistance. The cells of the column start in a pattern.
# A write in the assist mode raises nbl the boost time before the word line falls, or before we rises when early,
# and lowers it after the word line falls.
proc inuwel::column_deck {kind level resistance stored args} {
    variable write_ns
    variable stdcells
    if {$kind ni {write read}} {
        error "the column run is a write or a read, not '$kind'"
    }
    number $level "word-line level"
    number $resistance "driver resistance"
    set mode base
    set boost_ns 0.7
    set early 0
    foreach {option value} $args {
        switch -- $option {
            -mode {
                if {$value ni {base assist}} {
                    error "the mode '$value' is neither base nor assist"
                }
                set mode $value
            }
            -boost {set boost_ns [number $value "boost time"]}
            -early {
                if {$value ni {0 1}} {
                    error "the early nbl flag '$value' is not 0 or 1"
                }
                set early $value
            }
            default {error "inuwel::column_deck: unknown option $option"}
        }
    }
    if {$boost_ns <= 0 || $boost_ns >= $write_ns} {
        error "the boost time $boost_ns ns does not lie within the write time $write_ns ns"
    }
    set deck "[header]\n.include $::env(SIGNOFF_NETLIST)\n.include $stdcells\n"
    append deck "
* supplies, logic inputs on a rail of their own
vdd vdd 0 {vdd}
vsma vsma 0 {vsm}
vlogic logic 0 {vdd}

* column inputs through kit buffers
xb_pre pre_n pre_source logic 0 sg13g2_buf_1
xb_we we we_source logic 0 sg13g2_buf_1
xb_din din din_source logic 0 sg13g2_buf_1
xb_nbl nbl nbl_source logic 0 sg13g2_buf_1
vdin din_source 0 0
"
    if {$kind eq "write"} {
        set rise 2.0
        set fall [expr {$rise + 0.05 + $write_ns}]
        set stop [expr {$fall + 1.5}]
        append deck [format "vpre pre_source 0 pwl(0 0 1n 0 1.1n {vdd} %.2fn {vdd} %.2fn 0)\n" [expr {$fall + 0.5}] [expr {$fall + 0.6}]]
        append deck [format "vwe we_source 0 pwl(0 0 1n 0 1.1n {vdd} %.2fn {vdd} %.2fn 0)\n" [expr {$fall + 0.3}] [expr {$fall + 0.4}]]
        append deck [format "vwl wl_source 0 pwl(0 0 %.2fn 0 %.2fn %.6g %.2fn %.6g %.2fn 0)\n" $rise [expr {$rise + 0.1}] $level $fall $level [expr {$fall + 0.1}]]
        if {$mode eq "assist"} {
            set boost [expr {$early ? 0.1 : $fall - $boost_ns}]
            append deck [format "vnbl nbl_source 0 pwl(0 0 %.3fn 0 %.3fn {vdd} %.3fn {vdd} %.3fn 0)\n" $boost [expr {$boost + 0.05}] [expr {$fall + 0.15}] [expr {$fall + 0.2}]]
        } else {
            append deck "vnbl nbl_source 0 0\n"
        }
    } else {
        set rise 1.5
        set stop 3.0
        append deck "vpre pre_source 0 pwl(0 0 1n 0 1.1n {vdd})\nvwe we_source 0 0\nvnbl nbl_source 0 0\n"
        append deck [format "vwl wl_source 0 pwl(0 0 %.2fn 0 %.2fn %.6g)\n" $rise [expr {$rise + 0.1}] $level]
    }
    append deck [format "rwl wl_source wl %.6g\n" $resistance]
    append deck "
* column, and the row's load on the word line
xcolumn wl pre_n we din nbl bl blb vsma vdd 0 inuwel_column
xcwl wl 0 cparasitic c=20f    \$ estimated, 8 fF of row wire and 15 other cells' access gates
"
    set nodes {}
    dict for {cell value} $stored {
        set q [expr {$value ? "{vsm}" : 0}]
        set qb [expr {$value ? 0 : "{vsm}"}]
        append deck ".ic v(xcolumn.$cell.q)=$q v(xcolumn.$cell.qb)=$qb\n"
        lappend nodes v(xcolumn.$cell.q) v(xcolumn.$cell.qb)
    }
    set vectors "v(wl) v(bl) v(blb) v(nbl) v(xcolumn.xwrite.shared_source) [join $nodes]"
    append deck "
.tran 5p [format %.2fn $stop]
.control
set wr_singlescale
set wr_vecnames
save $vectors
run
wrdata column.txt $vectors
.endc
"
    return [dict create deck $deck rise_s [expr {$rise * 1e-9}] fall_s [expr {$kind eq "write" ? $fall * 1e-9 : Inf}] stop_s [expr {$stop * 1e-9}]]
}

# Largest move in mV of any stored node of the instance's cells from the rail that it holds, both nodes of each cell
proc inuwel::disturbance {waves stored vsm instance {except {}}} {
    number $vsm VSM
    set largest 0.0
    set where {}
    dict for {cell value} $stored {
        if {$cell in $except} {
            continue
        }
        foreach node {q qb} held [list $value [expr {!$value}]] {
            set name v($instance.$cell.$node)
            if {![dict exists $waves $name]} {
                error "the waves hold no $name"
            }
            set rail [expr {$held ? $vsm : 0.0}]
            foreach sample [dict get $waves $name] {
                set move [expr {1000.0 * abs([number [lindex $sample 1] "the level of $name"] - $rail)}]
                if {$move > $largest} {
                    set largest $move
                    set where $cell.$node
                }
            }
        }
    }
    return [list $largest $where]
}

# Cells of an instance that do not hold their stored value anywhere in a run
proc inuwel::lost_cells {waves stored half instance {except {}}} {
    set lost {}
    dict for {cell value} $stored {
        if {$cell in $except} {
            continue
        }
        set node v($instance.$cell.q)
        if {![dict exists $waves $node]} {
            error "the waves hold no $node"
        }
        foreach sample [dict get $waves $node] {
            if {([lindex $sample 1] > $half) != $value} {
                lappend lost $cell
                break
            }
        }
    }
    return $lost
}

# Output resistance of the driver at a code, from the level's drop under a 20 uA load
proc inuwel::driver_resistance {name code} {
    variable stdcells
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "the code '$code' is not an integer from 0 to 15"
    }
    set deck "[header]\n.include $::env(SIGNOFF_NETLIST)\n.include $stdcells\n"
    append deck "vdd vdd 0 {vdd}\nvsm vsm 0 {vsm}\nvlogic logic 0 {vdd}\n"
    append deck "vsel sel_source 0 pwl(0 0 0.3n 0 0.4n {vdd})\nxbsel sel sel_source logic 0 sg13g2_buf_1\n"
    for {set k 0} {$k < 4} {incr k} {
        append deck "vw$k wid${k}_source 0 [expr {($code >> $k) & 1 ? {{vdd}} : 0}]\nxbw$k wid$k wid${k}_source logic 0 sg13g2_buf_1\n"
    }
    append deck "xdriver sel wid0 wid1 wid2 wid3 wl vdd vsm 0 inuwel_driver\n"
    append deck "xcwl wl 0 cparasitic c=20f\n"
    append deck "iload wl 0 pwl(0 0 8n 0 8.1n 20u)\n"
    append deck ".tran 20p 12n\n.control\nsave wl\nrun\n"
    append deck "meas tran unloaded find v(wl) at=7.9n\nmeas tran loaded find v(wl) at=11.9n\n"
    append deck "let unloaded_mv = unloaded * 1000\nlet loaded_mv = loaded * 1000\nprint unloaded_mv loaded_mv\n.endc\n"
    set log [simulate $name $deck]
    set unloaded [value $log unloaded_mv]
    set loaded [value $log loaded_mv]
    if {$unloaded < 500} {
        error [format "the driver's level is %.1f mV, so it was never selected" $unloaded]
    }
    set drop [expr {$unloaded - $loaded}]
    if {$drop <= 0} {
        error [format "the level rose by %.3f mV under load" [expr {-$drop}]]
    }
    return [expr {$drop / 1000.0 / 20e-6}]
}

# DC write trip in mV of the half cell on bl at a word-line level, the cell's devices nominal. The bit lines run
# down to the low end, below ground for the trips of the assist mode, and the cell is first written to one there.
proc inuwel::write_trip_at {name level {low 0.0}} {
    number $level "word-line level"
    set vsm [number $::env(SIGNOFF_VSM) VSM]
    set path [write_path $vsm $low]
    set deck "[header]\n.include $::env(SIGNOFF_NETLIST)\n"
    append deck "vsm vsm 0 {vsm}\nvwl wl 0 $level\nvpath path 0 0\n"
    append deck [path_sources $path blw blbw path]
    append deck "xwrite blw blbw wl vsm 0 inuwel_bitcell\n"
    set file ${name}_sweep.txt
    file delete [file join $::env(SIGNOFF_DIR) $file]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nsave blw blbw xwrite.q xwrite.qb\n"
    append deck "dc vpath 0 [expr {[path_points $path] - 1}] 1\nwrdata $file v(blw) v(blbw) v(xwrite.q) v(xwrite.qb)\n.endc\n"
    simulate $name $deck
    set sweeps [read_sweeps [file join $::env(SIGNOFF_DIR) $file] [path_points $path]]
    if {[llength $sweeps] != 1} {
        error "the trip sweep holds [llength $sweeps] sweeps, not one"
    }
    return [lindex [write_trips [lindex $sweeps 0] $path $vsm] 0]
}
