* Process sensor

.subckt inuwel_sensor osc_en ro_off ro_hold ro_n ro_p vdd vss
* header gate buffer
xoff_n off_b ro_off vss vss sg13_lv_nmos w=0.3u l=0.13u
xoff_p off_b ro_off vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgate_n header_gate off_b vss vss sg13_lv_nmos w=0.15u l=1u     $ weak, so the header turns on over about 10 ns and the in-rush stays small
xgate_p header_gate off_b vdd vdd sg13_lv_pmos w=2u l=0.13u     $ turns the header off in well under a clock

* ring supply header
xheader vring header_gate vdd vdd sg13_lv_pmos w=60u l=0.25u ng=6   $ 7.5 mV drop with both rings running, 10 um fingers, 0.13 uA off at ff 125 C

* rings on the switched rail
xring_n osc_en ro_n vring vss inuwel_ro_n
xring_p osc_en ro_p vring vss inuwel_ro_p

* output clamps
xclamp_n ro_n ro_hold vss vss sg13_lv_nmos w=0.3u l=0.13u   $ holds the unpowered output low, little load on the ring clock
xclamp_p ro_p ro_hold vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
