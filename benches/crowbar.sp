* Crowbar current into VDD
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

* select, then codes 0 to 15 at 4 ns each from 1 ns
* Give each code 4 ns, because a code change glitches wl for about 1.5 ns at ss.
vsel sel_src 0 pwl(0 0 0.3n 0 0.4n {vdd})
vw0 wid0_src 0 pulse(0 {vdd} 4.95n 100p 100p 3.9n 8n)
vw1 wid1_src 0 pulse(0 {vdd} 8.95n 100p 100p 7.9n 16n)
vw2 wid2_src 0 pulse(0 {vdd} 16.95n 100p 100p 15.9n 32n)
vw3 wid3_src 0 pulse(0 {vdd} 32.95n 100p 100p 31.9n 64n)
vpre pre_src 0 {vdd}
vwe we_src 0 0
xbsel sel sel_src logic 0 sg13g2_buf_1
xbw0 wid0 wid0_src logic 0 sg13g2_buf_1
xbw1 wid1 wid1_src logic 0 sg13g2_buf_1
xbw2 wid2 wid2_src logic 0 sg13g2_buf_1
xbw3 wid3 wid3_src logic 0 sg13g2_buf_1
xbpre pre_n pre_src logic 0 sg13g2_buf_1
xbwe we we_src logic 0 sg13g2_buf_1

* driver into the critical row
xdriver sel wid0 wid1 wid2 wid3 wl vdd vsm 0 inuwel_driver
xrow wl pre_n we 0 0 bl blb vsm logic 0 inuwel_array

* Start the row's cells at q low, because the operating point leaves them metastable and they
* would flip a nanosecond into the run and kick wl.
.ic v(xrow.xrow0.q)=0 v(xrow.xrow1.q)=0 v(xrow.xrow2.q)=0 v(xrow.xrow3.q)=0 v(xrow.xrow4.q)=0 v(xrow.xrow5.q)=0 v(xrow.xrow6.q)=0 v(xrow.xrow7.q)=0 v(xrow.xrow8.q)=0 v(xrow.xrow9.q)=0 v(xrow.xrow10.q)=0 v(xrow.xrow11.q)=0 v(xrow.xrow12.q)=0 v(xrow.xrow13.q)=0 v(xrow.xrow14.q)=0 v(xrow.xrow15.q)=0

* lone unit for its on-resistance
vunit_d unit_d 0 {vsm-0.05}
xunit unit_d 0 vsm vsm sg13_lv_pmos w=0.5u l=0.6u ng=1

.save wl i(vdd) i(vunit_d)
.tran 20p 65n
.control
run
let worst = 0
let code = 0
while code < 16
  let at_time = 4.8e-9 + code * 4e-9
  meas tran current find i(vdd) at=$&at_time
  meas tran level find v(wl) at=$&at_time
  echo code $&code level $&level current $&current
  if current > worst
    let worst = current
  end
  let code = code + 1
end
let vsm_to_vdd_ua = worst * 1e6
print vsm_to_vdd_ua
meas tran unit_current find i(vunit_d) at=60n
let unit_ron_kohm = 0.05 / abs(unit_current) / 1e3
print unit_ron_kohm
.endc
.end
