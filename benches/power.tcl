# Supply current during a measurement

lappend auto_path [file join [pwd] tcl]
package require inuwel

set root [pwd]
set counter [file join $root build inuwel_counter.spice]
if {![file exists $counter]} {
    error "there is no synthesised counter netlist $counter; run make first"
}

# Build the deck: rings, counter as kit cells, driver at mid-code, array idle
set deck [inuwel::header]
append deck "
.include $::env(SIGNOFF_NETLIST)
.include $inuwel::stdcells
.include $counter

* supplies, one source a block so that each part is measured apart
vsensor vdd_sensor 0 {vdd}
vcounter vdd_counter 0 {vdd}
vdriver vdd_driver 0 {vdd}
vdriver_vsm vsm_driver 0 {vsm}
varray vsma 0 {vsm}
vlogic logic 0 {vdd}

* bench inputs through kit buffers
vclock clock_source 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})
vpd pd_source 0 0
* Start on the 8th clock after reset, because the counter first wakes the rings.
vstart start_source 0 pwl(0 0 70n 0 70.1n {vdd} 78n {vdd} 78.1n 0)
vshift shift_source 0 0
vselect select_source 0 pwl(0 0 6n 0 6.1n {vdd})
vwid0 wid0_source 0 0
vwid1 wid1_source 0 0
vwid2 wid2_source 0 0
vwid3 wid3_source 0 pwl(0 0 1n 0 1.1n {vdd})
vprecharge pre_source 0 pwl(0 0 1n 0 1.1n {vdd})
vwrite we_source 0 0
vdata din_source 0 0
xb_clock clk clock_source logic 0 sg13g2_buf_1
xb_reset rst_n reset_source logic 0 sg13g2_buf_1
xb_start start start_source logic 0 sg13g2_buf_1
xb_shift shift shift_source logic 0 sg13g2_buf_1
xb_pd pd pd_source logic 0 sg13g2_buf_1
xb_select sel select_source logic 0 sg13g2_buf_1
xb_wid0 wid0 wid0_source logic 0 sg13g2_buf_1
xb_wid1 wid1 wid1_source logic 0 sg13g2_buf_1
xb_wid2 wid2 wid2_source logic 0 sg13g2_buf_1
xb_wid3 wid3 wid3_source logic 0 sg13g2_buf_1
xb_pre pre_n pre_source logic 0 sg13g2_buf_1
xb_we we we_source logic 0 sg13g2_buf_1
xb_din din din_source logic 0 sg13g2_buf_1

* blocks
xsensor osc_en ro_off ro_hold ro_n ro_p vdd_sensor 0 inuwel_sensor
xcounter clk rst_n start shift ro_n ro_p pd osc_en sdo done sync_n sync_p ro_off ro_hold vdd_counter 0 inuwel_counter
xdriver sel wid0 wid1 wid2 wid3 wl vdd_driver vsm_driver 0 inuwel_driver
xarray wl pre_n we din 0 bl blb vsma logic 0 inuwel_array
xcwire_osc_en osc_en 0 cparasitic c=5f
xcwire_ro_n ro_n 0 cparasitic c=10f
xcwire_ro_p ro_p 0 cparasitic c=10f
xcwire_ro_off ro_off 0 cparasitic c=3f
xcwire_ro_hold ro_hold 0 cparasitic c=3f

* tester loads on the outputs
xl_sdo sdo_pad sdo logic 0 sg13g2_buf_1
xl_done done_pad done logic 0 sg13g2_buf_1
xl_sync_n sync_n_pad sync_n logic 0 sg13g2_buf_1
xl_sync_p sync_p_pad sync_p logic 0 sg13g2_buf_1

* Solve with KLU at reltol 1e-3, because the counter's kit cells make this the largest deck. Each change alone read
* every current within 0.02% of ngspice's own solver at 1e-4 at tt, KLU in 82% and reltol 1e-3 in 84% of the time.
.option klu reltol=1e-3
* Hold every node to ground through 1 TOhm, at most 1.2 pA a node, because with the extracted sensor the long steps
* before the window cut the step to nothing at the clock input at 41 ns (hand runs at tt, with and without KLU).
.option rshunt=1e12

* Cap the step at 25 ps in the window, which read the supply current 0.2% below 15 ps steps in 71% of the time (hand runs at tt, KLU, reltol 1e-3).
* End 2 ns after the window, which closes 64 ns after osc_en rises at about 77 ns.
.tran 25p 143n
.control
save v(osc_en) i(vsensor) i(vcounter) i(vdriver) i(vdriver_vsm) v(ro_n) v(ro_p) v(wl)
* Take steps of up to TSTOP/50 through the wake and of up to TSTEP from just before osc_en rises, because the wake switches little.
* ngspice reads nostepsizelimit again when it resumes, and the stop is deleted first because its condition still holds.
set nostepsizelimit
stop when time > 75n
run
unset nostepsizelimit
delete all
resume
let half = 0.5 * @vlogic\[dc\]
meas tran osc_on when v(osc_en)=\$&half rise=1
let window_end = osc_on + 64n
let level_from = osc_on + 54n
meas tran sensor_avg avg i(vsensor) from=$&osc_on to=$&window_end
meas tran counter_avg avg i(vcounter) from=$&osc_on to=$&window_end
meas tran driver_vdd_avg avg i(vdriver) from=$&osc_on to=$&window_end
meas tran driver_vsm_avg avg i(vdriver_vsm) from=$&osc_on to=$&window_end
meas tran wl_level avg v(wl) from=$&level_from to=$&window_end
meas tran period_n trig v(ro_n) val=\$&half rise=4 targ v(ro_n) val=\$&half rise=10
meas tran period_p trig v(ro_p) val=\$&half rise=4 targ v(ro_p) val=\$&half rise=10
.endc
"
set log [inuwel::simulate power $deck]

# Add up the parts, as currents drawn from the supplies
# Count each driver supply by its magnitude, because the VSM twins' current returns into VDD and a signed sum would cancel it.
set rings [expr {-1e6 * [inuwel::value $log sensor_avg]}]
set counter_ua [expr {-1e6 * [inuwel::value $log counter_avg]}]
set driver_vdd [expr {-1e6 * [inuwel::value $log driver_vdd_avg]}]
set driver_vsm [expr {-1e6 * [inuwel::value $log driver_vsm_avg]}]
set driver [expr {abs($driver_vdd) + abs($driver_vsm)}]
inuwel::report [dict create \
    supply_current_ua [expr {$rings + $counter_ua + $driver}] \
    rings_ua $rings \
    counter_ua $counter_ua \
    driver_ua $driver \
    driver_vdd_ua $driver_vdd \
    driver_vsm_ua $driver_vsm \
    wl_mv [expr {1e3 * [inuwel::value $log wl_level]}] \
    f_n_mhz [expr {6e-6 / [inuwel::value $log period_n]}] \
    f_p_mhz [expr {6e-6 / [inuwel::value $log period_p]}]]
