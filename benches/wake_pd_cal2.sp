* hatch-sense wake bench, scenario pd_cal2
* Typed out by 'python3 -m hatch_sense.wake --scenario pd_cal2 --write benches/wake_pd_cal2.sp'; edit the generator, not this file.
.include ../spice/hs_col.sp
.include ../spice/hs_analog.sp
.include ../spice/hs_core.sp
.include ../spice/hs_array.sp
.include ../build/rtl/hs_seq.sp

* the schedule below is typed out for this clock
.param fclk_mhz=200

* supplies
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdda}
Vss vss 0 0

* clock and controls through driver resistance
Vclk clks 0 pulse(0 {vdd} 0.5n 50p 50p {0.5e-6/fclk_mhz-50p} {1e-6/fclk_mhz})
Rclk clks clk 200
Cclk clk vss 5f
Vpd pds 0 pwl(0.000000e+00 {vdd} 5.200000e-09 {vdd} 5.250000e-09 0 7.020000e-08 0 7.025000e-08 {vdd} 1.102000e-07 {vdd} 1.102500e-07 0 1.262000e-07 0 1.262500e-07 {vdd} 1.362000e-07 {vdd} 1.362500e-07 0)
Rpd pds pd 200
Vcs css 0 pwl(0.000000e+00 0 4.900000e-08 0 4.905000e-08 {vdd} 6.400000e-08 {vdd} 6.405000e-08 0 1.087000e-07 0 1.087500e-07 {vdd} 2.190000e-07 {vdd} 2.190500e-07 0)
Rcs css cs 200
Vwe wes 0 pwl(0.000000e+00 0 4.900000e-08 0 4.905000e-08 {vdd} 5.900000e-08 {vdd} 5.905000e-08 0)
Rwe wes we 200
Vdin dins 0 pwl(0.000000e+00 0 4.900000e-08 0 4.905000e-08 {vdd} 5.400000e-08 {vdd} 5.405000e-08 0)
Rdin dins din 200

* word lines
Vwl0 wlp0 0 pwl(0.000000e+00 0 5.080000e-08 0 5.085000e-08 {vdda} {5.085000e-08+1.6e-9} {vdda} {5.090000e-08+1.6e-9} 0 1.108000e-07 0 1.108500e-07 {vdda} {1.108500e-07+300e-12} {vdda} {1.109000e-07+300e-12} 0 1.158000e-07 0 1.158500e-07 {vdda} {1.158500e-07+300e-12} {vdda} {1.159000e-07+300e-12} 0 1.208000e-07 0 1.208500e-07 {vdda} {1.208500e-07+300e-12} {vdda} {1.209000e-07+300e-12} 0 1.258000e-07 0 1.258500e-07 {vdda} {1.258500e-07+300e-12} {vdda} {1.259000e-07+300e-12} 0 1.308000e-07 0 1.308500e-07 {vdda} {1.308500e-07+300e-12} {vdda} {1.309000e-07+300e-12} 0 1.358000e-07 0 1.358500e-07 {vdda} {1.358500e-07+300e-12} {vdda} {1.359000e-07+300e-12} 0 1.408000e-07 0 1.408500e-07 {vdda} {1.408500e-07+300e-12} {vdda} {1.409000e-07+300e-12} 0 1.458000e-07 0 1.458500e-07 {vdda} {1.458500e-07+300e-12} {vdda} {1.459000e-07+300e-12} 0 1.508000e-07 0 1.508500e-07 {vdda} {1.508500e-07+300e-12} {vdda} {1.509000e-07+300e-12} 0 1.558000e-07 0 1.558500e-07 {vdda} {1.558500e-07+300e-12} {vdda} {1.559000e-07+300e-12} 0 1.608000e-07 0 1.608500e-07 {vdda} {1.608500e-07+300e-12} {vdda} {1.609000e-07+300e-12} 0 1.658000e-07 0 1.658500e-07 {vdda} {1.658500e-07+300e-12} {vdda} {1.659000e-07+300e-12} 0 1.708000e-07 0 1.708500e-07 {vdda} {1.708500e-07+300e-12} {vdda} {1.709000e-07+300e-12} 0 1.758000e-07 0 1.758500e-07 {vdda} {1.758500e-07+300e-12} {vdda} {1.759000e-07+300e-12} 0 1.808000e-07 0 1.808500e-07 {vdda} {1.808500e-07+300e-12} {vdda} {1.809000e-07+300e-12} 0 1.858000e-07 0 1.858500e-07 {vdda} {1.858500e-07+300e-12} {vdda} {1.859000e-07+300e-12} 0 1.908000e-07 0 1.908500e-07 {vdda} {1.908500e-07+300e-12} {vdda} {1.909000e-07+300e-12} 0 1.958000e-07 0 1.958500e-07 {vdda} {1.958500e-07+300e-12} {vdda} {1.959000e-07+300e-12} 0 2.008000e-07 0 2.008500e-07 {vdda} {2.008500e-07+300e-12} {vdda} {2.009000e-07+300e-12} 0 2.058000e-07 0 2.058500e-07 {vdda} {2.058500e-07+300e-12} {vdda} {2.059000e-07+300e-12} 0 2.108000e-07 0 2.108500e-07 {vdda} {2.108500e-07+300e-12} {vdda} {2.109000e-07+300e-12} 0 2.158000e-07 0 2.158500e-07 {vdda} {2.158500e-07+300e-12} {vdda} {2.159000e-07+300e-12} 0)
Rwl0 wlp0 wla0 200
Xwl0 wl0 wla0 ready vdda vss sg13g2_and2_1
Vwl1 wlp1 0 pwl(0.000000e+00 0 5.580000e-08 0 5.585000e-08 {vdda} {5.585000e-08+1.6e-9} {vdda} {5.590000e-08+1.6e-9} 0 6.080000e-08 0 6.085000e-08 {vdda} {6.085000e-08+300e-12} {vdda} {6.090000e-08+300e-12} 0)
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

* column and its loads
Xcol vdd vdda vss clk pd cs we din wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dout ready vr1 vr2 vf vs vddp hs_col
Cdout dout vss 10f
Cready ready vss 5f
Cvr1 vr1 vss 60f
Cvr2 vr2 vss 60f

.control
save v(pd) v(ready) v(dout) v(vr1) v(vr2) v(xcol.sae) v(xcol.xanalog.out) v(xcol.xanalog.outb) v(xcol.trim0) v(xcol.trim1) v(xcol.trim2) v(xcol.trim3)
tran 100p 221.5n
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(pd) v(ready) v(dout) v(vr1) v(vr2) v(xcol.sae) v(xcol.xanalog.out) v(xcol.xanalog.outb) v(xcol.trim0) v(xcol.trim1) v(xcol.trim2) v(xcol.trim3)
.endc
.end
