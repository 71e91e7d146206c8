* Sensor start-up
.include ../spice/inuwel_ro_n.spice
.include ../spice/inuwel_ro_p.spice
.include ../spice/inuwel_sensor.spice

* supplies
* Ramp VDD from zero, because the operating point of the rings fails at ss -40 C.
vdd vdd 0 dc {vdd} pwl(0 0 0.5n {vdd})
vss vss 0 0

* enable from rest through a kit buffer
vsource enable_source 0 pulse(0 {vdd} 1.5n 100p 100p 100n 200n)
xenable osc_en enable_source vdd vss sg13g2_buf_1

* sensor under test
xsensor osc_en vss vss ro_n ro_p vdd vss inuwel_sensor

* counter clock load on each ring
xsync_n1 sync_n1 ro_n vss vdd vdd vss sg13g2_dfrbpq_1
xsync_n2 sync_n2 ro_n vss vdd vdd vss sg13g2_dfrbpq_1
xgate_n gclk_n ro_n vss vdd vss sg13g2_lgcp_1
xwire_n ro_n vss cparasitic c=10f   $ estimated wire load
xsync_p1 sync_p1 ro_p vss vdd vdd vss sg13g2_dfrbpq_1
xsync_p2 sync_p2 ro_p vss vdd vdd vss sg13g2_dfrbpq_1
xgate_p gclk_p ro_p vss vdd vss sg13g2_lgcp_1
xwire_p ro_p vss cparasitic c=10f   $ estimated wire load

.option method=gear reltol=1e-4
.save v(osc_en) v(ro_n) v(ro_p) i(vdd)
* Steps of up to 10 ps, a thousandth of the start-up time that the row holds. The run ends after the extracted
* p ring's fourth rising edge at ss, which came after 24 ns.
.tran 10p 32n

.control
run
let low = 0.1*@vdd[dc]
let half = 0.5*@vdd[dc]
let high = 0.9*@vdd[dc]

* start-up to the end of the first full pulse
meas tran enable_time when v(osc_en)=$&half rise=1 td=1n
meas tran n_high when v(ro_n)=$&high rise=1 td=$&enable_time
meas tran n_full when v(ro_n)=$&low fall=1 td=$&n_high
meas tran p_high when v(ro_p)=$&high rise=1 td=$&enable_time
meas tran p_full when v(ro_p)=$&low fall=1 td=$&p_high
let n_start = n_full - enable_time
let p_start = p_full - enable_time
let osc_start_ns = 1e9*max(n_start, p_start)

* frequency over two periods once running
meas tran n_first when v(ro_n)=$&half rise=2 td=$&enable_time
meas tran n_last when v(ro_n)=$&half rise=4 td=$&enable_time
meas tran p_first when v(ro_p)=$&half rise=2 td=$&enable_time
meas tran p_last when v(ro_p)=$&half rise=4 td=$&enable_time
let f_n_mhz = 2e-6/(n_last - n_first)
let f_p_mhz = 2e-6/(p_last - p_first)

* supply current over the running part
meas tran supply_avg avg i(vdd) from=$&n_first to=$&n_last
let i_sensor_ua = -1e6*supply_avg

echo "osc_start_ns = $&osc_start_ns"
echo "f_n_mhz = $&f_n_mhz"
echo "f_p_mhz = $&f_p_mhz"
echo "i_sensor_ua = $&i_sensor_ua"
.endc
.end
