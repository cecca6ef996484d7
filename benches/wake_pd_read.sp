* hatch-sense wake bench, scenario pd_read
* Typed out by 'python3 -m hatch_sense.wake --scenario pd_read --write benches/wake_pd_read.sp'; edit the generator, not this file.
.include ../spice/hs_col.sp
.include ../spice/hs_analog.sp
.include ../spice/hs_core.sp
.include ../spice/hs_array.sp
.include ../build/rtl/hs_seq.sp

* the schedule below is typed out for this clock
.param fclk_mhz=200

* pilot and read word-line widths; the first pass sets the reads, and the second makes every pilot long
.param wpilot0=4e-10
.param wpilot1=2.8e-10
.param wpilot2=2e-10
.param wpilot3=1.4e-10
.param wpilot4=1e-10
.param wpilot5=7e-11
.param wpilot6=4.5e-11
.param wread=4e-10

* bit-line differential at SAE, read by the control section
.param dbl_mv=60
Vtarget target 0 {dbl_mv*1e-3}

* supplies
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdda}
Vss vss 0 0

* clock and controls through driver resistance
Vclk clks 0 pulse(0 {vdd} 0.5n 50p 50p {0.5e-6/fclk_mhz-50p} {1e-6/fclk_mhz})
Rclk clks clk 200
Cclk clk vss 5f
Vpd pds 0 pwl(0.000000e+00 0 1.200000e-09 0 1.250000e-09 {vdd} 4.020000e-08 {vdd} 4.025000e-08 0 1.682000e-07 0 1.682500e-07 {vdd} 1.952000e-07 {vdd} 1.952500e-07 0)
Rpd pds pd 200
Vcs css 0 pwl(0.000000e+00 0 7.900000e-08 0 7.905000e-08 {vdd} 8.900000e-08 {vdd} 8.905000e-08 0 9.400000e-08 0 9.405000e-08 {vdd} 9.900000e-08 {vdd} 9.905000e-08 0 1.040000e-07 0 1.040500e-07 {vdd} 1.090000e-07 {vdd} 1.090500e-07 0 1.140000e-07 0 1.140500e-07 {vdd} 1.190000e-07 {vdd} 1.190500e-07 0 1.240000e-07 0 1.240500e-07 {vdd} 1.290000e-07 {vdd} 1.290500e-07 0 1.340000e-07 0 1.340500e-07 {vdd} 1.390000e-07 {vdd} 1.390500e-07 0 1.440000e-07 0 1.440500e-07 {vdd} 1.490000e-07 {vdd} 1.490500e-07 0 1.540000e-07 0 1.540500e-07 {vdd} 1.690000e-07 {vdd} 1.690500e-07 0 1.937000e-07 0 1.937500e-07 {vdd} 2.640000e-07 {vdd} 2.640500e-07 0)
Rcs css cs 200
Vwe wes 0 pwl(0.000000e+00 0 7.900000e-08 0 7.905000e-08 {vdd} 8.400000e-08 {vdd} 8.405000e-08 0 1.540000e-07 0 1.540500e-07 {vdd} 1.640000e-07 {vdd} 1.640500e-07 0)
Rwe wes we 200
Vdin dins 0 pwl(0.000000e+00 0 1.590000e-07 0 1.590500e-07 {vdd})
Rdin dins din 200

* the other test inputs off
Vtest tests 0 0
Rtsae tests tsae 200
Rten tests ten 200
Rtside tests tside 200
Rtstep tests tstep 200

* test mode from the bank's test controller, held until PD has risen
Vtm tms 0 pwl(0 {vdd} 1.3n {vdd} 1.35n 0)
Rtm tms tm 200

* word lines
Vwl0 wlp0 0 pwl(0.000000e+00 0 8.130000e-08 0 8.135000e-08 {vdda} {8.135000e-08+1.6e-9} {vdda} {8.140000e-08+1.6e-9} 0 8.630000e-08 0 8.635000e-08 {vdda} {8.635000e-08+wpilot0} {vdda} {8.640000e-08+wpilot0} 0 9.630000e-08 0 9.635000e-08 {vdda} {9.635000e-08+wpilot1} {vdda} {9.640000e-08+wpilot1} 0 1.063000e-07 0 1.063500e-07 {vdda} {1.063500e-07+wpilot2} {vdda} {1.064000e-07+wpilot2} 0 1.163000e-07 0 1.163500e-07 {vdda} {1.163500e-07+wpilot3} {vdda} {1.164000e-07+wpilot3} 0 1.263000e-07 0 1.263500e-07 {vdda} {1.263500e-07+wpilot4} {vdda} {1.264000e-07+wpilot4} 0 1.363000e-07 0 1.363500e-07 {vdda} {1.363500e-07+wpilot5} {vdda} {1.364000e-07+wpilot5} 0 1.463000e-07 0 1.463500e-07 {vdda} {1.463500e-07+wpilot6} {vdda} {1.464000e-07+wpilot6} 0 1.563000e-07 0 1.563500e-07 {vdda} {1.563500e-07+1.6e-9} {vdda} {1.564000e-07+1.6e-9} 0 1.963000e-07 0 1.963500e-07 {vdda} {1.963500e-07+wread} {vdda} {1.964000e-07+wread} 0 2.013000e-07 0 2.013500e-07 {vdda} {2.013500e-07+wread} {vdda} {2.014000e-07+wread} 0 2.063000e-07 0 2.063500e-07 {vdda} {2.063500e-07+wread} {vdda} {2.064000e-07+wread} 0 2.113000e-07 0 2.113500e-07 {vdda} {2.113500e-07+wread} {vdda} {2.114000e-07+wread} 0 2.163000e-07 0 2.163500e-07 {vdda} {2.163500e-07+wread} {vdda} {2.164000e-07+wread} 0 2.213000e-07 0 2.213500e-07 {vdda} {2.213500e-07+wread} {vdda} {2.214000e-07+wread} 0 2.263000e-07 0 2.263500e-07 {vdda} {2.263500e-07+wread} {vdda} {2.264000e-07+wread} 0 2.313000e-07 0 2.313500e-07 {vdda} {2.313500e-07+wread} {vdda} {2.314000e-07+wread} 0 2.363000e-07 0 2.363500e-07 {vdda} {2.363500e-07+wread} {vdda} {2.364000e-07+wread} 0 2.413000e-07 0 2.413500e-07 {vdda} {2.413500e-07+wread} {vdda} {2.414000e-07+wread} 0 2.463000e-07 0 2.463500e-07 {vdda} {2.463500e-07+wread} {vdda} {2.464000e-07+wread} 0 2.513000e-07 0 2.513500e-07 {vdda} {2.513500e-07+wread} {vdda} {2.514000e-07+wread} 0 2.563000e-07 0 2.563500e-07 {vdda} {2.563500e-07+wread} {vdda} {2.564000e-07+wread} 0 2.613000e-07 0 2.613500e-07 {vdda} {2.613500e-07+wread} {vdda} {2.614000e-07+wread} 0)
Rwl0 wlp0 wla0 200
Xwl0 wl0 wla0 ready vdda vss sg13g2_and2_1
Vwl1 wlp1 0 pwl(0.000000e+00 0 1.613000e-07 0 1.613500e-07 {vdda} {1.613500e-07+1.6e-9} {vdda} {1.614000e-07+1.6e-9} 0 1.663000e-07 0 1.663500e-07 {vdda} {1.663500e-07+4e-10} {vdda} {1.664000e-07+4e-10} 0)
Rwl1 wlp1 wla1 200
Xwl1 wl1 wla1 ready vdda vss sg13g2_and2_1
Vwl2 wlp2 0 pwl(0.000000e+00 0)
Rwl2 wlp2 wla2 200
Xwl2 wl2 wla2 ready vdda vss sg13g2_and2_1
Vwl3 wlp3 0 pwl(0.000000e+00 0)
Rwl3 wlp3 wla3 200
Xwl3 wl3 wla3 ready vdda vss sg13g2_and2_1
Vwl4 wlp4 0 pwl(0.000000e+00 0)
Rwl4 wlp4 wla4 200
Xwl4 wl4 wla4 ready vdda vss sg13g2_and2_1
Vwl5 wlp5 0 pwl(0.000000e+00 0)
Rwl5 wlp5 wla5 200
Xwl5 wl5 wla5 ready vdda vss sg13g2_and2_1
Vwl6 wlp6 0 pwl(0.000000e+00 0)
Rwl6 wlp6 wla6 200
Xwl6 wl6 wla6 ready vdda vss sg13g2_and2_1
Vwl7 wlp7 0 pwl(0.000000e+00 0)
Rwl7 wlp7 wla7 200
Xwl7 wl7 wla7 ready vdda vss sg13g2_and2_1
Vwl8 wlp8 0 pwl(0.000000e+00 0)
Rwl8 wlp8 wla8 200
Xwl8 wl8 wla8 ready vdda vss sg13g2_and2_1
Vwl9 wlp9 0 pwl(0.000000e+00 0)
Rwl9 wlp9 wla9 200
Xwl9 wl9 wla9 ready vdda vss sg13g2_and2_1
Vwl10 wlp10 0 pwl(0.000000e+00 0)
Rwl10 wlp10 wla10 200
Xwl10 wl10 wla10 ready vdda vss sg13g2_and2_1
Vwl11 wlp11 0 pwl(0.000000e+00 0)
Rwl11 wlp11 wla11 200
Xwl11 wl11 wla11 ready vdda vss sg13g2_and2_1
Vwl12 wlp12 0 pwl(0.000000e+00 0)
Rwl12 wlp12 wla12 200
Xwl12 wl12 wla12 ready vdda vss sg13g2_and2_1
Vwl13 wlp13 0 pwl(0.000000e+00 0)
Rwl13 wlp13 wla13 200
Xwl13 wl13 wla13 ready vdda vss sg13g2_and2_1
Vwl14 wlp14 0 pwl(0.000000e+00 0)
Rwl14 wlp14 wla14 200
Xwl14 wl14 wla14 ready vdda vss sg13g2_and2_1
Vwl15 wlp15 0 pwl(0.000000e+00 0)
Rwl15 wlp15 wla15 200
Xwl15 wl15 wla15 ready vdda vss sg13g2_and2_1

* column
Xcol vdd vdda vss clk pd cs we din tm tsae ten tside tstep wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dout ready vr1 vr2 vf vs vddp hs_col

* next stages
Cdout dout vss 10f ; the bank's data-out register input and its wire
Cready ready vss 5f ; the bank controller's READY input and its wire

* idle state at the operating point
.nodeset v(xcol.xanalog.xarray.xc0.q)=0 v(xcol.xanalog.xarray.xc0.qb)={vdda}
.nodeset v(xcol.xanalog.xarray.xc1.q)=0 v(xcol.xanalog.xarray.xc1.qb)={vdda}
.nodeset v(xcol.xanalog.xarray.xc2.q)=0 v(xcol.xanalog.xarray.xc2.qb)={vdda}
.nodeset v(xcol.xanalog.xarray.xc3.q)=0 v(xcol.xanalog.xarray.xc3.qb)={vdda}
.nodeset v(xcol.xanalog.xarray.xc4.q)=0 v(xcol.xanalog.xarray.xc4.qb)={vdda}
.nodeset v(xcol.xanalog.xarray.xc5.q)=0 v(xcol.xanalog.xarray.xc5.qb)={vdda}
.nodeset v(xcol.xanalog.xarray.xc6.q)=0 v(xcol.xanalog.xarray.xc6.qb)={vdda}
.nodeset v(xcol.xanalog.xarray.xc7.q)=0 v(xcol.xanalog.xarray.xc7.qb)={vdda}
.nodeset v(xcol.xanalog.xarray.xc8.q)=0 v(xcol.xanalog.xarray.xc8.qb)={vdda}
.nodeset v(xcol.xanalog.xarray.xc9.q)=0 v(xcol.xanalog.xarray.xc9.qb)={vdda}
.nodeset v(xcol.xanalog.xarray.xc10.q)=0 v(xcol.xanalog.xarray.xc10.qb)={vdda}
.nodeset v(xcol.xanalog.xarray.xc11.q)=0 v(xcol.xanalog.xarray.xc11.qb)={vdda}
.nodeset v(xcol.xanalog.xarray.xc12.q)=0 v(xcol.xanalog.xarray.xc12.qb)={vdda}
.nodeset v(xcol.xanalog.xarray.xc13.q)=0 v(xcol.xanalog.xarray.xc13.qb)={vdda}
.nodeset v(xcol.xanalog.xarray.xc14.q)=0 v(xcol.xanalog.xarray.xc14.qb)={vdda}
.nodeset v(xcol.xanalog.xarray.xc15.q)=0 v(xcol.xanalog.xarray.xc15.qb)={vdda}
.nodeset v(dout)=0 v(xcol.xanalog.xlatch.db)={vdd} v(xcol.xanalog.xlatch.setb)={vdd} v(xcol.xanalog.xlatch.resetb)={vdd} v(xcol.done)=0
.nodeset v(xcol.pgood)={vdd} v(vddp)={vdd}
.nodeset v(xcol.xseq.phase_0)=0 v(xcol.xseq.phase_1)=0 v(xcol.xseq.wake_done)=0 v(xcol.xseq.undecided)=0 v(xcol.xseq.cal_arm)=0 v(xcol.xseq.trim_enable)=0 v(xcol.xseq.trim_step)=0 v(xcol.xseq.trim_side)=0 v(xcol.xseq.fire_next)=0 v(xcol.xseq.fire)=0 v(xcol.xseq.write_next)=0 v(xcol.xseq.write)=0 v(xcol.xseq.reset_n)=0 v(xcol.xseq.cal_reset_n)=0 v(xcol.xseq.slave_reset_n)=0 v(xcol.xseq.wake_clock)=0

.control
save v(pd) v(ready) v(dout) v(vr1) v(vr2) v(xcol.sae) v(xcol.xanalog.out) v(xcol.xanalog.outb) v(xcol.trim0) v(xcol.trim1) v(xcol.trim2) v(xcol.trim3) v(vdd) v(xcol.xseq.reset_n) v(xcol.xseq.cal_reset_n) v(xcol.xseq.wake_clock) v(vddp) v(xcol.pgood) v(clk) i(vdd) v(pds) v(target)
tran 100p 149.0n
let target = v(target)[0]
let half = target / 2
let onset = v(vdd)[0] * 0.1
let differential = v(xcol.xanalog.out) - v(xcol.xanalog.outb)
* pilots wake
let sense_wakep0 = -1
meas tran sense_wakep0 when v(xcol.sae)=$&onset rise=1 from=85.5000n to=90.5000n
let size_wakep0 = 0
let width_wakep0 = 4e-10
if sense_wakep0 gt 0
meas tran cut_wakep0 find differential at=86.7500n
meas tran settled_wakep0 find differential at=$&sense_wakep0
let size_wakep0 = -settled_wakep0
let drift_wakep0 = -(settled_wakep0 - cut_wakep0)
end
let sense_wakep1 = -1
meas tran sense_wakep1 when v(xcol.sae)=$&onset rise=1 from=95.5000n to=100.5000n
let size_wakep1 = 0
let width_wakep1 = 2.8e-10
if sense_wakep1 gt 0
meas tran cut_wakep1 find differential at=96.6300n
meas tran settled_wakep1 find differential at=$&sense_wakep1
let size_wakep1 = -settled_wakep1
let drift_wakep1 = -(settled_wakep1 - cut_wakep1)
end
let sense_wakep2 = -1
meas tran sense_wakep2 when v(xcol.sae)=$&onset rise=1 from=105.5000n to=110.5000n
let size_wakep2 = 0
let width_wakep2 = 2e-10
if sense_wakep2 gt 0
meas tran cut_wakep2 find differential at=106.5500n
meas tran settled_wakep2 find differential at=$&sense_wakep2
let size_wakep2 = -settled_wakep2
let drift_wakep2 = -(settled_wakep2 - cut_wakep2)
end
let sense_wakep3 = -1
meas tran sense_wakep3 when v(xcol.sae)=$&onset rise=1 from=115.5000n to=120.5000n
let size_wakep3 = 0
let width_wakep3 = 1.4e-10
if sense_wakep3 gt 0
meas tran cut_wakep3 find differential at=116.4900n
meas tran settled_wakep3 find differential at=$&sense_wakep3
let size_wakep3 = -settled_wakep3
let drift_wakep3 = -(settled_wakep3 - cut_wakep3)
end
let sense_wakep4 = -1
meas tran sense_wakep4 when v(xcol.sae)=$&onset rise=1 from=125.5000n to=130.5000n
let size_wakep4 = 0
let width_wakep4 = 1e-10
if sense_wakep4 gt 0
meas tran cut_wakep4 find differential at=126.4500n
meas tran settled_wakep4 find differential at=$&sense_wakep4
let size_wakep4 = -settled_wakep4
let drift_wakep4 = -(settled_wakep4 - cut_wakep4)
end
let sense_wakep5 = -1
meas tran sense_wakep5 when v(xcol.sae)=$&onset rise=1 from=135.5000n to=140.5000n
let size_wakep5 = 0
let width_wakep5 = 7e-11
if sense_wakep5 gt 0
meas tran cut_wakep5 find differential at=136.4200n
meas tran settled_wakep5 find differential at=$&sense_wakep5
let size_wakep5 = -settled_wakep5
let drift_wakep5 = -(settled_wakep5 - cut_wakep5)
end
let sense_wakep6 = -1
meas tran sense_wakep6 when v(xcol.sae)=$&onset rise=1 from=145.5000n to=150.5000n
let size_wakep6 = 0
let width_wakep6 = 4.5e-11
if sense_wakep6 gt 0
meas tran cut_wakep6 find differential at=146.3950n
meas tran settled_wakep6 find differential at=$&sense_wakep6
let size_wakep6 = -settled_wakep6
let drift_wakep6 = -(settled_wakep6 - cut_wakep6)
end
let found_wake = 0
if found_wake eq 0 and sense_wakep0 gt 0 and sense_wakep1 gt 0 and size_wakep0 ge target and size_wakep1 lt target
let width_wake = width_wakep0 + (target - size_wakep0) * (width_wakep1 - width_wakep0) / (size_wakep1 - size_wakep0)
let found_wake = 1
end
if found_wake eq 0 and sense_wakep1 gt 0 and sense_wakep2 gt 0 and size_wakep1 ge target and size_wakep2 lt target
let width_wake = width_wakep1 + (target - size_wakep1) * (width_wakep2 - width_wakep1) / (size_wakep2 - size_wakep1)
let found_wake = 1
end
if found_wake eq 0 and sense_wakep2 gt 0 and sense_wakep3 gt 0 and size_wakep2 ge target and size_wakep3 lt target
let width_wake = width_wakep2 + (target - size_wakep2) * (width_wakep3 - width_wakep2) / (size_wakep3 - size_wakep2)
let found_wake = 1
end
if found_wake eq 0 and sense_wakep3 gt 0 and sense_wakep4 gt 0 and size_wakep3 ge target and size_wakep4 lt target
let width_wake = width_wakep3 + (target - size_wakep3) * (width_wakep4 - width_wakep3) / (size_wakep4 - size_wakep3)
let found_wake = 1
end
if found_wake eq 0 and sense_wakep4 gt 0 and sense_wakep5 gt 0 and size_wakep4 ge target and size_wakep5 lt target
let width_wake = width_wakep4 + (target - size_wakep4) * (width_wakep5 - width_wakep4) / (size_wakep5 - size_wakep4)
let found_wake = 1
end
if found_wake eq 0 and sense_wakep5 gt 0 and sense_wakep6 gt 0 and size_wakep5 ge target and size_wakep6 lt target
let width_wake = width_wakep5 + (target - size_wakep5) * (width_wakep6 - width_wakep5) / (size_wakep6 - size_wakep5)
let found_wake = 1
end
if found_wake eq 0 and sense_wakep5 gt 0 and sense_wakep6 gt 0 and size_wakep6 ge target and size_wakep6 lt target + 0.01
let width_wake = width_wakep5 + (target - size_wakep5) * (width_wakep6 - width_wakep5) / (size_wakep6 - size_wakep5)
let found_wake = 1
end
if found_wake eq 0 and sense_wakep0 gt 0 and sense_wakep1 gt 0 and size_wakep0 lt target and size_wakep0 gt target - 0.01
let width_wake = width_wakep0 + (target - size_wakep0) * (width_wakep1 - width_wakep0) / (size_wakep1 - size_wakep0)
let found_wake = 1
end
if found_wake eq 0
echo width search wake: no pilots reach the target
end
let width = width_wake
if width lt 1e-12
let width = 1e-12
end
alterparam wread = $&width
alterparam wpilot1 = 4e-10
alterparam wpilot2 = 4e-10
alterparam wpilot3 = 4e-10
alterparam wpilot4 = 4e-10
alterparam wpilot5 = 4e-10
alterparam wpilot6 = 4e-10
reset
tran 100p 266.5n
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(pd) v(ready) v(dout) v(vr1) v(vr2) v(xcol.sae) v(xcol.xanalog.out) v(xcol.xanalog.outb) v(xcol.trim0) v(xcol.trim1) v(xcol.trim2) v(xcol.trim3) v(vdd) v(xcol.xseq.reset_n) v(xcol.xseq.cal_reset_n) v(xcol.xseq.wake_clock) v(vddp) v(xcol.pgood) v(clk) i(vdd)
.endc
.end
