* Word line during power-up
.include ../spice/inuwel_ls.spice
.include ../spice/inuwel_driver.spice
.include ../spice/inuwel_array.spice
.include ../spice/inuwel_bitcell.spice
.include ../spice/inuwel_precharge.spice
.include ../spice/inuwel_write_driver.spice
.option method=gear reltol=1e-4

* Rail sequences at 1 V/us:
* 0 to 8 us, VSM up, VDD up, VDD down, VSM down (the datasheet order)
* 8 to 16 us, VDD leads VSM by 0.3 V up and lags it by 0.3 V down, starting from the state that the first
*   sequence leaves, not from discharged rails
* 16 to 22 us, VSM alone, rising from 0 to its level in vsm_ramp and falling as fast
* 22 to 30 us, VDD up fully while VSM is 0 (forbidden, reported apart)
* The row has a VSM source of its own, so that i(vsm) is the driver's alone.
* vsm_ramp is the fastest VSM ramp that the datasheet allows. With VDD off the units' n-well junctions
* lift wl with VSM until the hold conducts near VSM 0.4 V, so a faster ramp lifts it further; the
* power-up ramp testbench (make ramps) runs this deck at faster ramps.
.param lead=0.3
.param vsm_ramp=1u
vdd vdd 0 pwl(0 0 2u 0 3u {vdd} 4u {vdd} 5u 0
+ 8u 0 {8u+vdd*1u} {vdd} 13u {vdd} {13u+(vsm-vdd+lead)*1u} {vdd} {13u+(vsm+lead)*1u} 0
+ 22u 0 23u {vdd} 28u {vdd} 29u 0)
vsm vsm 0 pwl(0 0 1u {vsm} 6u {vsm} 7u 0
+ 8u 0 {8u+lead*1u} 0 {8u+(lead+vsm)*1u} {vsm} 13u {vsm} {13u+vsm*1u} 0
+ 16u 0 {16u+vsm_ramp} {vsm} 21u {vsm} {21u+vsm_ramp} 0
+ 24u 0 25u {vsm} 26u {vsm} 27u 0)
vsma vsma 0 pwl(0 0 1u {vsm} 6u {vsm} 7u 0
+ 8u 0 {8u+lead*1u} 0 {8u+(lead+vsm)*1u} {vsm} 13u {vsm} {13u+vsm*1u} 0
+ 16u 0 {16u+vsm_ramp} {vsm} 21u {vsm} {21u+vsm_ramp} 0
+ 24u 0 25u {vsm} 26u {vsm} 27u 0)
vlogic logic 0 pwl(0 0 2u 0 3u {vdd} 4u {vdd} 5u 0
+ 8u 0 {8u+vdd*1u} {vdd} 13u {vdd} {13u+(vsm-vdd+lead)*1u} {vdd} {13u+(vsm+lead)*1u} 0
+ 22u 0 23u {vdd} 28u {vdd} 29u 0)

* inputs held low through their buffers, pre_n high
vlow low_src 0 0
xbsel sel low_src logic 0 sg13g2_buf_1
xbw0 wid0 low_src logic 0 sg13g2_buf_1
xbw1 wid1 low_src logic 0 sg13g2_buf_1
xbw2 wid2 low_src logic 0 sg13g2_buf_1
xbw3 wid3 low_src logic 0 sg13g2_buf_1
xbpre pre_n logic logic 0 sg13g2_buf_1
xbwe we low_src logic 0 sg13g2_buf_1

* driver into the critical row
xdriver sel wid0 wid1 wid2 wid3 wl vdd vsm 0 inuwel_driver
xrow wl pre_n we 0 0 bl blb vsma logic 0 inuwel_array

* Start every bit cell with qb 20 mV above q, standing in for the mismatch that picks a cell's
* state at power-up. The schematic cells are exactly symmetric and would otherwise sit at their
* metastable point while VSMA is up, each drawing 1 to 28 uA through both inverters. At 125 C the
* offset leaks away while the rails are down, so only the first sequence surely starts resolved.
.ic v(xrow.xrow0.q)=0 v(xrow.xrow0.qb)=0.02 v(xrow.xrow1.q)=0 v(xrow.xrow1.qb)=0.02 v(xrow.xrow2.q)=0 v(xrow.xrow2.qb)=0.02 v(xrow.xrow3.q)=0 v(xrow.xrow3.qb)=0.02
+ v(xrow.xrow4.q)=0 v(xrow.xrow4.qb)=0.02 v(xrow.xrow5.q)=0 v(xrow.xrow5.qb)=0.02 v(xrow.xrow6.q)=0 v(xrow.xrow6.qb)=0.02 v(xrow.xrow7.q)=0 v(xrow.xrow7.qb)=0.02
+ v(xrow.xrow8.q)=0 v(xrow.xrow8.qb)=0.02 v(xrow.xrow9.q)=0 v(xrow.xrow9.qb)=0.02 v(xrow.xrow10.q)=0 v(xrow.xrow10.qb)=0.02 v(xrow.xrow11.q)=0 v(xrow.xrow11.qb)=0.02
+ v(xrow.xrow12.q)=0 v(xrow.xrow12.qb)=0.02 v(xrow.xrow13.q)=0 v(xrow.xrow13.qb)=0.02 v(xrow.xrow14.q)=0 v(xrow.xrow14.qb)=0.02 v(xrow.xrow15.q)=0 v(xrow.xrow15.qb)=0.02
+ v(xrow.xcol1.q)=0 v(xrow.xcol1.qb)=0.02 v(xrow.xcol2.q)=0 v(xrow.xcol2.qb)=0.02 v(xrow.xcol3.q)=0 v(xrow.xcol3.qb)=0.02 v(xrow.xcol4.q)=0 v(xrow.xcol4.qb)=0.02
+ v(xrow.xcol5.q)=0 v(xrow.xcol5.qb)=0.02 v(xrow.xcol6.q)=0 v(xrow.xcol6.qb)=0.02 v(xrow.xcol7.q)=0 v(xrow.xcol7.qb)=0.02 v(xrow.xcol8.q)=0 v(xrow.xcol8.qb)=0.02
+ v(xrow.xcol9.q)=0 v(xrow.xcol9.qb)=0.02 v(xrow.xcol10.q)=0 v(xrow.xcol10.qb)=0.02 v(xrow.xcol11.q)=0 v(xrow.xcol11.qb)=0.02 v(xrow.xcol12.q)=0 v(xrow.xcol12.qb)=0.02
+ v(xrow.xcol13.q)=0 v(xrow.xcol13.qb)=0.02 v(xrow.xcol14.q)=0 v(xrow.xcol14.qb)=0.02 v(xrow.xcol15.q)=0 v(xrow.xcol15.qb)=0.02

.save wl i(vdd) i(vsm) i(vsma)

* Cap the step at 20 ns, because a kit buffer on a dead rail otherwise stops the run with
* 'timestep too small'.
.tran 5n 30u 0 20n
.control
run

* Take the allowed sequences, then the forbidden order apart
meas tran wl_max max v(wl) from=0 to=22u
meas tran wl_vsm_alone max v(wl) from=16u to=22u
meas tran backfeed max i(vdd) from=0 to=22u
meas tran wl_reverse max v(wl) from=22u to=30u
meas tran reverse_draw min i(vdd) from=22u to=30u
meas tran vsm_idle find i(vsm) at=12u
let wl_max_mv = wl_max * 1e3
let wl_vsm_alone_mv = wl_vsm_alone * 1e3
let vdd_backfeed_ua = backfeed * 1e6
let wl_reverse_mv = wl_reverse * 1e3
let reverse_vdd_ma = -reverse_draw * 1e3
let vsm_idle_ua = -vsm_idle * 1e6

* Take the array's draw in the datasheet order, averaged over the VSM ramp and with both rails up.
* The cells flip within a few ns of each other, so a peak at this step size would not be resolved.
let vsma_draw = -i(vsma)
meas tran vsma_ramp_charge integ vsma_draw from=0 to=1u
meas tran vsma_steady find vsma_draw at=3.5u
let vsma_ramp_ua = vsma_ramp_charge / 1u * 1e6
let vsma_steady_na = vsma_steady * 1e9
print wl_max_mv wl_vsm_alone_mv vdd_backfeed_ua wl_reverse_mv reverse_vdd_ma vsm_idle_ua vsma_ramp_ua vsma_steady_na
.endc
.end
