* Ring frequencies of the sensor, as inuwel::ring_frequencies in tcl/sensor.tcl measures them
.include ../spice/inuwel_ro_n.spice
.include ../spice/inuwel_ro_p.spice
.include ../spice/inuwel_sensor.spice
.option method=gear reltol=1e-4

* supply, ramped from zero because the rings' operating point fails when cold
vdd vdd 0 dc {vdd} pwl(0 0 0.5n {vdd})

* rings enabled through a kit buffer once the header has charged the ring rail, held neither off nor clamped
ven en_source 0 pwl(0 0 15n 0 15.1n {vdd})
xbuffer osc_en en_source vdd 0 sg13g2_buf_1
xsensor osc_en 0 0 ro_n ro_p vdd 0 inuwel_sensor

* counter clock loads, as inuwel::ring_loads
xsync_n1 sync_n1 ro_n 0 vdd vdd 0 sg13g2_dfrbpq_1
xsync_n2 sync_n2 ro_n 0 vdd vdd 0 sg13g2_dfrbpq_1
xgate_n gated_n ro_n 0 vdd 0 sg13g2_lgcp_1
xwire_n ro_n 0 cparasitic c=10f
xsync_p1 sync_p1 ro_p 0 vdd vdd 0 sg13g2_dfrbpq_1
xsync_p2 sync_p2 ro_p 0 vdd vdd 0 sg13g2_dfrbpq_1
xgate_p gated_p ro_p 0 vdd 0 sg13g2_lgcp_1
xwire_p ro_p 0 cparasitic c=10f

.tran 10p 34n
.control
save v(ro_n) v(ro_p) vdd
* long steps until the enable, steps of up to 10 ps from then on
set nostepsizelimit
stop when time > 14.8n
run
unset nostepsizelimit
delete all
resume

* Each ring's frequency over its second and third periods after the enable
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran period_n trig v(ro_n) val=$&half td=15n rise=2 targ v(ro_n) val=$&half td=15n rise=4
meas tran period_p trig v(ro_p) val=$&half td=15n rise=2 targ v(ro_p) val=$&half td=15n rise=4
let f_n_mhz = 2 / period_n / 1e6
let f_p_mhz = 2 / period_p / 1e6

* Each frequency as a fraction of the schematic's at tt (signoff sim signoff/inuwel_sensor.toml sensor_rings --schematic), and the lower one
let fractions = vector(2)
let fractions[0] = f_n_mhz / 418.5
let fractions[1] = f_p_mhz / 349.3
let f_n_fraction = fractions[0]
let f_p_fraction = fractions[1]
let lower_fraction = vecmin(fractions)
print f_n_mhz f_p_mhz f_n_fraction f_p_fraction lower_fraction
.endc
.end
