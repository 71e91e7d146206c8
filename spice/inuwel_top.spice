* INUWEL top level

.subckt inuwel_top clk rst_n start shift pd sdo done sel wid0 wid1 wid2 wid3 wl sync_n sync_p vdd vsm vss
* process sensor
xsensor osc_en ro_off ro_hold ro_n ro_p vdd vss inuwel_sensor

* test-mode counter
xcounter clk rst_n start shift ro_n ro_p pd osc_en sdo done sync_n sync_p ro_off ro_hold vdd vss inuwel_counter

* word-line driver
xdriver sel wid0 wid1 wid2 wid3 wl vdd vsm vss inuwel_driver

* estimated wire loads
xcwire_osc_en osc_en vss cparasitic c=5f    $ estimated wire load, counter to both ring enables
xcwire_wl wl vss cparasitic c=4f            $ estimated wire load, driver output to the row's first cell
xcwire_ro_n ro_n vss cparasitic c=10f       $ estimated wire load, ring to the counter's clock pins
xcwire_ro_p ro_p vss cparasitic c=10f
xcwire_ro_off ro_off vss cparasitic c=3f     $ estimated wire load, counter to the header buffer
xcwire_ro_hold ro_hold vss cparasitic c=3f
.ends
