* nMOS-weighted ring oscillator

.subckt inuwel_ro_n en clk vdd vss
* enable gate, its fall limited as a slow stage's
xnand_n1 node0 en nand_mid vss sg13_lv_nmos w=1u l=0.13u          $ switches well above the limiter, so the limiter sets the fall
xnand_n2 nand_mid node8 nand_limit vss sg13_lv_nmos w=1u l=0.13u
xnand_limit1 nand_limit vdd nand_limit_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=4   $ 4 x 4 units of 0.15/0.13, the W/L of one at 16 times its area
xnand_limit2 nand_limit_1 vdd nand_limit_2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xnand_limit3 nand_limit_2 vdd nand_limit_3 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xnand_limit4 nand_limit_3 vdd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xnand_p1 node0 en vdd vdd sg13_lv_pmos w=3u l=0.13u            $ as the fast stages
xnand_p2 node0 node8 vdd vdd sg13_lv_pmos w=3u l=0.13u

* Each stage falls through an nMOS switch into a limiter whose gate sits at vdd, so the limiter's area can grow
* for matching without loading the stage before. Slow and fast stages alternate.
xslow1_n node1 node0 slow1_limit vss sg13_lv_nmos w=1u l=0.13u             $ switch, a small part of the fall
xslow1_limit1 slow1_limit vdd slow1_limit_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=4   $ 4 x 4 units of 0.15/0.13 set the period and its nMOS move
xslow1_limit2 slow1_limit_1 vdd slow1_limit_2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xslow1_limit3 slow1_limit_2 vdd slow1_limit_3 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xslow1_limit4 slow1_limit_3 vdd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xslow1_p node1 node0 vdd vdd sg13_lv_pmos w=4u l=0.13u             $ strong pull-up keeps the rise a small part of the period
xfast2_n node2 node1 fast2_limit vss sg13_lv_nmos w=1u l=0.13u
xfast2_limit1 fast2_limit vdd fast2_limit_1 vss sg13_lv_nmos w=1.2u l=0.13u ng=4   $ 4 x 4 units of 0.3/0.13, so falls stay nMOS-limited
xfast2_limit2 fast2_limit_1 vdd fast2_limit_2 vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xfast2_limit3 fast2_limit_2 vdd fast2_limit_3 vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xfast2_limit4 fast2_limit_3 vdd vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xfast2_p node2 node1 vdd vdd sg13_lv_pmos w=3u l=0.13u             $ fast rise drives the next switch hard
xslow3_n node3 node2 slow3_limit vss sg13_lv_nmos w=1u l=0.13u
xslow3_limit1 slow3_limit vdd slow3_limit_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xslow3_limit2 slow3_limit_1 vdd slow3_limit_2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xslow3_limit3 slow3_limit_2 vdd slow3_limit_3 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xslow3_limit4 slow3_limit_3 vdd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xslow3_p node3 node2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xfast4_n node4 node3 fast4_limit vss sg13_lv_nmos w=1u l=0.13u
xfast4_limit1 fast4_limit vdd fast4_limit_1 vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xfast4_limit2 fast4_limit_1 vdd fast4_limit_2 vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xfast4_limit3 fast4_limit_2 vdd fast4_limit_3 vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xfast4_limit4 fast4_limit_3 vdd vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xfast4_p node4 node3 vdd vdd sg13_lv_pmos w=3u l=0.13u
xslow5_n node5 node4 slow5_limit vss sg13_lv_nmos w=1u l=0.13u
xslow5_limit1 slow5_limit vdd slow5_limit_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xslow5_limit2 slow5_limit_1 vdd slow5_limit_2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xslow5_limit3 slow5_limit_2 vdd slow5_limit_3 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xslow5_limit4 slow5_limit_3 vdd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xslow5_p node5 node4 vdd vdd sg13_lv_pmos w=4u l=0.13u
xfast6_n node6 node5 fast6_limit vss sg13_lv_nmos w=1u l=0.13u
xfast6_limit1 fast6_limit vdd fast6_limit_1 vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xfast6_limit2 fast6_limit_1 vdd fast6_limit_2 vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xfast6_limit3 fast6_limit_2 vdd fast6_limit_3 vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xfast6_limit4 fast6_limit_3 vdd vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xfast6_p node6 node5 vdd vdd sg13_lv_pmos w=3u l=0.13u
xslow7_n node7 node6 slow7_limit vss sg13_lv_nmos w=1u l=0.13u
xslow7_limit1 slow7_limit vdd slow7_limit_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xslow7_limit2 slow7_limit_1 vdd slow7_limit_2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xslow7_limit3 slow7_limit_2 vdd slow7_limit_3 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xslow7_limit4 slow7_limit_3 vdd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xslow7_p node7 node6 vdd vdd sg13_lv_pmos w=4u l=0.13u
xfast8_n node8 node7 fast8_limit vss sg13_lv_nmos w=1u l=0.13u
xfast8_limit1 fast8_limit vdd fast8_limit_1 vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xfast8_limit2 fast8_limit_1 vdd fast8_limit_2 vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xfast8_limit3 fast8_limit_2 vdd fast8_limit_3 vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xfast8_limit4 fast8_limit_3 vdd vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xfast8_p node8 node7 vdd vdd sg13_lv_pmos w=3u l=0.13u

* output buffer
xbuf1_n buf1 node0 vss vss sg13_lv_nmos w=0.3u l=0.13u      $ light load on the ring
xbuf1_p buf1 node0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xbuf2_n buf2 buf1 vss vss sg13_lv_nmos w=0.7u l=0.13u       $ fanout of about 2.5
xbuf2_p buf2 buf1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xbuf3_n clk buf2 vss vss sg13_lv_nmos w=1.5u l=0.13u        $ two flop and one clock-gate pins plus wire in 80 ps
xbuf3_p clk buf2 vdd vdd sg13_lv_pmos w=3u l=0.13u
.ends
