* Word-line driver

.subckt inuwel_driver sel wid0 wid1 wid2 wid3 wl vdd vsm vss
* level shifters
xls_sel sel sel_latch sel_latchb vdd vsm vss inuwel_ls
xls0 wid0 en_vsm0 en_vdd0 vdd vsm vss inuwel_ls
xls1 wid1 en_vsm1 en_vdd1 vdd vsm vss inuwel_ls
xls2 wid2 en_vsm2 en_vdd2 vdd vsm vss inuwel_ls
xls3 wid3 en_vsm3 en_vdd3 vdd vsm vss inuwel_ls

* select buffer on VSM, a NOR2 of sel_latchb and pd_gate
* pd_gate rises about 0.2 ns after sel falls, while sel_latchb rises only after the shifter's slow
* edge, 1.3 ns at ss, -40 C (extracted); so the deselect takes pd_gate, and sel_latchb alone holds
* the buffer off while VDD is missing and pd_gate is low.
* Each 6 um device is two 3 um fingers, as drawn.
xmn_sel sel_vsm sel_latchb vss vss sg13_lv_nmos w=1u l=0.13u        $ holds sel_vsm low at power-up, when pd_gate is dead
xmn_selfast0 sel_vsm pd_gate vss vss sg13_lv_nmos w=3u l=0.13u    $ 6 um for the deselect: empties the eight NAND inputs and their wire within 0.2 ns at ss
xmn_selfast1 sel_vsm pd_gate vss vss sg13_lv_nmos w=3u l=0.13u
xmp_sel0 sel_vsm sel_latchb selp vsm sg13_lv_pmos w=3u l=0.13u     $ 6 um, and 6 um in series below drive about as a 3 um device, for the select edge
xmp_sel1 sel_vsm sel_latchb selp vsm sg13_lv_pmos w=3u l=0.13u
xmp_selfast0 selp pd_gate vsm vsm sg13_lv_pmos w=3u l=0.13u        $ turns off at deselect, so the fast pull-down does not fight the buffer; with pd_gate at VDD it sees 0.31 V of Vsg at most
xmp_selfast1 selp pd_gate vsm vsm sg13_lv_pmos w=3u l=0.13u

* leg enables, NAND2 on VSM
xmn_vsm0a gate_vsm0 en_vsm0 mid_vsm0 vss sg13_lv_nmos w=0.5u l=0.13u   $ one unit
xmn_vsm0b mid_vsm0 sel_vsm vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_vsm0a gate_vsm0 en_vsm0 vsm vsm sg13_lv_pmos w=0.3u l=0.13u
xmp_vsm0b gate_vsm0 sel_vsm vsm vsm sg13_lv_pmos w=0.9u l=0.13u
xmn_vdd0a gate_vdd0 en_vdd0 mid_vdd0 vss sg13_lv_nmos w=0.5u l=0.13u   $ one unit
xmn_vdd0b mid_vdd0 sel_vsm vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_vdd0a gate_vdd0 en_vdd0 vsm vsm sg13_lv_pmos w=0.3u l=0.13u
xmp_vdd0b gate_vdd0 sel_vsm vsm vsm sg13_lv_pmos w=0.3u l=0.13u

xmn_vsm1a gate_vsm1 en_vsm1 mid_vsm1 vss sg13_lv_nmos w=0.5u l=0.13u   $ two units
xmn_vsm1b mid_vsm1 sel_vsm vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_vsm1a gate_vsm1 en_vsm1 vsm vsm sg13_lv_pmos w=0.3u l=0.13u
xmp_vsm1b gate_vsm1 sel_vsm vsm vsm sg13_lv_pmos w=0.9u l=0.13u
xmn_vdd1a gate_vdd1 en_vdd1 mid_vdd1 vss sg13_lv_nmos w=0.5u l=0.13u   $ two units
xmn_vdd1b mid_vdd1 sel_vsm vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_vdd1a gate_vdd1 en_vdd1 vsm vsm sg13_lv_pmos w=0.3u l=0.13u
xmp_vdd1b gate_vdd1 sel_vsm vsm vsm sg13_lv_pmos w=0.3u l=0.13u

xmn_vsm2a gate_vsm2 en_vsm2 mid_vsm2 vss sg13_lv_nmos w=1u l=0.13u   $ four units
xmn_vsm2b mid_vsm2 sel_vsm vss vss sg13_lv_nmos w=1u l=0.13u
xmp_vsm2a gate_vsm2 en_vsm2 vsm vsm sg13_lv_pmos w=0.6u l=0.13u
xmp_vsm2b gate_vsm2 sel_vsm vsm vsm sg13_lv_pmos w=1.8u l=0.13u
xmn_vdd2a gate_vdd2 en_vdd2 mid_vdd2 vss sg13_lv_nmos w=1u l=0.13u   $ four units
xmn_vdd2b mid_vdd2 sel_vsm vss vss sg13_lv_nmos w=1u l=0.13u
xmp_vdd2a gate_vdd2 en_vdd2 vsm vsm sg13_lv_pmos w=0.6u l=0.13u
xmp_vdd2b gate_vdd2 sel_vsm vsm vsm sg13_lv_pmos w=0.6u l=0.13u

xmn_vsm3a gate_vsm3 en_vsm3 mid_vsm3 vss sg13_lv_nmos w=2u l=0.13u   $ eight units, about 25 fF of gate
xmn_vsm3b mid_vsm3 sel_vsm vss vss sg13_lv_nmos w=2u l=0.13u
xmp_vsm3a gate_vsm3 en_vsm3 vsm vsm sg13_lv_pmos w=1.2u l=0.13u
xmp_vsm3b gate_vsm3 sel_vsm vsm vsm sg13_lv_pmos w=1.8u l=0.13u   $ with vsm3b1, three times the enable pMOS, so the VSM twins' gates rise within 0.15 ns at deselect; the VDD twins need only reach VDD less a threshold
xmp_vsm3b1 gate_vsm3 sel_vsm vsm vsm sg13_lv_pmos w=1.8u l=0.13u
xmn_vdd3a gate_vdd3 en_vdd3 mid_vdd3 vss sg13_lv_nmos w=2u l=0.13u   $ eight units, about 25 fF of gate
xmn_vdd3b mid_vdd3 sel_vsm vss vss sg13_lv_nmos w=2u l=0.13u
xmp_vdd3a gate_vdd3 en_vdd3 vsm vsm sg13_lv_pmos w=1.2u l=0.13u
xmp_vdd3b gate_vdd3 sel_vsm vsm vsm sg13_lv_pmos w=1.2u l=0.13u

* pull-up units, VSM twins
xu_vsm0_0 wl gate_vsm0 vsm vsm sg13_lv_pmos w=0.5u l=0.6u ng=1   $ 15 kOhm at Vsg 1.2 V, long L for matching and corner tracking
xu_vsm1_0 wl gate_vsm1 vsm vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vsm1_1 wl gate_vsm1 vsm vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vsm2_0 wl gate_vsm2 vsm vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vsm2_1 wl gate_vsm2 vsm vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vsm2_2 wl gate_vsm2 vsm vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vsm2_3 wl gate_vsm2 vsm vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vsm3_0 wl gate_vsm3 vsm vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vsm3_1 wl gate_vsm3 vsm vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vsm3_2 wl gate_vsm3 vsm vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vsm3_3 wl gate_vsm3 vsm vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vsm3_4 wl gate_vsm3 vsm vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vsm3_5 wl gate_vsm3 vsm vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vsm3_6 wl gate_vsm3 vsm vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vsm3_7 wl gate_vsm3 vsm vsm sg13_lv_pmos w=0.5u l=0.6u ng=1

* pull-up units, VDD twins
xu_vdd0_0 wl gate_vdd0 vdd vsm sg13_lv_pmos w=0.5u l=0.6u ng=1   $ same unit, n-well on VSM
xu_vdd1_0 wl gate_vdd1 vdd vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vdd1_1 wl gate_vdd1 vdd vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vdd2_0 wl gate_vdd2 vdd vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vdd2_1 wl gate_vdd2 vdd vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vdd2_2 wl gate_vdd2 vdd vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vdd2_3 wl gate_vdd2 vdd vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vdd3_0 wl gate_vdd3 vdd vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vdd3_1 wl gate_vdd3 vdd vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vdd3_2 wl gate_vdd3 vdd vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vdd3_3 wl gate_vdd3 vdd vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vdd3_4 wl gate_vdd3 vdd vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vdd3_5 wl gate_vdd3 vdd vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vdd3_6 wl gate_vdd3 vdd vsm sg13_lv_pmos w=0.5u l=0.6u ng=1
xu_vdd3_7 wl gate_vdd3 vdd vsm sg13_lv_pmos w=0.5u l=0.6u ng=1

* VSM twin gate clamps
* Pull every VSM twin's gate to VSM while VDD is low, because the VSM logic is too slow below
* 0.4 V to follow a 1 V/us VSM ramp and the twins would lift wl. With VDD up a clamp sees at most
* 0.31 V of Vsg, so it only leaks into an enabled gate.
xmp_vsmclamp0 gate_vsm0 vdd vsm vsm sg13_lv_pmos w=0.5u l=0.3u
xmp_vsmclamp1 gate_vsm1 vdd vsm vsm sg13_lv_pmos w=0.5u l=0.3u
xmp_vsmclamp2 gate_vsm2 vdd vsm vsm sg13_lv_pmos w=0.5u l=0.3u
xmp_vsmclamp3 gate_vsm3 vdd vsm vsm sg13_lv_pmos w=0.5u l=0.3u

* VDD twin gate clamps
* Pull every VDD twin's gate to VDD while VSM lags, because the VSM NAND2 cannot hold it high then
* and the twins would lift wl from VDD.
xmp_vddclamp0 gate_vdd0 vsm vdd vsm sg13_lv_pmos w=3u l=0.13u   $ beats the NAND2 pMOS that drain the gate into the low VSM, now that the select buffer holds sel_vsm firmly low; at 1 um wl reached 101 mV at ss, 125 C with VDD 0.3 V ahead
xmp_vddclamp1 gate_vdd1 vsm vdd vsm sg13_lv_pmos w=3u l=0.13u
xmp_vddclamp2 gate_vdd2 vsm vdd vsm sg13_lv_pmos w=3u l=0.13u
xmp_vddclamp3 gate_vdd3 vsm vdd vsm sg13_lv_pmos w=3u l=0.13u

* pull-down from VDD logic
xmn_pdinv pd_gate sel vss vss sg13_lv_nmos w=2u l=0.13u   $ equal rise and fall at VDD
xmp_pdinv pd_gate sel vdd vdd sg13_lv_pmos w=4u l=0.13u     $ drives 16 um of gate and the riser: the pull-down and the select buffer
xmn_pd0 wl pd_gate vss vss sg13_lv_nmos w=2u l=0.13u   $ 4 um with pd1: empties wl within 0.1 ns once the units are off; outweighs the VDD twins while VDD leads VSM at power-up, once VDD is high enough to turn it on
xmn_pd1 wl pd_gate vss vss sg13_lv_nmos w=2u l=0.13u

* VDD-loss detector on VSM
* Drive both pull-downs from the detector's first stage alone, because a buffer chain on VSM
* stays undecided below 0.4 V while det follows VSM from 0 V up.
* Couple det to VSM through a pMOS gate and give the hold a long channel, because the n-well
* junctions and gates of the units lift wl by about a quarter of a VSM ramp until the hold
* conducts, and at -40 C neither the det pMOS nor a 0.13 um nMOS conducts below about 0.35 V.
xmp_det det vdd vsm vsm sg13_lv_pmos w=1u l=0.6u   $ wide, so det keeps up with a 1 V/us VSM ramp from 0.3 V
xmn_det det vdd vss vss sg13_lv_nmos w=1u l=0.6u   $ trips near VDD 0.5 V, and empties the det capacitor within a few ns of VDD rising
xmp_boot1 vsm det vsm vsm sg13_lv_pmos w=4u l=4u   $ two gates, 16 times the hold gate, hold det at 0.9 of a rising VSM against its wiring
xmp_boot2 vsm det vsm vsm sg13_lv_pmos w=4u l=4u
xmn_force sel_latch det vss vss sg13_lv_nmos w=1u l=0.13u   $ overrides the 0.3 um latch pMOS
xmn_hold wl det vss vss sg13_lv_nmos w=1u l=2u   $ long, since 0.13 um conducts 500 times less at 0.25 V and -40 C; leaks 25 nA at ff, 125 C

.ends
