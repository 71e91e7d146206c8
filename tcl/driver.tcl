# Driver stepped through a list of codes

namespace eval inuwel {
    variable code_ns 4.0
}

# Fuse pin waveform for a list of codes, 4 ns a code from 1 ns, 100 ps edges
proc inuwel::code_pwl {codes bit} {
    variable code_ns
    if {![llength $codes]} {
        error "the code list is empty"
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "code '$code' is not one of 0 to 15"
        }
    }
    set level [expr {([lindex $codes 0] >> $bit) & 1}]
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    for {set index 1} {$index < [llength $codes]} {incr index} {
        set next [expr {([lindex $codes $index] >> $bit) & 1}]
        if {$next == $level} {
            continue
        }
        set start [expr {0.95 + $code_ns * $index}]
        lappend points [format %.2fn $start] [expr {$level ? "{vdd}" : 0}]
        lappend points [format %.2fn [expr {$start + 0.1}]] [expr {$next ? "{vdd}" : 0}]
        set level $next
    }
    return "pwl([join $points { }])"
}

# Deck that selects the driver into the critical row and prints each code's level and VSM current.
# Give each code 4 ns, because a code change first lets go of one twin and then turns on the other
# through a level shifter's weak latch pMOS, and wl takes about 1.5 ns at ss to settle from the glitch.
proc inuwel::code_deck {codes} {
    variable code_ns
    set count [llength $codes]
    set stop [expr {1.0 + $code_ns * $count}]
    set sources ""
    for {set bit 0} {$bit < 4} {incr bit} {
        append sources "vw$bit wid${bit}_src 0 [code_pwl $codes $bit]\n"
    }
    set cells [join [lmap index {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {format "v(xrow.xrow%d.q)=0" $index}] " "]
    return "
.option method=gear reltol=1e-4

* supplies, logic inputs on a rail of their own
vdd vdd 0 {vdd}
vsm vsm 0 {vsm}
vlogic logic 0 {vdd}

* inputs
vsel sel_src 0 pwl(0 0 0.3n 0 0.4n {vdd})
${sources}vpre pre_src 0 {vdd}
vwe we_src 0 0
xbsel sel sel_src logic 0 sg13g2_buf_1
xbw0 wid0 wid0_src logic 0 sg13g2_buf_1
xbw1 wid1 wid1_src logic 0 sg13g2_buf_1
xbw2 wid2 wid2_src logic 0 sg13g2_buf_1
xbw3 wid3 wid3_src logic 0 sg13g2_buf_1
xbpre pre_n pre_src logic 0 sg13g2_buf_1
xbwe we we_src logic 0 sg13g2_buf_1

* driver into the critical row
xdriver sel wid0 wid1 wid2 wid3 wl vdd vsm 0 inuwel_driver
xrow wl pre_n we 0 0 bl blb vsm logic 0 inuwel_array

* Start the row's cells at q low, because the operating point leaves them metastable and they
* would flip a nanosecond into the run and kick wl.
.ic $cells

.save wl i(vsm)
.tran 20p [format %.1fn $stop]
.control
* Lift the 20 ps step limit, because the level sits flat for most of each window. At tt this read every
* level within 0.01 mV of the limited run in half the time.
set nostepsizelimit
run

* Print each code's level at the end of its window, and how far it moved in the last 0.4 ns
let settle_mv = 0
let step = 0
while step < $count
  let at_time = 4.8e-9 + step * [format %g [expr {$code_ns * 1e-9}]]
  let early_time = at_time - 0.4e-9
  let level = -1
  let early = -1
  let supply = 0
  meas tran level find v(wl) at=\$&at_time
  meas tran early find v(wl) at=\$&early_time
  meas tran supply find i(vsm) at=\$&at_time
  let level_mv = level * 1e3
  let vsm_ua = -supply * 1e6
  let moved_mv = abs(level - early) * 1e3
  if moved_mv > settle_mv
    let settle_mv = moved_mv
  end
  echo level_step\$&step = \$&level_mv
  echo vsm_step\$&step = \$&vsm_ua
  let step = step + 1
end
print settle_mv
.endc
"
}

# Levels (mV) and VSM currents (uA) of each step of a code deck's log
proc inuwel::code_results {log count} {
    set levels {}
    set currents {}
    for {set step 0} {$step < $count} {incr step} {
        lappend levels [value $log level_step$step]
        lappend currents [value $log vsm_step$step]
    }
    return [list $levels $currents [value $log settle_mv]]
}

# The one run of a bench under a signoff output folder, for a record: its folder, the driver's view in it
# ("extracted layout" or "schematic"), its header and its log. Fails unless the folder holds exactly one run of the
# bench and the run holds inuwel_driver.
proc inuwel::driver_run {folder bench} {
    set runs [glob -nocomplain -directory [file join $folder spec $bench] -type d *]
    if {[llength $runs] != 1} {
        error "found [llength $runs] runs of $bench in $folder, not one"
    }
    set run [lindex $runs 0]
    set cells [read_file [file join $run cells.spice]]
    if {![regexp -line {^\* inuwel_driver} $cells]} {
        error "the run $run holds no inuwel_driver"
    }
    return [dict create run $run \
        view [expr {[regexp -line {^\* inuwel_driver, extracted} $cells] ? "extracted layout" : "schematic"}] \
        header [read_file [file join $run header.spice]] \
        log [read_file [file join $run command.log]]]
}
