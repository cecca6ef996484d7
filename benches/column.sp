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
Vpd pds 0 pwl(0.000000e+00 0 1.200000e-09 0 1.250000e-09 {vdd} 5.200000e-09 {vdd} 5.250000e-09 0)
Rpd pds pd 200
Vcs css 0 pwl(0.000000e+00 0 3.900000e-08 0 3.905000e-08 {vdd} 3.990000e-07 {vdd} 3.990500e-07 0)
Rcs css cs 200
Vwe wes 0 pwl(0.000000e+00 0 3.900000e-08 0 3.905000e-08 {vdd} 1.190000e-07 {vdd} 1.190500e-07 0 1.990000e-07 0 1.990500e-07 {vdd} 2.790000e-07 {vdd} 2.790500e-07 0)
Rwe wes we 200
Vdin dins 0 pwl(0.000000e+00 0 4.400000e-08 0 4.405000e-08 {vdd} 4.900000e-08 {vdd} 4.905000e-08 0 5.400000e-08 0 5.405000e-08 {vdd} 5.900000e-08 {vdd} 5.905000e-08 0 6.400000e-08 0 6.405000e-08 {vdd} 6.900000e-08 {vdd} 6.905000e-08 0 7.400000e-08 0 7.405000e-08 {vdd} 7.900000e-08 {vdd} 7.905000e-08 0 8.400000e-08 0 8.405000e-08 {vdd} 8.900000e-08 {vdd} 8.905000e-08 0 9.400000e-08 0 9.405000e-08 {vdd} 9.900000e-08 {vdd} 9.905000e-08 0 1.040000e-07 0 1.040500e-07 {vdd} 1.090000e-07 {vdd} 1.090500e-07 0 1.140000e-07 0 1.140500e-07 {vdd} 2.040000e-07 {vdd} 2.040500e-07 0 2.090000e-07 0 2.090500e-07 {vdd} 2.140000e-07 {vdd} 2.140500e-07 0 2.190000e-07 0 2.190500e-07 {vdd} 2.240000e-07 {vdd} 2.240500e-07 0 2.290000e-07 0 2.290500e-07 {vdd} 2.340000e-07 {vdd} 2.340500e-07 0 2.390000e-07 0 2.390500e-07 {vdd} 2.440000e-07 {vdd} 2.440500e-07 0 2.490000e-07 0 2.490500e-07 {vdd} 2.540000e-07 {vdd} 2.540500e-07 0 2.590000e-07 0 2.590500e-07 {vdd} 2.640000e-07 {vdd} 2.640500e-07 0 2.690000e-07 0 2.690500e-07 {vdd} 2.740000e-07 {vdd} 2.740500e-07 0)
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
Vwl0 wls0 0 pwl(0.000000e+00 0 4.130000e-08 0 4.135000e-08 {vdda} {4.135000e-08+1.6e-9} {vdda} {4.140000e-08+1.6e-9} 0 1.213000e-07 0 1.213500e-07 {vdda} {1.213500e-07+wr0} {vdda} {1.214000e-07+wr0} 0 2.013000e-07 0 2.013500e-07 {vdda} {2.013500e-07+1.6e-9} {vdda} {2.014000e-07+1.6e-9} 0 2.813000e-07 0 2.813500e-07 {vdda} {2.813500e-07+wr16} {vdda} {2.814000e-07+wr16} 0)
Rwl0 wls0 wl0 100
Vwl1 wls1 0 pwl(0.000000e+00 0 4.630000e-08 0 4.635000e-08 {vdda} {4.635000e-08+1.6e-9} {vdda} {4.640000e-08+1.6e-9} 0 1.263000e-07 0 1.263500e-07 {vdda} {1.263500e-07+wr1} {vdda} {1.264000e-07+wr1} 0 2.063000e-07 0 2.063500e-07 {vdda} {2.063500e-07+1.6e-9} {vdda} {2.064000e-07+1.6e-9} 0 2.863000e-07 0 2.863500e-07 {vdda} {2.863500e-07+wr17} {vdda} {2.864000e-07+wr17} 0)
Rwl1 wls1 wl1 100
Vwl2 wls2 0 pwl(0.000000e+00 0 5.130000e-08 0 5.135000e-08 {vdda} {5.135000e-08+1.6e-9} {vdda} {5.140000e-08+1.6e-9} 0 1.313000e-07 0 1.313500e-07 {vdda} {1.313500e-07+wr2} {vdda} {1.314000e-07+wr2} 0 2.113000e-07 0 2.113500e-07 {vdda} {2.113500e-07+1.6e-9} {vdda} {2.114000e-07+1.6e-9} 0 2.913000e-07 0 2.913500e-07 {vdda} {2.913500e-07+wr18} {vdda} {2.914000e-07+wr18} 0)
Rwl2 wls2 wl2 100
Vwl3 wls3 0 pwl(0.000000e+00 0 5.630000e-08 0 5.635000e-08 {vdda} {5.635000e-08+1.6e-9} {vdda} {5.640000e-08+1.6e-9} 0 1.363000e-07 0 1.363500e-07 {vdda} {1.363500e-07+wr3} {vdda} {1.364000e-07+wr3} 0 2.163000e-07 0 2.163500e-07 {vdda} {2.163500e-07+1.6e-9} {vdda} {2.164000e-07+1.6e-9} 0 2.963000e-07 0 2.963500e-07 {vdda} {2.963500e-07+wr19} {vdda} {2.964000e-07+wr19} 0)
Rwl3 wls3 wl3 100
Vwl4 wls4 0 pwl(0.000000e+00 0 6.130000e-08 0 6.135000e-08 {vdda} {6.135000e-08+1.6e-9} {vdda} {6.140000e-08+1.6e-9} 0 1.413000e-07 0 1.413500e-07 {vdda} {1.413500e-07+wr4} {vdda} {1.414000e-07+wr4} 0 2.213000e-07 0 2.213500e-07 {vdda} {2.213500e-07+1.6e-9} {vdda} {2.214000e-07+1.6e-9} 0 3.013000e-07 0 3.013500e-07 {vdda} {3.013500e-07+wr20} {vdda} {3.014000e-07+wr20} 0)
Rwl4 wls4 wl4 100
Vwl5 wls5 0 pwl(0.000000e+00 0 6.630000e-08 0 6.635000e-08 {vdda} {6.635000e-08+1.6e-9} {vdda} {6.640000e-08+1.6e-9} 0 1.463000e-07 0 1.463500e-07 {vdda} {1.463500e-07+wr5} {vdda} {1.464000e-07+wr5} 0 2.263000e-07 0 2.263500e-07 {vdda} {2.263500e-07+1.6e-9} {vdda} {2.264000e-07+1.6e-9} 0 3.063000e-07 0 3.063500e-07 {vdda} {3.063500e-07+wr21} {vdda} {3.064000e-07+wr21} 0)
Rwl5 wls5 wl5 100
Vwl6 wls6 0 pwl(0.000000e+00 0 7.130000e-08 0 7.135000e-08 {vdda} {7.135000e-08+1.6e-9} {vdda} {7.140000e-08+1.6e-9} 0 1.513000e-07 0 1.513500e-07 {vdda} {1.513500e-07+wr6} {vdda} {1.514000e-07+wr6} 0 2.313000e-07 0 2.313500e-07 {vdda} {2.313500e-07+1.6e-9} {vdda} {2.314000e-07+1.6e-9} 0 3.113000e-07 0 3.113500e-07 {vdda} {3.113500e-07+wr22} {vdda} {3.114000e-07+wr22} 0)
Rwl6 wls6 wl6 100
Vwl7 wls7 0 pwl(0.000000e+00 0 7.630000e-08 0 7.635000e-08 {vdda} {7.635000e-08+1.6e-9} {vdda} {7.640000e-08+1.6e-9} 0 1.563000e-07 0 1.563500e-07 {vdda} {1.563500e-07+wr7} {vdda} {1.564000e-07+wr7} 0 2.363000e-07 0 2.363500e-07 {vdda} {2.363500e-07+1.6e-9} {vdda} {2.364000e-07+1.6e-9} 0 3.163000e-07 0 3.163500e-07 {vdda} {3.163500e-07+wr23} {vdda} {3.164000e-07+wr23} 0)
Rwl7 wls7 wl7 100
Vwl8 wls8 0 pwl(0.000000e+00 0 8.130000e-08 0 8.135000e-08 {vdda} {8.135000e-08+1.6e-9} {vdda} {8.140000e-08+1.6e-9} 0 1.613000e-07 0 1.613500e-07 {vdda} {1.613500e-07+wr8} {vdda} {1.614000e-07+wr8} 0 2.413000e-07 0 2.413500e-07 {vdda} {2.413500e-07+1.6e-9} {vdda} {2.414000e-07+1.6e-9} 0 3.213000e-07 0 3.213500e-07 {vdda} {3.213500e-07+wr24} {vdda} {3.214000e-07+wr24} 0)
Rwl8 wls8 wl8 100
Vwl9 wls9 0 pwl(0.000000e+00 0 8.630000e-08 0 8.635000e-08 {vdda} {8.635000e-08+1.6e-9} {vdda} {8.640000e-08+1.6e-9} 0 1.663000e-07 0 1.663500e-07 {vdda} {1.663500e-07+wr9} {vdda} {1.664000e-07+wr9} 0 2.463000e-07 0 2.463500e-07 {vdda} {2.463500e-07+1.6e-9} {vdda} {2.464000e-07+1.6e-9} 0 3.263000e-07 0 3.263500e-07 {vdda} {3.263500e-07+wr25} {vdda} {3.264000e-07+wr25} 0)
Rwl9 wls9 wl9 100
Vwl10 wls10 0 pwl(0.000000e+00 0 9.130000e-08 0 9.135000e-08 {vdda} {9.135000e-08+1.6e-9} {vdda} {9.140000e-08+1.6e-9} 0 1.713000e-07 0 1.713500e-07 {vdda} {1.713500e-07+wr10} {vdda} {1.714000e-07+wr10} 0 2.513000e-07 0 2.513500e-07 {vdda} {2.513500e-07+1.6e-9} {vdda} {2.514000e-07+1.6e-9} 0 3.313000e-07 0 3.313500e-07 {vdda} {3.313500e-07+wr26} {vdda} {3.314000e-07+wr26} 0)
Rwl10 wls10 wl10 100
Vwl11 wls11 0 pwl(0.000000e+00 0 9.630000e-08 0 9.635000e-08 {vdda} {9.635000e-08+1.6e-9} {vdda} {9.640000e-08+1.6e-9} 0 1.763000e-07 0 1.763500e-07 {vdda} {1.763500e-07+wr11} {vdda} {1.764000e-07+wr11} 0 2.563000e-07 0 2.563500e-07 {vdda} {2.563500e-07+1.6e-9} {vdda} {2.564000e-07+1.6e-9} 0 3.363000e-07 0 3.363500e-07 {vdda} {3.363500e-07+wr27} {vdda} {3.364000e-07+wr27} 0)
Rwl11 wls11 wl11 100
Vwl12 wls12 0 pwl(0.000000e+00 0 1.013000e-07 0 1.013500e-07 {vdda} {1.013500e-07+1.6e-9} {vdda} {1.014000e-07+1.6e-9} 0 1.813000e-07 0 1.813500e-07 {vdda} {1.813500e-07+wr12} {vdda} {1.814000e-07+wr12} 0 2.613000e-07 0 2.613500e-07 {vdda} {2.613500e-07+1.6e-9} {vdda} {2.614000e-07+1.6e-9} 0 3.413000e-07 0 3.413500e-07 {vdda} {3.413500e-07+wr28} {vdda} {3.414000e-07+wr28} 0)
Rwl12 wls12 wl12 100
Vwl13 wls13 0 pwl(0.000000e+00 0 1.063000e-07 0 1.063500e-07 {vdda} {1.063500e-07+1.6e-9} {vdda} {1.064000e-07+1.6e-9} 0 1.863000e-07 0 1.863500e-07 {vdda} {1.863500e-07+wr13} {vdda} {1.864000e-07+wr13} 0 2.663000e-07 0 2.663500e-07 {vdda} {2.663500e-07+1.6e-9} {vdda} {2.664000e-07+1.6e-9} 0 3.463000e-07 0 3.463500e-07 {vdda} {3.463500e-07+wr29} {vdda} {3.464000e-07+wr29} 0)
Rwl13 wls13 wl13 100
Vwl14 wls14 0 pwl(0.000000e+00 0 1.113000e-07 0 1.113500e-07 {vdda} {1.113500e-07+1.6e-9} {vdda} {1.114000e-07+1.6e-9} 0 1.913000e-07 0 1.913500e-07 {vdda} {1.913500e-07+wr14} {vdda} {1.914000e-07+wr14} 0 2.713000e-07 0 2.713500e-07 {vdda} {2.713500e-07+1.6e-9} {vdda} {2.714000e-07+1.6e-9} 0 3.513000e-07 0 3.513500e-07 {vdda} {3.513500e-07+wr30} {vdda} {3.514000e-07+wr30} 0 3.663000e-07 0 3.663500e-07 {vdda} {3.663500e-07+2.8e-10} {vdda} {3.664000e-07+2.8e-10} 0 3.763000e-07 0 3.763500e-07 {vdda} {3.763500e-07+1.4e-10} {vdda} {3.764000e-07+1.4e-10} 0 3.863000e-07 0 3.863500e-07 {vdda} {3.863500e-07+4.5e-11} {vdda} {3.864000e-07+4.5e-11} 0 3.963000e-07 0 3.963500e-07 {vdda} {3.963500e-07+1e-12} {vdda} {3.964000e-07+1e-12} 0)
Rwl14 wls14 wl14 100
Vwl15 wls15 0 pwl(0.000000e+00 0 1.163000e-07 0 1.163500e-07 {vdda} {1.163500e-07+1.6e-9} {vdda} {1.164000e-07+1.6e-9} 0 1.963000e-07 0 1.963500e-07 {vdda} {1.963500e-07+wr15} {vdda} {1.964000e-07+wr15} 0 2.763000e-07 0 2.763500e-07 {vdda} {2.763500e-07+1.6e-9} {vdda} {2.764000e-07+1.6e-9} 0 3.563000e-07 0 3.563500e-07 {vdda} {3.563500e-07+wr31} {vdda} {3.564000e-07+wr31} 0 3.613000e-07 0 3.613500e-07 {vdda} {3.613500e-07+4e-10} {vdda} {3.614000e-07+4e-10} 0 3.713000e-07 0 3.713500e-07 {vdda} {3.713500e-07+2e-10} {vdda} {3.714000e-07+2e-10} 0 3.813000e-07 0 3.813500e-07 {vdda} {3.813500e-07+9e-11} {vdda} {3.814000e-07+9e-11} 0 3.913000e-07 0 3.913500e-07 {vdda} {3.913500e-07+1.5e-11} {vdda} {3.914000e-07+1.5e-11} 0)
Rwl15 wls15 wl15 100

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
save v(dout) v(ready) v(vddp) v(xcol.sae) v(xcol.xanalog.out) v(xcol.xanalog.outb) v(target) v(vdd)
tran 100p 399.0n
let target = v(target)[0]
let half = target / 2
let onset = v(vdd)[0] * 0.1
let differential = v(xcol.xanalog.out) - v(xcol.xanalog.outb)
* pilots column
let sense_columnp0 = -1
meas tran sense_columnp0 when v(xcol.sae)=$&onset rise=1 from=360.5000n to=365.5000n
let size_columnp0 = 0
let width_columnp0 = 4e-10
if sense_columnp0 gt 0
meas tran cut_columnp0 find differential at=361.7500n
meas tran settled_columnp0 find differential at=$&sense_columnp0
let size_columnp0 = -settled_columnp0
let drift_columnp0 = -(settled_columnp0 - cut_columnp0)
end
let sense_columnp1 = -1
meas tran sense_columnp1 when v(xcol.sae)=$&onset rise=1 from=365.5000n to=370.5000n
let size_columnp1 = 0
let width_columnp1 = 2.8e-10
if sense_columnp1 gt 0
meas tran cut_columnp1 find differential at=366.6300n
meas tran settled_columnp1 find differential at=$&sense_columnp1
let size_columnp1 = settled_columnp1
let drift_columnp1 = (settled_columnp1 - cut_columnp1)
end
let sense_columnp2 = -1
meas tran sense_columnp2 when v(xcol.sae)=$&onset rise=1 from=370.5000n to=375.5000n
let size_columnp2 = 0
let width_columnp2 = 2e-10
if sense_columnp2 gt 0
meas tran cut_columnp2 find differential at=371.5500n
meas tran settled_columnp2 find differential at=$&sense_columnp2
let size_columnp2 = -settled_columnp2
let drift_columnp2 = -(settled_columnp2 - cut_columnp2)
end
let sense_columnp3 = -1
meas tran sense_columnp3 when v(xcol.sae)=$&onset rise=1 from=375.5000n to=380.5000n
let size_columnp3 = 0
let width_columnp3 = 1.4e-10
if sense_columnp3 gt 0
meas tran cut_columnp3 find differential at=376.4900n
meas tran settled_columnp3 find differential at=$&sense_columnp3
let size_columnp3 = settled_columnp3
let drift_columnp3 = (settled_columnp3 - cut_columnp3)
end
let sense_columnp4 = -1
meas tran sense_columnp4 when v(xcol.sae)=$&onset rise=1 from=380.5000n to=385.5000n
let size_columnp4 = 0
let width_columnp4 = 9e-11
if sense_columnp4 gt 0
meas tran cut_columnp4 find differential at=381.4400n
meas tran settled_columnp4 find differential at=$&sense_columnp4
let size_columnp4 = -settled_columnp4
let drift_columnp4 = -(settled_columnp4 - cut_columnp4)
end
let sense_columnp5 = -1
meas tran sense_columnp5 when v(xcol.sae)=$&onset rise=1 from=385.5000n to=390.5000n
let size_columnp5 = 0
let width_columnp5 = 4.5e-11
if sense_columnp5 gt 0
meas tran cut_columnp5 find differential at=386.3950n
meas tran settled_columnp5 find differential at=$&sense_columnp5
let size_columnp5 = settled_columnp5
let drift_columnp5 = (settled_columnp5 - cut_columnp5)
end
let sense_columnp6 = -1
meas tran sense_columnp6 when v(xcol.sae)=$&onset rise=1 from=390.5000n to=395.5000n
let size_columnp6 = 0
let width_columnp6 = 1.5e-11
if sense_columnp6 gt 0
meas tran cut_columnp6 find differential at=391.3650n
meas tran settled_columnp6 find differential at=$&sense_columnp6
let size_columnp6 = -settled_columnp6
let drift_columnp6 = -(settled_columnp6 - cut_columnp6)
end
let sense_columnp7 = -1
meas tran sense_columnp7 when v(xcol.sae)=$&onset rise=1 from=395.5000n to=400.5000n
let size_columnp7 = 0
let width_columnp7 = 1e-12
if sense_columnp7 gt 0
meas tran cut_columnp7 find differential at=396.3510n
meas tran settled_columnp7 find differential at=$&sense_columnp7
let size_columnp7 = settled_columnp7
let drift_columnp7 = (settled_columnp7 - cut_columnp7)
end
let found_column = 0
if found_column eq 0 and sense_columnp0 gt 0 and sense_columnp1 gt 0 and size_columnp0 ge target and size_columnp1 lt target
let drift_column = drift_columnp0 + (target - size_columnp0) * (drift_columnp1 - drift_columnp0) / (size_columnp1 - size_columnp0)
let found_column = 1
end
if found_column eq 0 and sense_columnp1 gt 0 and sense_columnp2 gt 0 and size_columnp1 ge target and size_columnp2 lt target
let drift_column = drift_columnp1 + (target - size_columnp1) * (drift_columnp2 - drift_columnp1) / (size_columnp2 - size_columnp1)
let found_column = 1
end
if found_column eq 0 and sense_columnp2 gt 0 and sense_columnp3 gt 0 and size_columnp2 ge target and size_columnp3 lt target
let drift_column = drift_columnp2 + (target - size_columnp2) * (drift_columnp3 - drift_columnp2) / (size_columnp3 - size_columnp2)
let found_column = 1
end
if found_column eq 0 and sense_columnp3 gt 0 and sense_columnp4 gt 0 and size_columnp3 ge target and size_columnp4 lt target
let drift_column = drift_columnp3 + (target - size_columnp3) * (drift_columnp4 - drift_columnp3) / (size_columnp4 - size_columnp3)
let found_column = 1
end
if found_column eq 0 and sense_columnp4 gt 0 and sense_columnp5 gt 0 and size_columnp4 ge target and size_columnp5 lt target
let drift_column = drift_columnp4 + (target - size_columnp4) * (drift_columnp5 - drift_columnp4) / (size_columnp5 - size_columnp4)
let found_column = 1
end
if found_column eq 0 and sense_columnp5 gt 0 and sense_columnp6 gt 0 and size_columnp5 ge target and size_columnp6 lt target
let drift_column = drift_columnp5 + (target - size_columnp5) * (drift_columnp6 - drift_columnp5) / (size_columnp6 - size_columnp5)
let found_column = 1
end
if found_column eq 0 and sense_columnp6 gt 0 and sense_columnp7 gt 0 and size_columnp6 ge target and size_columnp7 lt target
let drift_column = drift_columnp6 + (target - size_columnp6) * (drift_columnp7 - drift_columnp6) / (size_columnp7 - size_columnp6)
let found_column = 1
end
if found_column eq 0 and sense_columnp6 gt 0 and sense_columnp7 gt 0 and size_columnp7 ge target and size_columnp7 lt target + 0.01
let drift_column = drift_columnp6 + (target - size_columnp6) * (drift_columnp7 - drift_columnp6) / (size_columnp7 - size_columnp6)
let found_column = 1
end
if found_column eq 0 and sense_columnp0 gt 0 and sense_columnp1 gt 0 and size_columnp0 lt target and size_columnp0 gt target - 0.01
let drift_column = drift_columnp0 + (target - size_columnp0) * (drift_columnp1 - drift_columnp0) / (size_columnp1 - size_columnp0)
let found_column = 1
end
if found_column eq 0
echo width search column: no pilots reach the target
end
meas tran below_column when differential=-$&half cross=1 from=361.3000n to=361.7500n
meas tran above_column when differential=-$&target cross=1 from=361.3000n to=361.7500n
let slope_column = half / (above_column - below_column)
meas tran below_columnr0 when differential=-$&half cross=1 from=121.3000n to=121.7500n
meas tran above_columnr0 when differential=-$&target cross=1 from=121.3000n to=121.7500n
let level = -(target - drift_column * half / (above_columnr0 - below_columnr0) / slope_column)
meas tran reach_columnr0 when differential=$&level cross=1 from=121.3000n to=121.7500n
let width = reach_columnr0 - 1.213500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr0 = $&width
meas tran below_columnr1 when differential=$&half cross=1 from=126.3000n to=126.7500n
meas tran above_columnr1 when differential=$&target cross=1 from=126.3000n to=126.7500n
let level = (target - drift_column * half / (above_columnr1 - below_columnr1) / slope_column)
meas tran reach_columnr1 when differential=$&level cross=1 from=126.3000n to=126.7500n
let width = reach_columnr1 - 1.263500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr1 = $&width
meas tran below_columnr2 when differential=-$&half cross=1 from=131.3000n to=131.7500n
meas tran above_columnr2 when differential=-$&target cross=1 from=131.3000n to=131.7500n
let level = -(target - drift_column * half / (above_columnr2 - below_columnr2) / slope_column)
meas tran reach_columnr2 when differential=$&level cross=1 from=131.3000n to=131.7500n
let width = reach_columnr2 - 1.313500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr2 = $&width
meas tran below_columnr3 when differential=$&half cross=1 from=136.3000n to=136.7500n
meas tran above_columnr3 when differential=$&target cross=1 from=136.3000n to=136.7500n
let level = (target - drift_column * half / (above_columnr3 - below_columnr3) / slope_column)
meas tran reach_columnr3 when differential=$&level cross=1 from=136.3000n to=136.7500n
let width = reach_columnr3 - 1.363500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr3 = $&width
meas tran below_columnr4 when differential=-$&half cross=1 from=141.3000n to=141.7500n
meas tran above_columnr4 when differential=-$&target cross=1 from=141.3000n to=141.7500n
let level = -(target - drift_column * half / (above_columnr4 - below_columnr4) / slope_column)
meas tran reach_columnr4 when differential=$&level cross=1 from=141.3000n to=141.7500n
let width = reach_columnr4 - 1.413500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr4 = $&width
meas tran below_columnr5 when differential=$&half cross=1 from=146.3000n to=146.7500n
meas tran above_columnr5 when differential=$&target cross=1 from=146.3000n to=146.7500n
let level = (target - drift_column * half / (above_columnr5 - below_columnr5) / slope_column)
meas tran reach_columnr5 when differential=$&level cross=1 from=146.3000n to=146.7500n
let width = reach_columnr5 - 1.463500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr5 = $&width
meas tran below_columnr6 when differential=-$&half cross=1 from=151.3000n to=151.7500n
meas tran above_columnr6 when differential=-$&target cross=1 from=151.3000n to=151.7500n
let level = -(target - drift_column * half / (above_columnr6 - below_columnr6) / slope_column)
meas tran reach_columnr6 when differential=$&level cross=1 from=151.3000n to=151.7500n
let width = reach_columnr6 - 1.513500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr6 = $&width
meas tran below_columnr7 when differential=$&half cross=1 from=156.3000n to=156.7500n
meas tran above_columnr7 when differential=$&target cross=1 from=156.3000n to=156.7500n
let level = (target - drift_column * half / (above_columnr7 - below_columnr7) / slope_column)
meas tran reach_columnr7 when differential=$&level cross=1 from=156.3000n to=156.7500n
let width = reach_columnr7 - 1.563500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr7 = $&width
meas tran below_columnr8 when differential=-$&half cross=1 from=161.3000n to=161.7500n
meas tran above_columnr8 when differential=-$&target cross=1 from=161.3000n to=161.7500n
let level = -(target - drift_column * half / (above_columnr8 - below_columnr8) / slope_column)
meas tran reach_columnr8 when differential=$&level cross=1 from=161.3000n to=161.7500n
let width = reach_columnr8 - 1.613500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr8 = $&width
meas tran below_columnr9 when differential=$&half cross=1 from=166.3000n to=166.7500n
meas tran above_columnr9 when differential=$&target cross=1 from=166.3000n to=166.7500n
let level = (target - drift_column * half / (above_columnr9 - below_columnr9) / slope_column)
meas tran reach_columnr9 when differential=$&level cross=1 from=166.3000n to=166.7500n
let width = reach_columnr9 - 1.663500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr9 = $&width
meas tran below_columnr10 when differential=-$&half cross=1 from=171.3000n to=171.7500n
meas tran above_columnr10 when differential=-$&target cross=1 from=171.3000n to=171.7500n
let level = -(target - drift_column * half / (above_columnr10 - below_columnr10) / slope_column)
meas tran reach_columnr10 when differential=$&level cross=1 from=171.3000n to=171.7500n
let width = reach_columnr10 - 1.713500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr10 = $&width
meas tran below_columnr11 when differential=$&half cross=1 from=176.3000n to=176.7500n
meas tran above_columnr11 when differential=$&target cross=1 from=176.3000n to=176.7500n
let level = (target - drift_column * half / (above_columnr11 - below_columnr11) / slope_column)
meas tran reach_columnr11 when differential=$&level cross=1 from=176.3000n to=176.7500n
let width = reach_columnr11 - 1.763500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr11 = $&width
meas tran below_columnr12 when differential=-$&half cross=1 from=181.3000n to=181.7500n
meas tran above_columnr12 when differential=-$&target cross=1 from=181.3000n to=181.7500n
let level = -(target - drift_column * half / (above_columnr12 - below_columnr12) / slope_column)
meas tran reach_columnr12 when differential=$&level cross=1 from=181.3000n to=181.7500n
let width = reach_columnr12 - 1.813500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr12 = $&width
meas tran below_columnr13 when differential=$&half cross=1 from=186.3000n to=186.7500n
meas tran above_columnr13 when differential=$&target cross=1 from=186.3000n to=186.7500n
let level = (target - drift_column * half / (above_columnr13 - below_columnr13) / slope_column)
meas tran reach_columnr13 when differential=$&level cross=1 from=186.3000n to=186.7500n
let width = reach_columnr13 - 1.863500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr13 = $&width
meas tran below_columnr14 when differential=-$&half cross=1 from=191.3000n to=191.7500n
meas tran above_columnr14 when differential=-$&target cross=1 from=191.3000n to=191.7500n
let level = -(target - drift_column * half / (above_columnr14 - below_columnr14) / slope_column)
meas tran reach_columnr14 when differential=$&level cross=1 from=191.3000n to=191.7500n
let width = reach_columnr14 - 1.913500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr14 = $&width
meas tran below_columnr15 when differential=$&half cross=1 from=196.3000n to=196.7500n
meas tran above_columnr15 when differential=$&target cross=1 from=196.3000n to=196.7500n
let level = (target - drift_column * half / (above_columnr15 - below_columnr15) / slope_column)
meas tran reach_columnr15 when differential=$&level cross=1 from=196.3000n to=196.7500n
let width = reach_columnr15 - 1.963500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr15 = $&width
meas tran below_columnr16 when differential=$&half cross=1 from=281.3000n to=281.7500n
meas tran above_columnr16 when differential=$&target cross=1 from=281.3000n to=281.7500n
let level = (target - drift_column * half / (above_columnr16 - below_columnr16) / slope_column)
meas tran reach_columnr16 when differential=$&level cross=1 from=281.3000n to=281.7500n
let width = reach_columnr16 - 2.813500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr16 = $&width
meas tran below_columnr17 when differential=-$&half cross=1 from=286.3000n to=286.7500n
meas tran above_columnr17 when differential=-$&target cross=1 from=286.3000n to=286.7500n
let level = -(target - drift_column * half / (above_columnr17 - below_columnr17) / slope_column)
meas tran reach_columnr17 when differential=$&level cross=1 from=286.3000n to=286.7500n
let width = reach_columnr17 - 2.863500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr17 = $&width
meas tran below_columnr18 when differential=$&half cross=1 from=291.3000n to=291.7500n
meas tran above_columnr18 when differential=$&target cross=1 from=291.3000n to=291.7500n
let level = (target - drift_column * half / (above_columnr18 - below_columnr18) / slope_column)
meas tran reach_columnr18 when differential=$&level cross=1 from=291.3000n to=291.7500n
let width = reach_columnr18 - 2.913500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr18 = $&width
meas tran below_columnr19 when differential=-$&half cross=1 from=296.3000n to=296.7500n
meas tran above_columnr19 when differential=-$&target cross=1 from=296.3000n to=296.7500n
let level = -(target - drift_column * half / (above_columnr19 - below_columnr19) / slope_column)
meas tran reach_columnr19 when differential=$&level cross=1 from=296.3000n to=296.7500n
let width = reach_columnr19 - 2.963500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr19 = $&width
meas tran below_columnr20 when differential=$&half cross=1 from=301.3000n to=301.7500n
meas tran above_columnr20 when differential=$&target cross=1 from=301.3000n to=301.7500n
let level = (target - drift_column * half / (above_columnr20 - below_columnr20) / slope_column)
meas tran reach_columnr20 when differential=$&level cross=1 from=301.3000n to=301.7500n
let width = reach_columnr20 - 3.013500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr20 = $&width
meas tran below_columnr21 when differential=-$&half cross=1 from=306.3000n to=306.7500n
meas tran above_columnr21 when differential=-$&target cross=1 from=306.3000n to=306.7500n
let level = -(target - drift_column * half / (above_columnr21 - below_columnr21) / slope_column)
meas tran reach_columnr21 when differential=$&level cross=1 from=306.3000n to=306.7500n
let width = reach_columnr21 - 3.063500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr21 = $&width
meas tran below_columnr22 when differential=$&half cross=1 from=311.3000n to=311.7500n
meas tran above_columnr22 when differential=$&target cross=1 from=311.3000n to=311.7500n
let level = (target - drift_column * half / (above_columnr22 - below_columnr22) / slope_column)
meas tran reach_columnr22 when differential=$&level cross=1 from=311.3000n to=311.7500n
let width = reach_columnr22 - 3.113500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr22 = $&width
meas tran below_columnr23 when differential=-$&half cross=1 from=316.3000n to=316.7500n
meas tran above_columnr23 when differential=-$&target cross=1 from=316.3000n to=316.7500n
let level = -(target - drift_column * half / (above_columnr23 - below_columnr23) / slope_column)
meas tran reach_columnr23 when differential=$&level cross=1 from=316.3000n to=316.7500n
let width = reach_columnr23 - 3.163500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr23 = $&width
meas tran below_columnr24 when differential=$&half cross=1 from=321.3000n to=321.7500n
meas tran above_columnr24 when differential=$&target cross=1 from=321.3000n to=321.7500n
let level = (target - drift_column * half / (above_columnr24 - below_columnr24) / slope_column)
meas tran reach_columnr24 when differential=$&level cross=1 from=321.3000n to=321.7500n
let width = reach_columnr24 - 3.213500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr24 = $&width
meas tran below_columnr25 when differential=-$&half cross=1 from=326.3000n to=326.7500n
meas tran above_columnr25 when differential=-$&target cross=1 from=326.3000n to=326.7500n
let level = -(target - drift_column * half / (above_columnr25 - below_columnr25) / slope_column)
meas tran reach_columnr25 when differential=$&level cross=1 from=326.3000n to=326.7500n
let width = reach_columnr25 - 3.263500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr25 = $&width
meas tran below_columnr26 when differential=$&half cross=1 from=331.3000n to=331.7500n
meas tran above_columnr26 when differential=$&target cross=1 from=331.3000n to=331.7500n
let level = (target - drift_column * half / (above_columnr26 - below_columnr26) / slope_column)
meas tran reach_columnr26 when differential=$&level cross=1 from=331.3000n to=331.7500n
let width = reach_columnr26 - 3.313500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr26 = $&width
meas tran below_columnr27 when differential=-$&half cross=1 from=336.3000n to=336.7500n
meas tran above_columnr27 when differential=-$&target cross=1 from=336.3000n to=336.7500n
let level = -(target - drift_column * half / (above_columnr27 - below_columnr27) / slope_column)
meas tran reach_columnr27 when differential=$&level cross=1 from=336.3000n to=336.7500n
let width = reach_columnr27 - 3.363500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr27 = $&width
meas tran below_columnr28 when differential=$&half cross=1 from=341.3000n to=341.7500n
meas tran above_columnr28 when differential=$&target cross=1 from=341.3000n to=341.7500n
let level = (target - drift_column * half / (above_columnr28 - below_columnr28) / slope_column)
meas tran reach_columnr28 when differential=$&level cross=1 from=341.3000n to=341.7500n
let width = reach_columnr28 - 3.413500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr28 = $&width
meas tran below_columnr29 when differential=-$&half cross=1 from=346.3000n to=346.7500n
meas tran above_columnr29 when differential=-$&target cross=1 from=346.3000n to=346.7500n
let level = -(target - drift_column * half / (above_columnr29 - below_columnr29) / slope_column)
meas tran reach_columnr29 when differential=$&level cross=1 from=346.3000n to=346.7500n
let width = reach_columnr29 - 3.463500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr29 = $&width
meas tran below_columnr30 when differential=$&half cross=1 from=351.3000n to=351.7500n
meas tran above_columnr30 when differential=$&target cross=1 from=351.3000n to=351.7500n
let level = (target - drift_column * half / (above_columnr30 - below_columnr30) / slope_column)
meas tran reach_columnr30 when differential=$&level cross=1 from=351.3000n to=351.7500n
let width = reach_columnr30 - 3.513500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr30 = $&width
meas tran below_columnr31 when differential=-$&half cross=1 from=356.3000n to=356.7500n
meas tran above_columnr31 when differential=-$&target cross=1 from=356.3000n to=356.7500n
let level = -(target - drift_column * half / (above_columnr31 - below_columnr31) / slope_column)
meas tran reach_columnr31 when differential=$&level cross=1 from=356.3000n to=356.7500n
let width = reach_columnr31 - 3.563500e-07
if width lt 1e-12
let width = 1e-12
end
alterparam wr31 = $&width
reset
tran 100p 361.5n
set wr_singlescale
set wr_vecnames
wrdata column.txt v(dout) v(ready) v(vddp) v(xcol.sae) v(xcol.xanalog.out) v(xcol.xanalog.outb)
.endc
.end
