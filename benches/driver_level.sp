* Driver level at codes 0, 8 and 15
.include ../spice/inuwel_ls.spice
.include ../spice/inuwel_driver.spice
.include ../spice/inuwel_bitcell.spice
.option method=gear reltol=1e-4

* supplies, logic inputs on a rail of their own
vdd vdd 0 {vdd}
vsm vsm 0 {vsm}
vlogic logic 0 {vdd}

* select, then codes 0, 8 and 15 in windows that end at 3, 5 and 7 ns
vsel sel_src 0 pwl(0 0 0.3n 0 0.4n {vdd})
vw0 wid0_src 0 pwl(0 0 4.95n 0 5.05n {vdd})
vw1 wid1_src 0 pwl(0 0 4.95n 0 5.05n {vdd})
vw2 wid2_src 0 pwl(0 0 4.95n 0 5.05n {vdd})
vw3 wid3_src 0 pwl(0 0 2.95n 0 3.05n {vdd})
xbsel sel sel_src logic 0 sg13g2_buf_1
xbw0 wid0 wid0_src logic 0 sg13g2_buf_1
xbw1 wid1 wid1_src logic 0 sg13g2_buf_1
xbw2 wid2 wid2_src logic 0 sg13g2_buf_1
xbw3 wid3 wid3_src logic 0 sg13g2_buf_1

* driver into the critical row's 16 cells, bit lines held at VSM as after precharge
xdriver sel wid0 wid1 wid2 wid3 wl vdd vsm 0 inuwel_driver
xcell0 vsm vsm wl vsm 0 inuwel_bitcell
xcell1 vsm vsm wl vsm 0 inuwel_bitcell
xcell2 vsm vsm wl vsm 0 inuwel_bitcell
xcell3 vsm vsm wl vsm 0 inuwel_bitcell
xcell4 vsm vsm wl vsm 0 inuwel_bitcell
xcell5 vsm vsm wl vsm 0 inuwel_bitcell
xcell6 vsm vsm wl vsm 0 inuwel_bitcell
xcell7 vsm vsm wl vsm 0 inuwel_bitcell
xcell8 vsm vsm wl vsm 0 inuwel_bitcell
xcell9 vsm vsm wl vsm 0 inuwel_bitcell
xcell10 vsm vsm wl vsm 0 inuwel_bitcell
xcell11 vsm vsm wl vsm 0 inuwel_bitcell
xcell12 vsm vsm wl vsm 0 inuwel_bitcell
xcell13 vsm vsm wl vsm 0 inuwel_bitcell
xcell14 vsm vsm wl vsm 0 inuwel_bitcell
xcell15 vsm vsm wl vsm 0 inuwel_bitcell

* Start the row's cells at q low, because the operating point leaves them metastable and they
* would flip a nanosecond into the run and kick wl.
.ic v(xcell0.q)=0 v(xcell1.q)=0 v(xcell2.q)=0 v(xcell3.q)=0 v(xcell4.q)=0 v(xcell5.q)=0 v(xcell6.q)=0 v(xcell7.q)=0 v(xcell8.q)=0 v(xcell9.q)=0 v(xcell10.q)=0 v(xcell11.q)=0 v(xcell12.q)=0 v(xcell13.q)=0 v(xcell14.q)=0 v(xcell15.q)=0

.save wl
.tran 20p 7n
.control
run

* Print each code's level at the end of its window
meas tran level0 find v(wl) at=2.8n
meas tran level8 find v(wl) at=4.8n
meas tran level15 find v(wl) at=6.8n
let level_code0_mv = level0 * 1e3
let level_code8_mv = level8 * 1e3
let level_code15_mv = level15 * 1e3
let span_mv = level_code15_mv - level_code0_mv
print level_code0_mv level_code8_mv level_code15_mv span_mv
.endc
.end
