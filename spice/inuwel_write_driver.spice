* Write driver

.subckt inuwel_write_driver we din nbl bl blb vsma vdd vss
* data buffer
xn1 dinb din vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1 dinb din vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2 data dinb vss vss sg13_lv_nmos w=0.3u l=0.13u
xp2 data dinb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn3 web we vss vss sg13_lv_nmos w=0.3u l=0.13u
xp3 web we vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* pull-down gates, NOR of web and the other side's data, so both pull-downs are off in a read
xpgbl1 gbl_mid web vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpgbl2 gbl din gbl_mid vdd sg13_lv_pmos w=1.2u l=0.13u
xngbl1 gbl web vss vss sg13_lv_nmos w=0.3u l=0.13u
xngbl2 gbl din vss vss sg13_lv_nmos w=0.3u l=0.13u
xpgblb1 gblb_mid web vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpgblb2 gblb dinb gblb_mid vdd sg13_lv_pmos w=1.2u l=0.13u
xngblb1 gblb web vss vss sg13_lv_nmos w=0.3u l=0.13u
xngblb2 gblb dinb vss vss sg13_lv_nmos w=0.3u l=0.13u

* bit-line pull-downs into the shared source, and its footer
xnbl bl gbl shared_source vss sg13_lv_nmos w=1u l=0.13u       $ discharges the column well below the trip voltage
xnblb blb gblb shared_source vss sg13_lv_nmos w=1u l=0.13u
xnfoot shared_source foot vss vss sg13_lv_nmos w=2u l=0.13u   $ as strong as the two 1 um footers that each pull-down had in series

* write enable delayed, so that the line reaches ground before a boost even when nbl is already high
xnd1 we_d1 we vss vss sg13_lv_nmos w=0.3u l=0.5u   $ long channels, so the plate falls 0.24 ns after a 20 fF line is below 50 mV at ff, -40 C
xpd1 we_d1 we vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xnd2 we_d2 we_d1 vss vss sg13_lv_nmos w=0.3u l=0.5u
xpd2 we_d2 we_d1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xnd3 we_d3 we_d2 vss vss sg13_lv_nmos w=0.3u l=0.5u
xpd3 we_d3 we_d2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u

* we and its delayed copy, NOR of web and the delayed inverse, so the boost ends as soon as we falls
xpk1 we_ok_mid web vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpk2 we_ok we_d3 we_ok_mid vdd sg13_lv_pmos w=1.2u l=0.13u
xnk1 we_ok web vss vss sg13_lv_nmos w=0.3u l=0.13u
xnk2 we_ok we_d3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* boost enable, NAND of nbl and we_ok, settled long before nbl rises
xpa1 boost_b nbl vdd vdd sg13_lv_pmos w=1u l=0.13u     $ turns the footer back on quickly when nbl falls
xpa2 boost_b we_ok vdd vdd sg13_lv_pmos w=1u l=0.13u
xna1 boost_b nbl boost_mid vss sg13_lv_nmos w=2u l=0.13u   $ nbl's input nearest the output, for a fall of about 60 ps at ss, -40 C
xna2 boost_mid we_ok vss vss sg13_lv_nmos w=2u l=0.13u
xnb boost boost_b vss vss sg13_lv_nmos w=3u l=0.13u    $ drives the plate inverter's 18 um of gate
xpb boost boost_b vdd vdd sg13_lv_pmos w=6u l=0.13u

* footer gate and plate, both inverted from boost, so the footer lets go as the plate starts to fall
xnf foot boost vss vss sg13_lv_nmos w=0.5u l=0.13u
xpf foot boost vdd vdd sg13_lv_pmos w=1u l=0.13u
xnpl plate boost vss vss sg13_lv_nmos w=6u l=0.13u     $ the plate's 64 fF falls within about 0.1 ns at ss, -40 C, VDD 0.95 V
xppl plate boost vdd vdd sg13_lv_pmos w=12u l=0.13u

* Take the boost and depth capacitors from the kit's MIM model card (sides in um) without the cap_cmim wrapper's
* 55 mOhm contact resistor, which made the power testbench's transient stop with 'timestep too small'.
cboost plate shared_source cmim_core w=6.5 l=6.5   $ 64 fF, a 150 mV step with the depth capacitor and the line
cdepth shared_source vss cmim_core w=14 l=14       $ 296 fF, holds the depth while a cell that has not flipped draws about 33 uA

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
