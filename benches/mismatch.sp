* Word-line level under mismatch
.include ../spice/inuwel_ls.spice
.include ../spice/inuwel_driver.spice
.include ../spice/inuwel_array.spice
.include ../spice/inuwel_bitcell.spice
.include ../spice/inuwel_precharge.spice
.include ../spice/inuwel_write_driver.spice
.option method=gear reltol=1e-4

* supplies, logic inputs on a rail of their own
vdd vdd 0 {vdd}
vsm vsm 0 {vsm}
vlogic logic 0 {vdd}

* select at code 8
vsel sel_src 0 pwl(0 0 0.3n 0 0.4n {vdd})
vlow low_src 0 0
vhigh high_src 0 {vdd}
xbsel sel sel_src logic 0 sg13g2_buf_1
xbw0 wid0 low_src logic 0 sg13g2_buf_1
xbw1 wid1 low_src logic 0 sg13g2_buf_1
xbw2 wid2 low_src logic 0 sg13g2_buf_1
xbw3 wid3 high_src logic 0 sg13g2_buf_1
xbpre pre_n high_src logic 0 sg13g2_buf_1
xbwe we low_src logic 0 sg13g2_buf_1

* driver into the critical row
xdriver sel wid0 wid1 wid2 wid3 wl vdd vsm 0 inuwel_driver
xrow wl pre_n we 0 0 bl blb vsm logic 0 inuwel_array

* Start the row's cells at q low, because the operating point leaves them metastable and they
* would flip a nanosecond into the run and kick wl.
.ic v(xrow.xrow0.q)=0 v(xrow.xrow1.q)=0 v(xrow.xrow2.q)=0 v(xrow.xrow3.q)=0 v(xrow.xrow4.q)=0 v(xrow.xrow5.q)=0 v(xrow.xrow6.q)=0 v(xrow.xrow7.q)=0 v(xrow.xrow8.q)=0 v(xrow.xrow9.q)=0 v(xrow.xrow10.q)=0 v(xrow.xrow11.q)=0 v(xrow.xrow12.q)=0 v(xrow.xrow13.q)=0 v(xrow.xrow14.q)=0 v(xrow.xrow15.q)=0

.save wl
.tran 20p 3n
.control
run
meas tran level find v(wl) at=2.8n
let level_mv = level * 1e3
print level_mv
.endc
.end
