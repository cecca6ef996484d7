* hatch-sense column bench, checkerboard and inverse at 200 MHz
* Typed out by 'python3 -m hatch_sense.column --write benches/column.sp'; edit the generator, not this file.
.include ../spice/hs_col.sp
.include ../spice/hs_analog.sp
.include ../spice/hs_core.sp
.include ../spice/hs_array.sp
.include ../build/rtl/hs_seq.sp

* the schedule below is typed out for this clock
.param fclk_mhz=200

* read word-line widths, set per read by the first pass
.param wr0=4e-10
.param wr1=4e-10
.param wr2=4e-10
.param wr3=4e-10
.param wr4=4e-10
.param wr5=4e-10
.param wr6=4e-10
.param wr7=4e-10
.param wr8=4e-10
.param wr9=4e-10
.param wr10=4e-10
.param wr11=4e-10
.param wr12=4e-10
.param wr13=4e-10
.param wr14=4e-10
.param wr15=4e-10
.param wr16=4e-10
.param wr17=4e-10
.param wr18=4e-10
.param wr19=4e-10
.param wr20=4e-10
.param wr21=4e-10
.param wr22=4e-10
.param wr23=4e-10
.param wr24=4e-10
.param wr25=4e-10
.param wr26=4e-10
.param wr27=4e-10
.param wr28=4e-10
.param wr29=4e-10
.param wr30=4e-10
.param wr31=4e-10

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
Vpd pds 0 pwl(0.000000e+00 {vdd} 1.020000e-08 {vdd} 1.025000e-08 0)
Rpd pds pd 200
Vcs css 0 pwl(0.000000e+00 0 5.900000e-08 0 5.905000e-08 {vdd} 3.790000e-07 {vdd} 3.790500e-07 0)
Rcs css cs 200
Vwe wes 0 pwl(0.000000e+00 0 5.900000e-08 0 5.905000e-08 {vdd} 1.390000e-07 {vdd} 1.390500e-07 0 2.190000e-07 0 2.190500e-07 {vdd} 2.990000e-07 {vdd} 2.990500e-07 0)
Rwe wes we 200
Vdin dins 0 pwl(0.000000e+00 0 6.400000e-08 0 6.405000e-08 {vdd} 6.900000e-08 {vdd} 6.905000e-08 0 7.400000e-08 0 7.405000e-08 {vdd} 7.900000e-08 {vdd} 7.905000e-08 0 8.400000e-08 0 8.405000e-08 {vdd} 8.900000e-08 {vdd} 8.905000e-08 0 9.400000e-08 0 9.405000e-08 {vdd} 9.900000e-08 {vdd} 9.905000e-08 0 1.040000e-07 0 1.040500e-07 {vdd} 1.090000e-07 {vdd} 1.090500e-07 0 1.140000e-07 0 1.140500e-07 {vdd} 1.190000e-07 {vdd} 1.190500e-07 0 1.240000e-07 0 1.240500e-07 {vdd} 1.290000e-07 {vdd} 1.290500e-07 0 1.340000e-07 0 1.340500e-07 {vdd} 2.240000e-07 {vdd} 2.240500e-07 0 2.290000e-07 0 2.290500e-07 {vdd} 2.340000e-07 {vdd} 2.340500e-07 0 2.390000e-07 0 2.390500e-07 {vdd} 2.440000e-07 {vdd} 2.440500e-07 0 2.490000e-07 0 2.490500e-07 {vdd} 2.540000e-07 {vdd} 2.540500e-07 0 2.590000e-07 0 2.590500e-07 {vdd} 2.640000e-07 {vdd} 2.640500e-07 0 2.690000e-07 0 2.690500e-07 {vdd} 2.740000e-07 {vdd} 2.740500e-07 0 2.790000e-07 0 2.790500e-07 {vdd} 2.840000e-07 {vdd} 2.840500e-07 0 2.890000e-07 0 2.890500e-07 {vdd} 2.940000e-07 {vdd} 2.940500e-07 0)
Rdin dins din 200

* word lines
Vwl0 wls0 0 pwl(0.000000e+00 0 6.080000e-08 0 6.085000e-08 {vdda} {6.085000e-08+1.6e-9} {vdda} {6.090000e-08+1.6e-9} 0 1.408000e-07 0 1.408500e-07 {vdda} {1.408500e-07+wr0} {vdda} {1.409000e-07+wr0} 0 2.208000e-07 0 2.208500e-07 {vdda} {2.208500e-07+1.6e-9} {vdda} {2.209000e-07+1.6e-9} 0 3.008000e-07 0 3.008500e-07 {vdda} {3.008500e-07+wr16} {vdda} {3.009000e-07+wr16} 0)
Rwl0 wls0 wl0 100
Vwl1 wls1 0 pwl(0.000000e+00 0 6.580000e-08 0 6.585000e-08 {vdda} {6.585000e-08+1.6e-9} {vdda} {6.590000e-08+1.6e-9} 0 1.458000e-07 0 1.458500e-07 {vdda} {1.458500e-07+wr1} {vdda} {1.459000e-07+wr1} 0 2.258000e-07 0 2.258500e-07 {vdda} {2.258500e-07+1.6e-9} {vdda} {2.259000e-07+1.6e-9} 0 3.058000e-07 0 3.058500e-07 {vdda} {3.058500e-07+wr17} {vdda} {3.059000e-07+wr17} 0)
Rwl1 wls1 wl1 100
Vwl2 wls2 0 pwl(0.000000e+00 0 7.080000e-08 0 7.085000e-08 {vdda} {7.085000e-08+1.6e-9} {vdda} {7.090000e-08+1.6e-9} 0 1.508000e-07 0 1.508500e-07 {vdda} {1.508500e-07+wr2} {vdda} {1.509000e-07+wr2} 0 2.308000e-07 0 2.308500e-07 {vdda} {2.308500e-07+1.6e-9} {vdda} {2.309000e-07+1.6e-9} 0 3.108000e-07 0 3.108500e-07 {vdda} {3.108500e-07+wr18} {vdda} {3.109000e-07+wr18} 0)
Rwl2 wls2 wl2 100
Vwl3 wls3 0 pwl(0.000000e+00 0 7.580000e-08 0 7.585000e-08 {vdda} {7.585000e-08+1.6e-9} {vdda} {7.590000e-08+1.6e-9} 0 1.558000e-07 0 1.558500e-07 {vdda} {1.558500e-07+wr3} {vdda} {1.559000e-07+wr3} 0 2.358000e-07 0 2.358500e-07 {vdda} {2.358500e-07+1.6e-9} {vdda} {2.359000e-07+1.6e-9} 0 3.158000e-07 0 3.158500e-07 {vdda} {3.158500e-07+wr19} {vdda} {3.159000e-07+wr19} 0)
Rwl3 wls3 wl3 100
Vwl4 wls4 0 pwl(0.000000e+00 0 8.080000e-08 0 8.085000e-08 {vdda} {8.085000e-08+1.6e-9} {vdda} {8.090000e-08+1.6e-9} 0 1.608000e-07 0 1.608500e-07 {vdda} {1.608500e-07+wr4} {vdda} {1.609000e-07+wr4} 0 2.408000e-07 0 2.408500e-07 {vdda} {2.408500e-07+1.6e-9} {vdda} {2.409000e-07+1.6e-9} 0 3.208000e-07 0 3.208500e-07 {vdda} {3.208500e-07+wr20} {vdda} {3.209000e-07+wr20} 0)
Rwl4 wls4 wl4 100
Vwl5 wls5 0 pwl(0.000000e+00 0 8.580000e-08 0 8.585000e-08 {vdda} {8.585000e-08+1.6e-9} {vdda} {8.590000e-08+1.6e-9} 0 1.658000e-07 0 1.658500e-07 {vdda} {1.658500e-07+wr5} {vdda} {1.659000e-07+wr5} 0 2.458000e-07 0 2.458500e-07 {vdda} {2.458500e-07+1.6e-9} {vdda} {2.459000e-07+1.6e-9} 0 3.258000e-07 0 3.258500e-07 {vdda} {3.258500e-07+wr21} {vdda} {3.259000e-07+wr21} 0)
Rwl5 wls5 wl5 100
Vwl6 wls6 0 pwl(0.000000e+00 0 9.080000e-08 0 9.085000e-08 {vdda} {9.085000e-08+1.6e-9} {vdda} {9.090000e-08+1.6e-9} 0 1.708000e-07 0 1.708500e-07 {vdda} {1.708500e-07+wr6} {vdda} {1.709000e-07+wr6} 0 2.508000e-07 0 2.508500e-07 {vdda} {2.508500e-07+1.6e-9} {vdda} {2.509000e-07+1.6e-9} 0 3.308000e-07 0 3.308500e-07 {vdda} {3.308500e-07+wr22} {vdda} {3.309000e-07+wr22} 0)
Rwl6 wls6 wl6 100
Vwl7 wls7 0 pwl(0.000000e+00 0 9.580000e-08 0 9.585000e-08 {vdda} {9.585000e-08+1.6e-9} {vdda} {9.590000e-08+1.6e-9} 0 1.758000e-07 0 1.758500e-07 {vdda} {1.758500e-07+wr7} {vdda} {1.759000e-07+wr7} 0 2.558000e-07 0 2.558500e-07 {vdda} {2.558500e-07+1.6e-9} {vdda} {2.559000e-07+1.6e-9} 0 3.358000e-07 0 3.358500e-07 {vdda} {3.358500e-07+wr23} {vdda} {3.359000e-07+wr23} 0)
Rwl7 wls7 wl7 100
Vwl8 wls8 0 pwl(0.000000e+00 0 1.008000e-07 0 1.008500e-07 {vdda} {1.008500e-07+1.6e-9} {vdda} {1.009000e-07+1.6e-9} 0 1.808000e-07 0 1.808500e-07 {vdda} {1.808500e-07+wr8} {vdda} {1.809000e-07+wr8} 0 2.608000e-07 0 2.608500e-07 {vdda} {2.608500e-07+1.6e-9} {vdda} {2.609000e-07+1.6e-9} 0 3.408000e-07 0 3.408500e-07 {vdda} {3.408500e-07+wr24} {vdda} {3.409000e-07+wr24} 0)
Rwl8 wls8 wl8 100
Vwl9 wls9 0 pwl(0.000000e+00 0 1.058000e-07 0 1.058500e-07 {vdda} {1.058500e-07+1.6e-9} {vdda} {1.059000e-07+1.6e-9} 0 1.858000e-07 0 1.858500e-07 {vdda} {1.858500e-07+wr9} {vdda} {1.859000e-07+wr9} 0 2.658000e-07 0 2.658500e-07 {vdda} {2.658500e-07+1.6e-9} {vdda} {2.659000e-07+1.6e-9} 0 3.458000e-07 0 3.458500e-07 {vdda} {3.458500e-07+wr25} {vdda} {3.459000e-07+wr25} 0)
Rwl9 wls9 wl9 100
Vwl10 wls10 0 pwl(0.000000e+00 0 1.108000e-07 0 1.108500e-07 {vdda} {1.108500e-07+1.6e-9} {vdda} {1.109000e-07+1.6e-9} 0 1.908000e-07 0 1.908500e-07 {vdda} {1.908500e-07+wr10} {vdda} {1.909000e-07+wr10} 0 2.708000e-07 0 2.708500e-07 {vdda} {2.708500e-07+1.6e-9} {vdda} {2.709000e-07+1.6e-9} 0 3.508000e-07 0 3.508500e-07 {vdda} {3.508500e-07+wr26} {vdda} {3.509000e-07+wr26} 0)
Rwl10 wls10 wl10 100
Vwl11 wls11 0 pwl(0.000000e+00 0 1.158000e-07 0 1.158500e-07 {vdda} {1.158500e-07+1.6e-9} {vdda} {1.159000e-07+1.6e-9} 0 1.958000e-07 0 1.958500e-07 {vdda} {1.958500e-07+wr11} {vdda} {1.959000e-07+wr11} 0 2.758000e-07 0 2.758500e-07 {vdda} {2.758500e-07+1.6e-9} {vdda} {2.759000e-07+1.6e-9} 0 3.558000e-07 0 3.558500e-07 {vdda} {3.558500e-07+wr27} {vdda} {3.559000e-07+wr27} 0)
Rwl11 wls11 wl11 100
Vwl12 wls12 0 pwl(0.000000e+00 0 1.208000e-07 0 1.208500e-07 {vdda} {1.208500e-07+1.6e-9} {vdda} {1.209000e-07+1.6e-9} 0 2.008000e-07 0 2.008500e-07 {vdda} {2.008500e-07+wr12} {vdda} {2.009000e-07+wr12} 0 2.808000e-07 0 2.808500e-07 {vdda} {2.808500e-07+1.6e-9} {vdda} {2.809000e-07+1.6e-9} 0 3.608000e-07 0 3.608500e-07 {vdda} {3.608500e-07+wr28} {vdda} {3.609000e-07+wr28} 0)
Rwl12 wls12 wl12 100
Vwl13 wls13 0 pwl(0.000000e+00 0 1.258000e-07 0 1.258500e-07 {vdda} {1.258500e-07+1.6e-9} {vdda} {1.259000e-07+1.6e-9} 0 2.058000e-07 0 2.058500e-07 {vdda} {2.058500e-07+wr13} {vdda} {2.059000e-07+wr13} 0 2.858000e-07 0 2.858500e-07 {vdda} {2.858500e-07+1.6e-9} {vdda} {2.859000e-07+1.6e-9} 0 3.658000e-07 0 3.658500e-07 {vdda} {3.658500e-07+wr29} {vdda} {3.659000e-07+wr29} 0)
Rwl13 wls13 wl13 100
Vwl14 wls14 0 pwl(0.000000e+00 0 1.308000e-07 0 1.308500e-07 {vdda} {1.308500e-07+1.6e-9} {vdda} {1.309000e-07+1.6e-9} 0 2.108000e-07 0 2.108500e-07 {vdda} {2.108500e-07+wr14} {vdda} {2.109000e-07+wr14} 0 2.908000e-07 0 2.908500e-07 {vdda} {2.908500e-07+1.6e-9} {vdda} {2.909000e-07+1.6e-9} 0 3.708000e-07 0 3.708500e-07 {vdda} {3.708500e-07+wr30} {vdda} {3.709000e-07+wr30} 0)
Rwl14 wls14 wl14 100
Vwl15 wls15 0 pwl(0.000000e+00 0 1.358000e-07 0 1.358500e-07 {vdda} {1.358500e-07+1.6e-9} {vdda} {1.359000e-07+1.6e-9} 0 2.158000e-07 0 2.158500e-07 {vdda} {2.158500e-07+wr15} {vdda} {2.159000e-07+wr15} 0 2.958000e-07 0 2.958500e-07 {vdda} {2.958500e-07+1.6e-9} {vdda} {2.959000e-07+1.6e-9} 0 3.758000e-07 0 3.758500e-07 {vdda} {3.758500e-07+wr31} {vdda} {3.759000e-07+wr31} 0)
Rwl15 wls15 wl15 100

* column and its loads
Xcol vdd vdda vss clk pd cs we din wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dout ready vr1 vr2 vf vs vddp hs_col
Cdout dout vss 10f
Cready ready vss 5f
Cvr1 vr1 vss 60f
Cvr2 vr2 vss 60f

.control
save v(dout) v(ready) v(xcol.sae) v(xcol.xanalog.bl) v(xcol.xanalog.blb) v(vddp) v(target) v(vdd)
tran 100p 381.5n
let target = v(target)[0]
let below = -target
let onset = v(vdd)[0] * 0.1
let differential = v(xcol.xanalog.bl) - v(xcol.xanalog.blb)
meas tran sense0 when v(xcol.sae)=$&onset rise=1 from=140.5000n to=145.5000n
meas tran cut0 find differential at=141.2500n
meas tran settled0 find differential at=$&sense0
let level = below * cut0 / settled0
meas tran reach0 when differential=$&level cross=1 from=140.8000n to=141.2500n
let width = reach0 - 1.408500e-07
if width lt 0
let width = 0
end
alterparam wr0 = $&width
meas tran sense1 when v(xcol.sae)=$&onset rise=1 from=145.5000n to=150.5000n
meas tran cut1 find differential at=146.2500n
meas tran settled1 find differential at=$&sense1
let level = target * cut1 / settled1
meas tran reach1 when differential=$&level cross=1 from=145.8000n to=146.2500n
let width = reach1 - 1.458500e-07
if width lt 0
let width = 0
end
alterparam wr1 = $&width
meas tran sense2 when v(xcol.sae)=$&onset rise=1 from=150.5000n to=155.5000n
meas tran cut2 find differential at=151.2500n
meas tran settled2 find differential at=$&sense2
let level = below * cut2 / settled2
meas tran reach2 when differential=$&level cross=1 from=150.8000n to=151.2500n
let width = reach2 - 1.508500e-07
if width lt 0
let width = 0
end
alterparam wr2 = $&width
meas tran sense3 when v(xcol.sae)=$&onset rise=1 from=155.5000n to=160.5000n
meas tran cut3 find differential at=156.2500n
meas tran settled3 find differential at=$&sense3
let level = target * cut3 / settled3
meas tran reach3 when differential=$&level cross=1 from=155.8000n to=156.2500n
let width = reach3 - 1.558500e-07
if width lt 0
let width = 0
end
alterparam wr3 = $&width
meas tran sense4 when v(xcol.sae)=$&onset rise=1 from=160.5000n to=165.5000n
meas tran cut4 find differential at=161.2500n
meas tran settled4 find differential at=$&sense4
let level = below * cut4 / settled4
meas tran reach4 when differential=$&level cross=1 from=160.8000n to=161.2500n
let width = reach4 - 1.608500e-07
if width lt 0
let width = 0
end
alterparam wr4 = $&width
meas tran sense5 when v(xcol.sae)=$&onset rise=1 from=165.5000n to=170.5000n
meas tran cut5 find differential at=166.2500n
meas tran settled5 find differential at=$&sense5
let level = target * cut5 / settled5
meas tran reach5 when differential=$&level cross=1 from=165.8000n to=166.2500n
let width = reach5 - 1.658500e-07
if width lt 0
let width = 0
end
alterparam wr5 = $&width
meas tran sense6 when v(xcol.sae)=$&onset rise=1 from=170.5000n to=175.5000n
meas tran cut6 find differential at=171.2500n
meas tran settled6 find differential at=$&sense6
let level = below * cut6 / settled6
meas tran reach6 when differential=$&level cross=1 from=170.8000n to=171.2500n
let width = reach6 - 1.708500e-07
if width lt 0
let width = 0
end
alterparam wr6 = $&width
meas tran sense7 when v(xcol.sae)=$&onset rise=1 from=175.5000n to=180.5000n
meas tran cut7 find differential at=176.2500n
meas tran settled7 find differential at=$&sense7
let level = target * cut7 / settled7
meas tran reach7 when differential=$&level cross=1 from=175.8000n to=176.2500n
let width = reach7 - 1.758500e-07
if width lt 0
let width = 0
end
alterparam wr7 = $&width
meas tran sense8 when v(xcol.sae)=$&onset rise=1 from=180.5000n to=185.5000n
meas tran cut8 find differential at=181.2500n
meas tran settled8 find differential at=$&sense8
let level = below * cut8 / settled8
meas tran reach8 when differential=$&level cross=1 from=180.8000n to=181.2500n
let width = reach8 - 1.808500e-07
if width lt 0
let width = 0
end
alterparam wr8 = $&width
meas tran sense9 when v(xcol.sae)=$&onset rise=1 from=185.5000n to=190.5000n
meas tran cut9 find differential at=186.2500n
meas tran settled9 find differential at=$&sense9
let level = target * cut9 / settled9
meas tran reach9 when differential=$&level cross=1 from=185.8000n to=186.2500n
let width = reach9 - 1.858500e-07
if width lt 0
let width = 0
end
alterparam wr9 = $&width
meas tran sense10 when v(xcol.sae)=$&onset rise=1 from=190.5000n to=195.5000n
meas tran cut10 find differential at=191.2500n
meas tran settled10 find differential at=$&sense10
let level = below * cut10 / settled10
meas tran reach10 when differential=$&level cross=1 from=190.8000n to=191.2500n
let width = reach10 - 1.908500e-07
if width lt 0
let width = 0
end
alterparam wr10 = $&width
meas tran sense11 when v(xcol.sae)=$&onset rise=1 from=195.5000n to=200.5000n
meas tran cut11 find differential at=196.2500n
meas tran settled11 find differential at=$&sense11
let level = target * cut11 / settled11
meas tran reach11 when differential=$&level cross=1 from=195.8000n to=196.2500n
let width = reach11 - 1.958500e-07
if width lt 0
let width = 0
end
alterparam wr11 = $&width
meas tran sense12 when v(xcol.sae)=$&onset rise=1 from=200.5000n to=205.5000n
meas tran cut12 find differential at=201.2500n
meas tran settled12 find differential at=$&sense12
let level = below * cut12 / settled12
meas tran reach12 when differential=$&level cross=1 from=200.8000n to=201.2500n
let width = reach12 - 2.008500e-07
if width lt 0
let width = 0
end
alterparam wr12 = $&width
meas tran sense13 when v(xcol.sae)=$&onset rise=1 from=205.5000n to=210.5000n
meas tran cut13 find differential at=206.2500n
meas tran settled13 find differential at=$&sense13
let level = target * cut13 / settled13
meas tran reach13 when differential=$&level cross=1 from=205.8000n to=206.2500n
let width = reach13 - 2.058500e-07
if width lt 0
let width = 0
end
alterparam wr13 = $&width
meas tran sense14 when v(xcol.sae)=$&onset rise=1 from=210.5000n to=215.5000n
meas tran cut14 find differential at=211.2500n
meas tran settled14 find differential at=$&sense14
let level = below * cut14 / settled14
meas tran reach14 when differential=$&level cross=1 from=210.8000n to=211.2500n
let width = reach14 - 2.108500e-07
if width lt 0
let width = 0
end
alterparam wr14 = $&width
meas tran sense15 when v(xcol.sae)=$&onset rise=1 from=215.5000n to=220.5000n
meas tran cut15 find differential at=216.2500n
meas tran settled15 find differential at=$&sense15
let level = target * cut15 / settled15
meas tran reach15 when differential=$&level cross=1 from=215.8000n to=216.2500n
let width = reach15 - 2.158500e-07
if width lt 0
let width = 0
end
alterparam wr15 = $&width
meas tran sense16 when v(xcol.sae)=$&onset rise=1 from=300.5000n to=305.5000n
meas tran cut16 find differential at=301.2500n
meas tran settled16 find differential at=$&sense16
let level = target * cut16 / settled16
meas tran reach16 when differential=$&level cross=1 from=300.8000n to=301.2500n
let width = reach16 - 3.008500e-07
if width lt 0
let width = 0
end
alterparam wr16 = $&width
meas tran sense17 when v(xcol.sae)=$&onset rise=1 from=305.5000n to=310.5000n
meas tran cut17 find differential at=306.2500n
meas tran settled17 find differential at=$&sense17
let level = below * cut17 / settled17
meas tran reach17 when differential=$&level cross=1 from=305.8000n to=306.2500n
let width = reach17 - 3.058500e-07
if width lt 0
let width = 0
end
alterparam wr17 = $&width
meas tran sense18 when v(xcol.sae)=$&onset rise=1 from=310.5000n to=315.5000n
meas tran cut18 find differential at=311.2500n
meas tran settled18 find differential at=$&sense18
let level = target * cut18 / settled18
meas tran reach18 when differential=$&level cross=1 from=310.8000n to=311.2500n
let width = reach18 - 3.108500e-07
if width lt 0
let width = 0
end
alterparam wr18 = $&width
meas tran sense19 when v(xcol.sae)=$&onset rise=1 from=315.5000n to=320.5000n
meas tran cut19 find differential at=316.2500n
meas tran settled19 find differential at=$&sense19
let level = below * cut19 / settled19
meas tran reach19 when differential=$&level cross=1 from=315.8000n to=316.2500n
let width = reach19 - 3.158500e-07
if width lt 0
let width = 0
end
alterparam wr19 = $&width
meas tran sense20 when v(xcol.sae)=$&onset rise=1 from=320.5000n to=325.5000n
meas tran cut20 find differential at=321.2500n
meas tran settled20 find differential at=$&sense20
let level = target * cut20 / settled20
meas tran reach20 when differential=$&level cross=1 from=320.8000n to=321.2500n
let width = reach20 - 3.208500e-07
if width lt 0
let width = 0
end
alterparam wr20 = $&width
meas tran sense21 when v(xcol.sae)=$&onset rise=1 from=325.5000n to=330.5000n
meas tran cut21 find differential at=326.2500n
meas tran settled21 find differential at=$&sense21
let level = below * cut21 / settled21
meas tran reach21 when differential=$&level cross=1 from=325.8000n to=326.2500n
let width = reach21 - 3.258500e-07
if width lt 0
let width = 0
end
alterparam wr21 = $&width
meas tran sense22 when v(xcol.sae)=$&onset rise=1 from=330.5000n to=335.5000n
meas tran cut22 find differential at=331.2500n
meas tran settled22 find differential at=$&sense22
let level = target * cut22 / settled22
meas tran reach22 when differential=$&level cross=1 from=330.8000n to=331.2500n
let width = reach22 - 3.308500e-07
if width lt 0
let width = 0
end
alterparam wr22 = $&width
meas tran sense23 when v(xcol.sae)=$&onset rise=1 from=335.5000n to=340.5000n
meas tran cut23 find differential at=336.2500n
meas tran settled23 find differential at=$&sense23
let level = below * cut23 / settled23
meas tran reach23 when differential=$&level cross=1 from=335.8000n to=336.2500n
let width = reach23 - 3.358500e-07
if width lt 0
let width = 0
end
alterparam wr23 = $&width
meas tran sense24 when v(xcol.sae)=$&onset rise=1 from=340.5000n to=345.5000n
meas tran cut24 find differential at=341.2500n
meas tran settled24 find differential at=$&sense24
let level = target * cut24 / settled24
meas tran reach24 when differential=$&level cross=1 from=340.8000n to=341.2500n
let width = reach24 - 3.408500e-07
if width lt 0
let width = 0
end
alterparam wr24 = $&width
meas tran sense25 when v(xcol.sae)=$&onset rise=1 from=345.5000n to=350.5000n
meas tran cut25 find differential at=346.2500n
meas tran settled25 find differential at=$&sense25
let level = below * cut25 / settled25
meas tran reach25 when differential=$&level cross=1 from=345.8000n to=346.2500n
let width = reach25 - 3.458500e-07
if width lt 0
let width = 0
end
alterparam wr25 = $&width
meas tran sense26 when v(xcol.sae)=$&onset rise=1 from=350.5000n to=355.5000n
meas tran cut26 find differential at=351.2500n
meas tran settled26 find differential at=$&sense26
let level = target * cut26 / settled26
meas tran reach26 when differential=$&level cross=1 from=350.8000n to=351.2500n
let width = reach26 - 3.508500e-07
if width lt 0
let width = 0
end
alterparam wr26 = $&width
meas tran sense27 when v(xcol.sae)=$&onset rise=1 from=355.5000n to=360.5000n
meas tran cut27 find differential at=356.2500n
meas tran settled27 find differential at=$&sense27
let level = below * cut27 / settled27
meas tran reach27 when differential=$&level cross=1 from=355.8000n to=356.2500n
let width = reach27 - 3.558500e-07
if width lt 0
let width = 0
end
alterparam wr27 = $&width
meas tran sense28 when v(xcol.sae)=$&onset rise=1 from=360.5000n to=365.5000n
meas tran cut28 find differential at=361.2500n
meas tran settled28 find differential at=$&sense28
let level = target * cut28 / settled28
meas tran reach28 when differential=$&level cross=1 from=360.8000n to=361.2500n
let width = reach28 - 3.608500e-07
if width lt 0
let width = 0
end
alterparam wr28 = $&width
meas tran sense29 when v(xcol.sae)=$&onset rise=1 from=365.5000n to=370.5000n
meas tran cut29 find differential at=366.2500n
meas tran settled29 find differential at=$&sense29
let level = below * cut29 / settled29
meas tran reach29 when differential=$&level cross=1 from=365.8000n to=366.2500n
let width = reach29 - 3.658500e-07
if width lt 0
let width = 0
end
alterparam wr29 = $&width
meas tran sense30 when v(xcol.sae)=$&onset rise=1 from=370.5000n to=375.5000n
meas tran cut30 find differential at=371.2500n
meas tran settled30 find differential at=$&sense30
let level = target * cut30 / settled30
meas tran reach30 when differential=$&level cross=1 from=370.8000n to=371.2500n
let width = reach30 - 3.708500e-07
if width lt 0
let width = 0
end
alterparam wr30 = $&width
meas tran sense31 when v(xcol.sae)=$&onset rise=1 from=375.5000n to=380.5000n
meas tran cut31 find differential at=376.2500n
meas tran settled31 find differential at=$&sense31
let level = below * cut31 / settled31
meas tran reach31 when differential=$&level cross=1 from=375.8000n to=376.2500n
let width = reach31 - 3.758500e-07
if width lt 0
let width = 0
end
alterparam wr31 = $&width
reset
tran 100p 381.5n
set wr_singlescale
set wr_vecnames
wrdata column.txt v(dout) v(ready) v(xcol.sae) v(xcol.xanalog.bl) v(xcol.xanalog.blb) v(vddp)
.endc
.end
