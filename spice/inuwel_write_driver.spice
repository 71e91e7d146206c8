* Write driver

.subckt inuwel_write_driver we din bl blb vsma vdd vss
* data buffer
xn1 dinb din vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1 dinb din vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2 data dinb vss vss sg13_lv_nmos w=0.3u l=0.13u
xp2 data dinb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* bit-line pull-downs
xnbl bl dinb mbl vss sg13_lv_nmos w=1u l=0.13u      $ discharges the column well below the trip voltage
xnwbl mbl we vss vss sg13_lv_nmos w=1u l=0.13u
xnblb blb data mblb vss sg13_lv_nmos w=1u l=0.13u
xnwblb mblb we vss vss sg13_lv_nmos w=1u l=0.13u

* hold enables, low while a line is to stay high
xphbl hold_bl_n we vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xphbl2 hold_bl_n data vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnhbl hold_bl_n we nhbl vss sg13_lv_nmos w=0.6u l=0.13u   $ stacked pair at twice the width, like one 0.3 um device
xnhbl2 nhbl data vss vss sg13_lv_nmos w=0.6u l=0.13u
xphblb hold_blb_n we vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xphblb2 hold_blb_n dinb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnhblb hold_blb_n we nhblb vss sg13_lv_nmos w=0.6u l=0.13u
xnhblb2 nhblb dinb vss vss sg13_lv_nmos w=0.6u l=0.13u

* Shift the hold gates to VSMA, because a pMOS gate at VDD would leave the hold device partly on in a read.
xlsbl hold_bl_n hold_bl_gate hold_bl_gate_b vdd vsma vss inuwel_ls
xlsblb hold_blb_n hold_blb_gate hold_blb_gate_b vdd vsma vss inuwel_ls

* bit-line holds
xpubl bl hold_bl_gate vsma vsma sg13_lv_pmos w=4u l=0.13u ng=2      $ holds the high line within 50 mV while the written cell's zero side pulls on it
xpublb blb hold_blb_gate vsma vsma sg13_lv_pmos w=4u l=0.13u ng=2
.ends
