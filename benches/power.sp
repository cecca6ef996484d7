* hatch-sense power bench, alternating reads at 200 MHz
* Typed out by 'python3 -m hatch_sense.power --write benches/power.sp'; edit the generator, not this file.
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
Vpd pds 0 pwl(0.000000e+00 0 1.200000e-09 0 1.250000e-09 {vdd} 5.200000e-09 {vdd} 5.250000e-09 0)
Rpd pds pd 200
Vcs css 0 pwl(0.000000e+00 0 4.900000e-08 0 4.905000e-08 {vdd} 2.090000e-07 {vdd} 2.090500e-07 0)
Rcs css cs 200
Vwe wes 0 pwl(0.000000e+00 0 4.900000e-08 0 4.905000e-08 {vdd} 5.900000e-08 {vdd} 5.905000e-08 0)
Rwe wes we 200
Vdin dins 0 pwl(0.000000e+00 0 5.400000e-08 0 5.405000e-08 {vdd})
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
Vwl0 wls0 0 pwl(0.000000e+00 0 5.130000e-08 0 5.135000e-08 {vdda} {5.135000e-08+1.6e-9} {vdda} {5.140000e-08+1.6e-9} 0 6.130000e-08 0 6.135000e-08 {vdda} {6.135000e-08+100e-12} {vdda} {6.140000e-08+100e-12} 0 7.130000e-08 0 7.135000e-08 {vdda} {7.135000e-08+100e-12} {vdda} {7.140000e-08+100e-12} 0 8.130000e-08 0 8.135000e-08 {vdda} {8.135000e-08+100e-12} {vdda} {8.140000e-08+100e-12} 0 9.130000e-08 0 9.135000e-08 {vdda} {9.135000e-08+100e-12} {vdda} {9.140000e-08+100e-12} 0 1.013000e-07 0 1.013500e-07 {vdda} {1.013500e-07+100e-12} {vdda} {1.014000e-07+100e-12} 0 1.113000e-07 0 1.113500e-07 {vdda} {1.113500e-07+100e-12} {vdda} {1.114000e-07+100e-12} 0 1.213000e-07 0 1.213500e-07 {vdda} {1.213500e-07+100e-12} {vdda} {1.214000e-07+100e-12} 0 1.313000e-07 0 1.313500e-07 {vdda} {1.313500e-07+100e-12} {vdda} {1.314000e-07+100e-12} 0 1.413000e-07 0 1.413500e-07 {vdda} {1.413500e-07+100e-12} {vdda} {1.414000e-07+100e-12} 0 1.513000e-07 0 1.513500e-07 {vdda} {1.513500e-07+100e-12} {vdda} {1.514000e-07+100e-12} 0 1.613000e-07 0 1.613500e-07 {vdda} {1.613500e-07+100e-12} {vdda} {1.614000e-07+100e-12} 0 1.713000e-07 0 1.713500e-07 {vdda} {1.713500e-07+100e-12} {vdda} {1.714000e-07+100e-12} 0 1.813000e-07 0 1.813500e-07 {vdda} {1.813500e-07+100e-12} {vdda} {1.814000e-07+100e-12} 0 1.913000e-07 0 1.913500e-07 {vdda} {1.913500e-07+100e-12} {vdda} {1.914000e-07+100e-12} 0 2.013000e-07 0 2.013500e-07 {vdda} {2.013500e-07+100e-12} {vdda} {2.014000e-07+100e-12} 0)
Rwl0 wls0 wl0 100
Vwl1 wls1 0 pwl(0.000000e+00 0 5.630000e-08 0 5.635000e-08 {vdda} {5.635000e-08+1.6e-9} {vdda} {5.640000e-08+1.6e-9} 0 6.630000e-08 0 6.635000e-08 {vdda} {6.635000e-08+100e-12} {vdda} {6.640000e-08+100e-12} 0 7.630000e-08 0 7.635000e-08 {vdda} {7.635000e-08+100e-12} {vdda} {7.640000e-08+100e-12} 0 8.630000e-08 0 8.635000e-08 {vdda} {8.635000e-08+100e-12} {vdda} {8.640000e-08+100e-12} 0 9.630000e-08 0 9.635000e-08 {vdda} {9.635000e-08+100e-12} {vdda} {9.640000e-08+100e-12} 0 1.063000e-07 0 1.063500e-07 {vdda} {1.063500e-07+100e-12} {vdda} {1.064000e-07+100e-12} 0 1.163000e-07 0 1.163500e-07 {vdda} {1.163500e-07+100e-12} {vdda} {1.164000e-07+100e-12} 0 1.263000e-07 0 1.263500e-07 {vdda} {1.263500e-07+100e-12} {vdda} {1.264000e-07+100e-12} 0 1.363000e-07 0 1.363500e-07 {vdda} {1.363500e-07+100e-12} {vdda} {1.364000e-07+100e-12} 0 1.463000e-07 0 1.463500e-07 {vdda} {1.463500e-07+100e-12} {vdda} {1.464000e-07+100e-12} 0 1.563000e-07 0 1.563500e-07 {vdda} {1.563500e-07+100e-12} {vdda} {1.564000e-07+100e-12} 0 1.663000e-07 0 1.663500e-07 {vdda} {1.663500e-07+100e-12} {vdda} {1.664000e-07+100e-12} 0 1.763000e-07 0 1.763500e-07 {vdda} {1.763500e-07+100e-12} {vdda} {1.764000e-07+100e-12} 0 1.863000e-07 0 1.863500e-07 {vdda} {1.863500e-07+100e-12} {vdda} {1.864000e-07+100e-12} 0 1.963000e-07 0 1.963500e-07 {vdda} {1.963500e-07+100e-12} {vdda} {1.964000e-07+100e-12} 0 2.063000e-07 0 2.063500e-07 {vdda} {2.063500e-07+100e-12} {vdda} {2.064000e-07+100e-12} 0)
Rwl1 wls1 wl1 100
Vwl2 wls2 0 pwl(0.000000e+00 0)
Rwl2 wls2 wl2 100
Vwl3 wls3 0 pwl(0.000000e+00 0)
Rwl3 wls3 wl3 100
Vwl4 wls4 0 pwl(0.000000e+00 0)
Rwl4 wls4 wl4 100
Vwl5 wls5 0 pwl(0.000000e+00 0)
Rwl5 wls5 wl5 100
Vwl6 wls6 0 pwl(0.000000e+00 0)
Rwl6 wls6 wl6 100
Vwl7 wls7 0 pwl(0.000000e+00 0)
Rwl7 wls7 wl7 100
Vwl8 wls8 0 pwl(0.000000e+00 0)
Rwl8 wls8 wl8 100
Vwl9 wls9 0 pwl(0.000000e+00 0)
Rwl9 wls9 wl9 100
Vwl10 wls10 0 pwl(0.000000e+00 0)
Rwl10 wls10 wl10 100
Vwl11 wls11 0 pwl(0.000000e+00 0)
Rwl11 wls11 wl11 100
Vwl12 wls12 0 pwl(0.000000e+00 0)
Rwl12 wls12 wl12 100
Vwl13 wls13 0 pwl(0.000000e+00 0)
Rwl13 wls13 wl13 100
Vwl14 wls14 0 pwl(0.000000e+00 0)
Rwl14 wls14 wl14 100
Vwl15 wls15 0 pwl(0.000000e+00 0)
Rwl15 wls15 wl15 100

* column blocks, with the sequencer's supply metered
Xanalog vdd vdda vss pd din wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dout done pgood preb eqb sae wen trim0 trim1 trim2 trim3 vr1 vr2 vf vs vddp hs_analog
Vseq vddp vddl 0
Xseq clk pd pgood cs we dout done tm tsae ten tside tstep preb eqb sae wen trim0 trim1 trim2 trim3 ready vddl vss hs_seq

* next stages
Cdout dout vss 10f ; the bank's data-out register input and its wire
Cready ready vss 5f ; the bank controller's READY input and its wire

.control
save v(vdd) v(vdda) i(vdd) i(vdda) i(vseq) v(ready) v(dout) v(vddp)
tran 100p 211.5n
set wr_singlescale
set wr_vecnames
wrdata power.txt v(vdd) v(vdda) i(vdd) i(vdda) i(vseq) v(ready) v(dout) v(vddp)
.endc
.end
