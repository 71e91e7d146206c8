# Word-line settling into long rows

lappend auto_path [file join [pwd] tcl]
package require inuwel

set lengths {64 128 256}
set codes {8 15}
set segment 16
set band 0.005

# Type out a row of cells on wl, its far end at wl_far, one wire segment each 16 cells.
# Each cell adds 0.5 fF of wire (2.5 um of Metal2) and each segment 13 Ohm (40 um at 0.3 um wide).
proc row {length} {
    global segment
    set text ""
    set node wl
    for {set first 0} {$first < $length} {incr first $segment} {
        set next [expr {$first + $segment >= $length ? "wl_far" : "wl_$first"}]
        append text "rwire_$first $node $next 13\n"
        append text "xcwire_$first $next 0 cparasitic c=[expr {0.5 * $segment}]f\n"
        for {set cell $first} {$cell < $first + $segment} {incr cell} {
            append text "xcell$cell vsm vsm $next vsm 0 inuwel_bitcell\n"
        }
        set node $next
    }

    # Start every cell at q low, because the operating point leaves them metastable
    set states {}
    for {set cell 0} {$cell < $length} {incr cell} {
        lappend states "v(xcell$cell.q)=0"
    }
    append text ".ic [join $states { }]\n"
    return $text
}

# Select at code 8 from 1 ns, deselect at 16 ns, then select at code 15 from 21 ns
proc deck {length} {
    set bits [lmap bit {0 1 2 3} {
        set low [expr {(8 >> $bit) & 1}]
        set high [expr {(15 >> $bit) & 1}]
        expr {$low == $high ? "dc [expr {$low ? {{vdd}} : 0}]" : "pwl(0 [expr {$low ? {{vdd}} : 0}] 18n [expr {$low ? {{vdd}} : 0}] 18.1n [expr {$high ? {{vdd}} : 0}])"}
    }]
    return "[inuwel::header]
.include $::env(SIGNOFF_NETLIST)
.include $inuwel::stdcells
.option method=gear reltol=1e-4

* supplies, logic inputs on a rail of their own
vdd vdd 0 {vdd}
vsm vsm 0 {vsm}
vlogic logic 0 {vdd}

* select twice, codes through kit buffers
vsel sel_src 0 pwl(0 0 1n 0 1.1n {vdd} 16n {vdd} 16.1n 0 21n 0 21.1n {vdd})
vw0 wid0_src 0 [lindex $bits 0]
vw1 wid1_src 0 [lindex $bits 1]
vw2 wid2_src 0 [lindex $bits 2]
vw3 wid3_src 0 [lindex $bits 3]
xbsel sel sel_src logic 0 sg13g2_buf_1
xbw0 wid0 wid0_src logic 0 sg13g2_buf_1
xbw1 wid1 wid1_src logic 0 sg13g2_buf_1
xbw2 wid2 wid2_src logic 0 sg13g2_buf_1
xbw3 wid3 wid3_src logic 0 sg13g2_buf_1

* driver into a row of $length cells, bit lines held at VSM as after precharge
xdriver sel wid0 wid1 wid2 wid3 wl vdd vsm 0 inuwel_driver
[row $length]
.tran 10p 36n
.control
save v(sel) v(wl_far)
run
set wr_singlescale
set wr_vecnames
wrdata settling_$length.txt v(sel) v(wl_far)
.endc
"
}

# Measure each row from the 50% point of sel to 5 mV of the level that it reaches
set figures [dict create]
foreach length $lengths {
    inuwel::simulate settling_$length [deck $length]
    set waves [inuwel::read_waves [file join $env(SIGNOFF_DIR) settling_$length.txt]]
    set half [expr {$env(SIGNOFF_VDD) / 2.0}]
    set selects [inuwel::crossings [dict get $waves v(sel)] $half rise]
    if {[llength $selects] != 2} {
        error "sel rose [llength $selects] times, not twice"
    }
    foreach code $codes start $selects stop {15.9e-9 35.9e-9} {
        set final [inuwel::value_at [dict get $waves v(wl_far)] $stop]
        set settle [inuwel::settle_time [dict get $waves v(wl_far)] $start $stop $final $band]
        puts [format "row of %d cells, code %d: %.3f V, settled to 5 mV in %.2f ns" $length $code $final [expr {$settle * 1e9}]]
        dict set figures settle_${length}_code${code}_ns [expr {$settle * 1e9}]
    }
}
inuwel::report $figures
