# Whole-circuit testbench

lappend auto_path [file join [pwd] tcl]
package require inuwel

set root [pwd]
set folder $::env(SIGNOFF_DIR)
set errors 0

inuwel::cosim_counter $root $folder

# Circuit of one run: the sensor and counter of the top level alone, or the whole top level with the monitor array
proc circuit {code part} {
    global root folder
    set text "
.include $::env(SIGNOFF_NETLIST)
.include $inuwel::stdcells
.include [file join $folder counter_cosim.spice]
.include $root/spice/inuwel_top.spice

* supplies
vdd vdd 0 {vdd}
vsm vsm 0 {vsm}
vsma vsma 0 {vsm}
vlogic logic 0 {vdd}

* inputs through kit buffers
xb_clock clk clock_source logic 0 sg13g2_buf_1
xb_reset rst_n reset_source logic 0 sg13g2_buf_1
xb_start start start_source logic 0 sg13g2_buf_1
xb_shift shift shift_source logic 0 sg13g2_buf_1
xb_pd pd pd_source logic 0 sg13g2_buf_1

* tester loads on the outputs
xl_sdo sdo_pad sdo logic 0 sg13g2_buf_1
xl_done done_pad done logic 0 sg13g2_buf_1
xl_sync_n sync_n_pad sync_n logic 0 sg13g2_buf_1
xl_sync_p sync_p_pad sync_p logic 0 sg13g2_buf_1
"
    if {$part eq "measure"} {
        append text "
* sensor and counter as in inuwel_top, with its estimated wire loads
[inuwel::sensor_counter vdd vdd]
"
        return $text
    }

    append text "
* fuse code
"
    foreach k {0 1 2 3} {
        set bit [expr {($code >> $k) & 1}]
        append text "vwid$k wid${k}_source 0 [expr {$bit ? {{vdd}} : 0}]\nxb_wid$k wid$k wid${k}_source logic 0 sg13g2_buf_1\n"
    }
    append text "
* row and column inputs through kit buffers
xb_select sel select_source logic 0 sg13g2_buf_1
xb_pre pre_n pre_source logic 0 sg13g2_buf_1
xb_we we we_source logic 0 sg13g2_buf_1
xb_din din din_source logic 0 sg13g2_buf_1
xb_nbl nbl nbl_source logic 0 sg13g2_buf_1

* top level and monitor array
xtop clk rst_n start shift pd sdo done sel wid0 wid1 wid2 wid3 wl sync_n sync_p vdd vsm 0 inuwel_top
xarray wl pre_n we din nbl bl blb vsma logic 0 inuwel_array
"
    return $text
}

# Control commands that print each phase's start and end (name, start and end triples) with the time reached,
# stopping at each boundary and ending the run at the last
proc phase_control {phases} {
    set boundaries {}
    foreach {name start end} $phases {
        lappend boundaries [inuwel::seconds $start] [inuwel::seconds $end]
    }
    set boundaries [lsort -real -unique $boundaries]
    set text ""
    set command run
    foreach time $boundaries {
        set now 0
        if {$time > 0} {
            if {$time < [lindex $boundaries end]} {
                append text "stop when time > [format %g $time]\n"
            }
            append text "$command\nlet now = time\[length(time) - 1\] * 1e9\n"
            set command resume
            set now {$&now}
        }
        foreach {name start end} $phases {
            if {[inuwel::seconds $end] == $time} {
                append text "echo \"phase $name ends at $now ns\"\n"
            }
        }
        foreach {name start end} $phases {
            if {[inuwel::seconds $start] == $time} {
                append text "echo \"phase $name starts at $now ns\"\n"
            }
        }
        if {$time > 0 && $time < [lindex $boundaries end]} {
            append text "delete all\n"
        }
    }
    return $text
}

# Run A: wake the sensor from power-down and measure at the test conditions with the sensor and counter of the top
# level, as the powerdown testbench wakes it, then shift the counts out.
# Leave the driver and the monitor array to run B, because none of their nodes moves while the rings count
# and at tt they took over a third of the run's time.
# Clock edges at 4 ns + 8 ns k. pd falls just after the edge at 100 ns, the counter lets the clamps go on the edge
# at 156 ns and takes its first start on the 8th edge after pd (164 ns), and shifting begins at 361 ns.
set pd_fall 100.5e-9
set start_edge 164e-9
set shift_from 361e-9
set deck [inuwel::test_header]
append deck [circuit {} measure] "
vclock clock_source 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
vreset reset_source 0 pwl(0 0 10n 0 10.1n {vdd})
vpd pd_source 0 pwl(0 {vdd} [format %.1fn [expr {$pd_fall * 1e9}]] {vdd} [format %.1fn [expr {$pd_fall * 1e9 + 0.1}]] 0)
vstart start_source 0 pwl(0 0 159n 0 159.1n {vdd} 167n {vdd} 167.1n 0)
vshift shift_source 0 pwl(0 0 [format %.1fn [expr {$shift_from * 1e9}]] 0 [format %.1fn [expr {$shift_from * 1e9 + 0.1}]] {vdd})

* Set the switched rail to 0 V at the start, as the powerdown testbench does.
.ic v(xsensor.vring)=0
"
append deck {
.tran 20p 491n
.control
set wr_singlescale
set wr_vecnames
save v(pd) v(ro_off) v(ro_hold) v(ro_n) v(ro_p) v(sync_n) v(sync_p) v(sdo) v(done)
* Set trtol back to ngspice's default of 7, which ngspice lowers to 1 when a deck holds XSPICE devices, because at 1 the rings reject over a quarter of the steps and take 1.6 times the iterations.
* The powerdown testbench times the wake's rail and current at trtol 1; this run checks only its order.
set xtrtol=7
* Take steps of up to TSTEP while the rings run, whose edges the run compares with its own waveform, so 20 ps serve, from just before the clock edge at 164 ns that raises osc_en to the one at 356 ns that lowers it, and of up to TSTOP/50 outside.
* ngspice reads nostepsizelimit again at each resume, and each stop is deleted first because its condition still holds.
set nostepsizelimit
echo "phase wake starts at 0 ns"
stop when time > 162n
run
let now = time[length(time) - 1] * 1e9
echo "phase wake ends at $&now ns"
echo "phase count starts at $&now ns"
unset nostepsizelimit
delete all
stop when time > 358n
resume
let now = time[length(time) - 1] * 1e9
echo "phase count ends at $&now ns"
echo "phase shift starts at $&now ns"
set nostepsizelimit
delete all
resume
let now = time[length(time) - 1] * 1e9
echo "phase shift ends at $&now ns"
wrdata measure.txt v(pd) v(ro_off) v(ro_hold) v(ro_n) v(ro_p) v(sync_n) v(sync_p) v(sdo) v(done)
.endc
}
inuwel::simulate measure $deck -show {^phase }
set waves [inuwel::read_waves [file join $folder measure.txt]]
set vdd 1.0
set half [expr {$vdd / 2}]

# Find the edges of the wake and of the measurement, each of which must come exactly once after the supplies are up, in order
set edges [inuwel::single_edges $waves $half 1e-9 {pd_low v(pd) fall off_low v(ro_off) fall hold_low v(ro_hold) fall done_high v(done) rise}]
dict with edges {}
puts [format "pd low at %.2f ns, ro_off low at %.2f ns, ro_hold low at %.2f ns, done at %.2f ns" \
    [expr {$pd_low * 1e9}] [expr {$off_low * 1e9}] [expr {$hold_low * 1e9}] [expr {$done_high * 1e9}]]
if {!($pd_low < $off_low && $off_low < $hold_low && $hold_low < $start_edge && $start_edge < $done_high && $done_high < $shift_from)} {
    puts "the wake and measurement ran out of order"
    incr errors
}

# Check that the ring outputs stayed low while clamped
incr errors [llength [inuwel::clamped_rings $waves $vdd 20e-9 $hold_low]]

# Read the 16 bits, one before each shift edge
lassign [inuwel::shifted_counts [dict get $waves v(sdo)] [expr {$shift_from + 1e-9}] 8e-9 $vdd] n_count p_count

# Count ring edges while each synchronised gate is high
foreach ring {n p} count [list $n_count $p_count] {
    try {
        set expected [inuwel::gated_edges [dict get $waves v(ro_$ring)] [dict get $waves v(sync_$ring)] $half 1e-9]
    } trap {INUWEL GATE} message {
        puts "sync_$ring $message"
        incr errors
        continue
    }
    puts "ring $ring: shifted count $count, edges in the synchronised gate $expected"
    if {$count != $expected} {
        incr errors
    }
    set edges_$ring $expected
}

# Trim from the shifted counts, in both modes
set reached [format %g [expr {1e9 * [lindex [dict get $waves v(sdo)] end 0]}]]
puts "phase trim starts at $reached ns"
set code [inuwel::fuse_code $n_count $p_count]
set assist_code [inuwel::fuse_code -mode assist $n_count $p_count]
puts "counts $n_count and $p_count give code $code in the base mode and $assist_code in the assist mode"
puts "phase trim ends at $reached ns"

# Runs B and C: write and read the shared cell at the corner's conditions, at the base mode's code and then at the
# assist mode's code with nbl raised 0.45 ns before each write's sel falls and lowered 0.8 ns after it.
# Time each write from we's rise to sel's fall and each read while sel is high.
# The precharge opens 1 ns after each sel falls, the last time at 41 ns.
set write_one {3n 9n}
set read_one {15n 19n}
set write_zero {24n 30n}
set read_zero {36n 40n}
set stop 43n
set vsm $::env(SIGNOFF_VSM)
set half [expr {$vsm / 2}]
proc write_and_read {mode code} {
    global write_one read_one write_zero read_zero stop vsm half
    set phases [list drive 0 3n {write 1} 3n 10n {read 1} 14n 20n {write 0} 24n 31n {read 0} 35n $stop]
    set nbl 0
    if {$mode eq "assist"} {
        set nbl "pwl(0 0 8.55n 0 8.6n {vdd} 9.8n {vdd} 9.85n 0 29.55n 0 29.6n {vdd} 30.8n {vdd} 30.85n 0)"
    }
    set deck [inuwel::header]
    append deck [circuit $code whole] "
vclock clock_source 0 0
vreset reset_source 0 0
vpd pd_source 0 0
vstart start_source 0 0
vshift shift_source 0 0
vselect select_source 0 pwl(0 0 4n 0 4.1n {vdd} 9n {vdd} 9.1n 0 15n 0 15.1n {vdd} 19n {vdd} 19.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 36n 0 36.1n {vdd} 40n {vdd} 40.1n 0)
vpre pre_source 0 pwl(0 0 3n 0 3.1n {vdd} 10n {vdd} 10.1n 0 14n 0 14.1n {vdd} 20n {vdd} 20.1n 0 24n 0 24.1n {vdd} 31n {vdd} 31.1n 0 35n 0 35.1n {vdd} 41n {vdd} 41.1n 0)
vwe we_source 0 pwl(0 0 3n 0 3.1n {vdd} 10n {vdd} 10.1n 0 24n 0 24.1n {vdd} 31n {vdd} 31.1n 0)
vdin din_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vnbl nbl_source 0 $nbl
"

    # Start every other cell in a pattern, and the shared cell at 0
    set stored [dict create xrow0 0]
    for {set k 1} {$k < 16} {incr k} {
        dict set stored xrow$k [expr {$k % 2}]
        dict set stored xcol$k [expr {($k + 1) % 2}]
    }
    set nodes {}
    dict for {cell value} $stored {
        append deck ".ic v(xarray.$cell.q)=[expr {$value ? $::env(SIGNOFF_VSM) : 0}] v(xarray.$cell.qb)=[expr {$value ? 0 : $::env(SIGNOFF_VSM)}]\n"
        lappend nodes v(xarray.$cell.q)
    }
    # Hold every node to ground through 10 GOhm, because the counter is in reset, so the header is off and the
    # rings' rail floats, and the operating point of the limited rings then fails at ss, -40 C.
    append deck "
.option rshunt=1e10
.tran 10p $stop
.control
set wr_singlescale
set wr_vecnames
save v(bl) v(blb) v(wl) v(sel) v(pre_n) v(we) v(nbl) i(vsm) [join $nodes]
[phase_control $phases]wrdata pattern_$mode.txt v(bl) v(blb) v(wl) v(sel) v(pre_n) v(we) v(nbl) i(vsm) [join $nodes]
.endc
"
    inuwel::simulate pattern_$mode $deck -show {^phase }
    set waves [inuwel::read_waves [file join $::env(SIGNOFF_DIR) pattern_$mode.txt]]
    set errors 0

    # Check the shared cell after each write
    foreach {window value} [list $write_one 1 $write_zero 0] {
        set time [expr {[inuwel::seconds [lindex $window 1]] + 0.5e-9}]
        set q [inuwel::value_at [dict get $waves v(xarray.xrow0.q)] $time]
        if {($q > $half) != $value} {
            puts [format "%s mode: write %d failed: q is %.3f V" $mode $value $q]
            incr errors
        }
    }

    # Judge each read by its bit-line split 0.3 ns after the word line crosses half of its level
    set sense_delay 0.3e-9
    set split_min 0.05
    set reads [inuwel::read_splits $waves [list 1 {*}[lmap time $read_one {inuwel::seconds $time}] \
        0 {*}[lmap time $read_zero {inuwel::seconds $time}]] $sense_delay $split_min]
    foreach read $reads {
        set line [format "%s mode: read %d: split %.1f mV in the stored direction at %.3f ns, %.1f ns after the word line's half level" \
            $mode [dict get $read value] [expr {1e3 * [dict get $read split]}] [expr {1e9 * ([dict get $read half] + $sense_delay)}] \
            [expr {1e9 * $sense_delay}]]
        if {[dict get $read reach] eq {}} {
            append line [format ", and never %.0f mV before the word line falls" [expr {1e3 * $split_min}]]
        } else {
            append line [format ", %.0f mV after %.3f ns" [expr {1e3 * $split_min}] [expr {1e9 * [dict get $read reach]}]]
        }
        puts $line
        if {[dict get $read split] < $split_min} {
            incr errors
        }
    }
    set worst_read [inuwel::worst_read $reads]

    # Take the high bit line's lowest level in each write while the word line is up
    set writes [inuwel::write_high_levels $waves [list 1 {*}[lmap time $write_one {inuwel::seconds $time}] \
        0 {*}[lmap time $write_zero {inuwel::seconds $time}]]]
    foreach write $writes {
        puts [format "%s mode: write %d: high bit line %s lowest at %.1f mV while the word line is above half its level, %.3f to %.3f ns" \
            $mode [dict get $write value] [dict get $write line] [expr {1e3 * [dict get $write lowest]}] [expr {1e9 * [dict get $write rise]}] [expr {1e9 * [dict get $write fall]}]]
    }
    set write_high_min [inuwel::least $writes lowest]
    # Take the written line's lowest level until we falls, because the boost of the assist mode reaches its depth
    # after sel has fallen
    set low_lines {}
    foreach {window line} [list {3n 10n} blb {24n 31n} bl] {
        lappend low_lines [inuwel::lowest [dict get $waves v($line)] {*}[lmap time $window {inuwel::seconds $time}]]
    }
    set low_line [tcl::mathfunc::max {*}$low_lines]
    puts [format "%s mode: the written bit lines' lowest levels %s mV" $mode [join [lmap value $low_lines {format %.1f [expr {1e3 * $value}]}] " and "]]

    # Check the boost's window in each assisted write: nbl 0.7 to 1.1 ns before the word line falls through half its
    # level, low again only after the word line is below 50 mV, and at least 0.1 ns before we falls
    set advances {}
    if {$mode eq "assist"} {
        foreach {name window} [list {write 1} {3n 10.8n} {write 0} {24n 31.8n}] {
            set timing [inuwel::boost_timing $waves {*}[lmap time $window {inuwel::seconds $time}] $::env(SIGNOFF_VDD) 0.05]
            set advance [expr {1e9 * [dict get $timing advance]}]
            set clearance [expr {1e9 * [dict get $timing clearance]}]
            set before_we [expr {1e9 * [dict get $timing before_we]}]
            puts [format "assist mode: %s: nbl rises %.3f ns before the word line's half point, falls %.3f ns after the word line is below 50 mV and %.3f ns before we falls" \
                $name $advance $clearance $before_we]
            if {$advance < 0.7 || $advance > 1.1 || $clearance <= 0 || $before_we < 0.1} {
                puts "assist mode: $name: the boost lies outside its window"
                incr errors
            }
            lappend advances $advance
        }
    }

    # Check that no other cell was disturbed
    foreach cell [inuwel::lost_cells $waves $stored $half xarray xrow0] {
        puts "$mode mode: cell $cell lost its [dict get $stored $cell]"
        incr errors
    }

    # Time each select and deselect of the word line: the select from sel's half point until the word line stays within
    # 5 mV of its level, the deselect from sel's half point until it drops below 50 mV, its level when pre_n crosses half
    # VDD after the deselect, and the charge from VSM in the 2 ns after each half point above the draw at their end.
    # Each window runs from before sel rises until after the precharge opens.
    set timings [inuwel::select_timing $waves {3.5e-9 10.8e-9 14.5e-9 20.8e-9 24.5e-9 31.8e-9 35.5e-9 41.8e-9} \
        $::env(SIGNOFF_VDD) 5e-3 50e-3 2e-9]
    foreach timing $timings name {{write 1} {read 1} {write 0} {read 0}} {
        puts "$mode mode: [inuwel::select_line $name $timing]"
    }

    # Take the word line's dip below ground as the pull-down lets go at each select
    set undershoot [expr {-1e3 * [inuwel::lowest [dict get $waves v(wl)] 0 43e-9]}]
    return [dict create errors $errors worst_read $worst_read write_high_min $write_high_min low_line $low_line \
        timings $timings level [dict get [lindex $timings 1] level] undershoot $undershoot advances $advances]
}
set base [write_and_read base $code]
set assist [write_and_read assist $assist_code]
incr errors [dict get $base errors]
incr errors [dict get $assist errors]

inuwel::report [dict create \
    errors $errors \
    count_n $n_count \
    count_p $p_count \
    code $code \
    assist_code $assist_code \
    wake_to_done_ns [expr {($done_high - $pd_low) * 1e9}] \
    read_split_mv [expr {1e3 * [dict get $base worst_read split]}] \
    read_split_assist_mv [expr {1e3 * [dict get $assist worst_read split]}] \
    write_high_min_mv [expr {1e3 * min([dict get $base write_high_min], [dict get $assist write_high_min])}] \
    write_high_drop_mv [expr {1e3 * ($vsm - min([dict get $base write_high_min], [dict get $assist write_high_min]))}] \
    write_low_assist_mv [expr {1e3 * [dict get $assist low_line]}] \
    wl_level_mv [expr {1e3 * [dict get $base level]}] \
    wl_level_assist_mv [expr {1e3 * [dict get $assist level]}] \
    wl_undershoot_mv [expr {max([dict get $base undershoot], [dict get $assist undershoot])}] \
    boost_advance_min_ns [tcl::mathfunc::min {*}[dict get $assist advances]] \
    boost_advance_max_ns [tcl::mathfunc::max {*}[dict get $assist advances]]]
inuwel::report [inuwel::select_figures [concat [dict get $base timings] [dict get $assist timings]]]

# Leave the time to 50 mV out when a read never got there, which the errors count already holds
set reaches [lmap mode {base assist} {dict get [set $mode] worst_read reach}]
if {{} in $reaches} {
    puts "a read never reached 50 mV, so there is no figure read_split_time_ns"
} else {
    inuwel::report [dict create read_split_time_ns [expr {1e9 * [tcl::mathfunc::max {*}$reaches]}]]
}
