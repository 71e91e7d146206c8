# Sensor current in power-down

lappend auto_path [file join [pwd] tcl]
package require inuwel

set vdd [inuwel::number $::env(SIGNOFF_VDD) VDD]

# Hold the sensor in power-down for 2 us, its current averaged over the last 0.5 us.
# Where leakage is small the switched rail is still drifting then, and the drift is printed.
set deck [inuwel::header]
append deck "
.include $::env(SIGNOFF_NETLIST)
.include $inuwel::stdcells

* Ramp the supplies from zero, because the operating point of the rings fails when cold.
vsensor vdd_sensor 0 dc {vdd} pwl(0 0 0.5n {vdd})
vlogic logic 0 dc {vdd} pwl(0 0 0.5n {vdd})
voff off_source 0 {vdd}
vhold hold_source 0 {vdd}
venable enable_source 0 0
xb_off ro_off off_source logic 0 sg13g2_buf_1
xb_hold ro_hold hold_source logic 0 sg13g2_buf_1
xb_enable osc_en enable_source logic 0 sg13g2_buf_1
xsensor osc_en ro_off ro_hold ro_n ro_p vdd_sensor 0 inuwel_sensor

[inuwel::ring_loads logic]
.tran 1n 2u
.control
save i(vsensor) v(xsensor.vring) v(ro_n) v(ro_p)
run
meas tran sensor_off avg i(vsensor) from=1.5u to=2u
meas tran vring_off find v(xsensor.vring) at=2u
meas tran vring_early find v(xsensor.vring) at=1.5u
meas tran ro_n_off max v(ro_n) from=1u to=2u
meas tran ro_p_off max v(ro_p) from=1u to=2u
.endc
"
set log [inuwel::simulate leakage $deck]
set sensor_off_na [expr {-1e9 * [inuwel::value $log sensor_off]}]
set vring_off [inuwel::value $log vring_off]
set vring_drift [expr {abs($vring_off - [inuwel::value $log vring_early])}]
puts [format "power-down: %.1f nA from VDD, switched rail at %.1f mV (moved %.2f mV in the last 0.5 us)" $sensor_off_na [expr {$vring_off * 1e3}] [expr {$vring_drift * 1e3}]]
inuwel::report [dict create \
    sensor_off_na $sensor_off_na \
    vring_off_mv [expr {$vring_off * 1e3}] \
    vring_drift_mv [expr {$vring_drift * 1e3}] \
    ro_n_off_mv [expr {[inuwel::value $log ro_n_off] * 1e3}] \
    ro_p_off_mv [expr {[inuwel::value $log ro_p_off] * 1e3}]]
