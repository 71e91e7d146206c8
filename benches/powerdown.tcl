# Sensor power-down and wake

lappend auto_path [file join [pwd] tcl]
package require inuwel

set root [pwd]
set folder $::env(SIGNOFF_DIR)
set vdd [inuwel::number $::env(SIGNOFF_VDD) VDD]
set half [expr {$vdd / 2.0}]
set errors 0
inuwel::cosim_counter $root $folder

# Clock edges at 4 ns + 8 ns k. pd falls just after the edge at 100 ns, and the first start that the
# counter takes is on the 8th edge after it (164 ns).
set pd_fall 100.5e-9
set start_edge 164e-9
set shift_from 361e-9
set stop 500e-9

# Reset in power-down, wake, measure at once and shift the counts out
set deck [inuwel::header]
append deck "
.include $::env(SIGNOFF_NETLIST)
.include $inuwel::stdcells
.include [file join $folder counter_cosim.spice]

* Ramp the supplies from zero, because the operating point of the rings fails when cold.
vsensor vdd_sensor 0 dc {vdd} pwl(0 0 0.5n {vdd})
vcounter vdd_counter 0 dc {vdd} pwl(0 0 0.5n {vdd})
vlogic logic 0 dc {vdd} pwl(0 0 0.5n {vdd})

* inputs through kit buffers
vclock clock_source 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
vreset reset_source 0 pwl(0 0 10n 0 10.1n {vdd})
vpd pd_source 0 pwl(0 {vdd} [format %.1fn [expr {$pd_fall * 1e9}]] {vdd} [format %.1fn [expr {$pd_fall * 1e9 + 0.1}]] 0)
vstart start_source 0 pwl(0 0 159n 0 159.1n {vdd} 167n {vdd} 167.1n 0)
vshift shift_source 0 pwl(0 0 [format %.1fn [expr {$shift_from * 1e9}]] 0 [format %.1fn [expr {$shift_from * 1e9 + 0.1}]] {vdd})
xb_clock clk clock_source logic 0 sg13g2_buf_1
xb_reset rst_n reset_source logic 0 sg13g2_buf_1
xb_pd pd pd_source logic 0 sg13g2_buf_1
xb_start start start_source logic 0 sg13g2_buf_1
xb_shift shift shift_source logic 0 sg13g2_buf_1

* sensor and counter
[inuwel::sensor_counter vdd_sensor vdd_counter]

* tester loads on the outputs
xl_sdo sdo_pad sdo logic 0 sg13g2_buf_1
xl_done done_pad done logic 0 sg13g2_buf_1
xl_sync_n sync_n_pad sync_n logic 0 sg13g2_buf_1
xl_sync_p sync_p_pad sync_p logic 0 sg13g2_buf_1

* Start the switched rail discharged, as after a long power-down, which is the slowest wake and the largest in-rush.
.ic v(xsensor.vring)=0

.tran 10p [format %.0fn [expr {$stop * 1e9}]]
.control
set wr_singlescale
set wr_vecnames
save v(pd) v(ro_off) v(ro_hold) v(xsensor.vring) v(ro_n) v(ro_p) v(sync_n) v(sync_p) v(sdo) v(done) i(vsensor)
* Keep the trtol of 1 that ngspice sets for a deck with XSPICE devices through the wake, because its default of 7
* read the switched rail settled 1.3 ns early and the peak current 23% low at ss. Set 7 once the clamps let go
* at 156 ns, where only the count runs, whose edges the run compares with its own waveform.
* Take steps of up to TSTEP from just before pd falls, through the wake and while the rings run, to the clock
* edge at 356 ns that lowers osc_en, and of up to TSTOP/50 outside, where only the counter's clock moves.
* ngspice reads nostepsizelimit and xtrtol again at each resume, and each stop is deleted first because its condition still holds.
set nostepsizelimit
stop when time > 99n
run
unset nostepsizelimit
delete all
stop when time > 160n
resume
set xtrtol=7
delete all
stop when time > 358n
resume
set nostepsizelimit
delete all
resume
let sensor_ma = -1e3 * i(vsensor)
wrdata wake.txt v(pd) v(ro_off) v(ro_hold) v(xsensor.vring) v(ro_n) v(ro_p) v(sync_n) v(sync_p) v(sdo) v(done) sensor_ma
.endc
"
inuwel::simulate wake $deck
set waves [inuwel::read_waves [file join $folder wake.txt]]

# Take edges only once the supplies are up, because the kit buffers' outputs bump past half VDD during the ramp
set edges_from 1e-9

# Find the sequence's edges, each of which must come exactly once
foreach {name signal direction} {pd_low v(pd) fall off_low v(ro_off) fall hold_low v(ro_hold) fall done_high v(done) rise} {
    set times [inuwel::crossings_from [dict get $waves $signal] $half $direction $edges_from]
    if {[llength $times] != 1} {
        error "$signal changed [llength $times] times in the $direction direction, not once"
    }
    set $name [lindex $times 0]
}
puts [format "pd low at %.2f ns, ro_off low at %.2f ns, ro_hold low at %.2f ns, done at %.2f ns" \
    [expr {$pd_low * 1e9}] [expr {$off_low * 1e9}] [expr {$hold_low * 1e9}] [expr {$done_high * 1e9}]]
if {!($pd_low < $off_low && $off_low < $hold_low && $hold_low < $start_edge && $start_edge < $done_high)} {
    puts "the wake sequence ran out of order"
    incr errors
}

# Time the switched rail to 1% of VDD, and take the peak current into the sensor while it charges
set vring [dict get $waves v(xsensor.vring)]
if {[catch {inuwel::settle_time $vring $off_low $hold_low $vdd [expr {0.01 * $vdd}]} rail_settle]} {
    puts "the switched rail was not within 1% of VDD when the clamps let go ($rail_settle)"
    set rail_settle [expr {$hold_low - $off_low}]
    incr errors
}
set inrush [inuwel::highest [dict get $waves sensor_ma] $off_low $hold_low]
puts [format "switched rail within 1%% in %.2f ns, peak current %.1f uA" [expr {$rail_settle * 1e9}] [expr {$inrush * 1e3}]]

# Check that the ring outputs stayed low while clamped
foreach ring {n p} {
    set highest [inuwel::highest [dict get $waves v(ro_$ring)] 20e-9 $hold_low]
    if {$highest > 0.1 * $vdd} {
        puts [format "ro_%s reached %.3f V while clamped" $ring $highest]
        incr errors
    }
}

# Read the 16 bits, one before each shift edge, and compare with the ring edges in each synchronised gate
lassign [inuwel::shifted_counts [dict get $waves v(sdo)] [expr {$shift_from + 1e-9}] 8e-9 $vdd] n_count p_count
foreach ring {n p} count [list $n_count $p_count] {
    try {
        set passed [inuwel::gated_edges [dict get $waves v(ro_$ring)] [dict get $waves v(sync_$ring)] $half $edges_from]
    } trap {INUWEL GATE} message {
        puts "sync_$ring $message"
        incr errors
        continue
    }
    puts "ring $ring: shifted count $count, edges in the synchronised gate $passed"
    if {$count != $passed} {
        incr errors
    }
}

inuwel::report [dict create \
    errors $errors \
    rail_settle_ns [expr {$rail_settle * 1e9}] \
    inrush_ua [expr {$inrush * 1e3}] \
    wake_to_done_ns [expr {($done_high - $pd_low) * 1e9}] \
    count_n $n_count \
    count_p $p_count]
