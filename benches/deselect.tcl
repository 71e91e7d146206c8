# Word-line select and deselect into the critical row, at the highest and the lowest code

lappend auto_path [file join [pwd] tcl]
package require inuwel

# Select at code 15 (every VSM twin) from 2 to 7 ns and at code 0 (every VDD twin) from 14 to 19 ns, the code
# changing while sel is low, and open the precharge 1 ns after each sel falls, as the whole-circuit run does.
set deck "[inuwel::header]
.include $::env(SIGNOFF_NETLIST)
.include $inuwel::stdcells
.option method=gear reltol=1e-4

* supplies, logic inputs on a rail of their own
vdd vdd 0 {vdd}
vsm vsm 0 {vsm}
vsma vsma 0 {vsm}
vlogic logic 0 {vdd}

* inputs through kit buffers
vsel sel_src 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 14n 0 14.1n {vdd} 19n {vdd} 19.1n 0)
vcode code_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vpre pre_src 0 pwl(0 0 1n 0 1.1n {vdd} 8n {vdd} 8.1n 0 13n 0 13.1n {vdd} 20n {vdd} 20.1n 0)
xbsel sel sel_src logic 0 sg13g2_buf_1
xbw0 wid0 code_src logic 0 sg13g2_buf_1
xbw1 wid1 code_src logic 0 sg13g2_buf_1
xbw2 wid2 code_src logic 0 sg13g2_buf_1
xbw3 wid3 code_src logic 0 sg13g2_buf_1
xbpre pre_n pre_src logic 0 sg13g2_buf_1
vwe we 0 0
vdin din 0 0

* driver into the critical row and column, with the top level's wire to the row's first cell
xdriver sel wid0 wid1 wid2 wid3 wl vdd vsm 0 inuwel_driver
xcwire_wl wl 0 cparasitic c=4f
xrow wl pre_n we din 0 bl blb vsma logic 0 inuwel_array

* Start the shared cell at 0, because the operating point leaves the cells metastable.
.ic v(xrow.xrow0.q)=0 v(xrow.xrow0.qb)={vsm}
.tran 10p 22n
.control
save v(sel) v(wl) v(pre_n) i(vsm)
run
set wr_singlescale
set wr_vecnames
wrdata deselect.txt v(sel) v(wl) v(pre_n) i(vsm)
.endc
"
inuwel::simulate deselect $deck
set waves [inuwel::read_waves [file join $env(SIGNOFF_DIR) deselect.txt]]
set timings [inuwel::select_timing $waves {1.5e-9 8.8e-9 13.5e-9 20.8e-9} $::env(SIGNOFF_VDD) 5e-3 50e-3 2e-9]
foreach timing $timings code {15 0} {
    puts [inuwel::select_line "code $code" $timing]
}
inuwel::report [inuwel::select_figures $timings]
