# Word-line level over the codes

lappend auto_path [file join [pwd] tcl]
package require inuwel

# Step the selected driver through codes 0 to 15, 4 ns each from 1 ns.
# Give each code 4 ns, because a code change first lets go of one twin and then turns on the other
# through a level shifter's weak latch pMOS, and wl takes about 1.5 ns at ss to settle from the glitch.
set body {
.option method=gear reltol=1e-4

* supplies, logic inputs on a rail of their own
vdd vdd 0 {vdd}
vsm vsm 0 {vsm}
vlogic logic 0 {vdd}

* inputs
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
xrow wl pre_n we 0 bl blb vsm logic 0 inuwel_array

* Start the row's cells at q low, because the operating point leaves them metastable and they
* would flip a nanosecond into the run and kick wl.
.ic v(xrow.xrow0.q)=0 v(xrow.xrow1.q)=0 v(xrow.xrow2.q)=0 v(xrow.xrow3.q)=0 v(xrow.xrow4.q)=0 v(xrow.xrow5.q)=0 v(xrow.xrow6.q)=0 v(xrow.xrow7.q)=0 v(xrow.xrow8.q)=0 v(xrow.xrow9.q)=0 v(xrow.xrow10.q)=0 v(xrow.xrow11.q)=0 v(xrow.xrow12.q)=0 v(xrow.xrow13.q)=0 v(xrow.xrow14.q)=0 v(xrow.xrow15.q)=0

.save wl
.tran 20p 65n
.control
run

* Print each code's level at the end of its window, and how far it moved in the last 0.4 ns
let settle_mv = 0
let code = 0
while code < 16
  let at_time = 4.8e-9 + code * 4e-9
  let early_time = at_time - 0.4e-9
  let level = -1
  let early = -1
  meas tran level find v(wl) at=$&at_time
  meas tran early find v(wl) at=$&early_time
  let level_mv = level * 1e3
  let moved_mv = abs(level - early) * 1e3
  if moved_mv > settle_mv
    let settle_mv = moved_mv
  end
  echo level_code$&code = $&level_mv
  let code = code + 1
end
print settle_mv
.endc
}

# Simulate the corner and the typical reference
proc levels {name header} {
    set log [inuwel::simulate $name "$header\n.include $::env(SIGNOFF_NETLIST)\n.include $inuwel::stdcells\n$::body"]
    set levels {}
    for {set code 0} {$code < 16} {incr code} {
        lappend levels [inuwel::value $log level_code$code]
    }
    set settle [inuwel::value $log settle_mv]
    puts [format "%s: %s mV, settled to %.3f mV" $name [join [lmap level $levels {format %.1f $level}] " "] $settle]
    return [list $levels $settle]
}

lassign [levels level_corner [inuwel::header]] corner_levels corner_settle
lassign [levels level_typical [inuwel::header -typical]] typical_levels typical_settle

# Print the figures
set figures [inuwel::level_figures $corner_levels $typical_levels]
dict set figures settle_mv [expr {max($corner_settle, $typical_settle)}]
for {set code 0} {$code < 16} {incr code} {
    dict set figures level_code${code}_mv [lindex $corner_levels $code]
}
inuwel::report $figures
