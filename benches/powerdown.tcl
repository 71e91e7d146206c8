# Sensor power-down and wake

lappend auto_path [file join [pwd] tcl]
package require inuwel

set root [pwd]
set folder $::env(SIGNOFF_DIR)
set vdd [inuwel::number $::env(SIGNOFF_VDD) VDD]
set half [expr {$vdd / 2.0}]
set errors 0
inuwel::cosim_counter $root $folder

# Clock edges at 4 ns + 8 ns k. pd falls just after the edge at 100 ns, the clamps let go on the edge at 156 ns,
# and the first start that the counter takes is on the 8th edge after pd (164 ns). The run ends before that start,
# because the system testbench wakes the sensor the same way at every corner and takes the measurement after it.
set pd_fall 100.5e-9
set start_edge 164e-9
set stop 162e-9

# Reset in power-down and wake, with a start just before the run ends, as the system testbench gives it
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
vshift shift_source 0 0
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

* Set the switched rail to 0 V at the start. The runs at tt and ff still started the wake with the rail partly
* charged, so they do not give the peak current of a wake from a discharged rail.
.ic v(xsensor.vring)=0

.tran 20p [format %.0fn [expr {$stop * 1e9}]]
.control
set wr_singlescale
set wr_vecnames
save v(pd) v(ro_off) v(ro_hold) v(xsensor.vring) v(ro_n) v(ro_p) i(vsensor)
* Keep the trtol of 1 that ngspice sets for a deck with XSPICE devices, because its default of 7 read the switched
* rail settled 1.3 ns early and the peak current 23% low at ss.
* Take steps of up to TSTOP/50 until just before pd falls, where only the counter's clock moves, and of up to TSTEP
* through the wake. ngspice reads nostepsizelimit again when it resumes, and the stop is deleted first because its
* condition still holds.
set nostepsizelimit
stop when time > 99n
run
unset nostepsizelimit
delete all
resume
let sensor_ma = -1e3 * i(vsensor)
wrdata wake.txt v(pd) v(ro_off) v(ro_hold) v(xsensor.vring) v(ro_n) v(ro_p) sensor_ma
.endc
"
inuwel::simulate wake $deck
set waves [inuwel::read_waves [file join $folder wake.txt]]

# Take edges only once the supplies are up, because the kit buffers' outputs bump past half VDD during the ramp
set edges_from 1e-9

# Find the wake's edges, each of which must come exactly once
set edges [inuwel::single_edges $waves $half $edges_from {pd_low v(pd) fall off_low v(ro_off) fall hold_low v(ro_hold) fall}]
dict with edges {}
puts [format "pd low at %.2f ns, ro_off low at %.2f ns, ro_hold low at %.2f ns" \
    [expr {$pd_low * 1e9}] [expr {$off_low * 1e9}] [expr {$hold_low * 1e9}]]
if {!($pd_low < $off_low && $off_low < $hold_low && $hold_low < $start_edge)} {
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
incr errors [llength [inuwel::clamped_rings $waves $vdd 20e-9 $hold_low]]

inuwel::report [dict create \
    errors $errors \
    rail_settle_ns [expr {$rail_settle * 1e9}] \
    inrush_ua [expr {$inrush * 1e3}]]
