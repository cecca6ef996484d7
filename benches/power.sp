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
Vpd pds 0 pwl(0.000000e+00 0 2.000000e-10 0 2.500000e-10 {vdd} 5.200000e-09 {vdd} 5.250000e-09 0)
Rpd pds pd 200
Vcs css 0 pwl(0.000000e+00 0 4.900000e-08 0 4.905000e-08 {vdd} 2.090000e-07 {vdd} 2.090500e-07 0)
Rcs css cs 200
Vwe wes 0 pwl(0.000000e+00 0 4.900000e-08 0 4.905000e-08 {vdd} 5.900000e-08 {vdd} 5.905000e-08 0)
Rwe wes we 200
Vdin dins 0 pwl(0.000000e+00 0 5.400000e-08 0 5.405000e-08 {vdd})
Rdin dins din 200

* word lines
Vwl0 wls0 0 pwl(0.000000e+00 0 5.080000e-08 0 5.085000e-08 {vdda} {5.085000e-08+1.6e-9} {vdda} {5.090000e-08+1.6e-9} 0 6.080000e-08 0 6.085000e-08 {vdda} {6.085000e-08+100e-12} {vdda} {6.090000e-08+100e-12} 0 7.080000e-08 0 7.085000e-08 {vdda} {7.085000e-08+100e-12} {vdda} {7.090000e-08+100e-12} 0 8.080000e-08 0 8.085000e-08 {vdda} {8.085000e-08+100e-12} {vdda} {8.090000e-08+100e-12} 0 9.080000e-08 0 9.085000e-08 {vdda} {9.085000e-08+100e-12} {vdda} {9.090000e-08+100e-12} 0 1.008000e-07 0 1.008500e-07 {vdda} {1.008500e-07+100e-12} {vdda} {1.009000e-07+100e-12} 0 1.108000e-07 0 1.108500e-07 {vdda} {1.108500e-07+100e-12} {vdda} {1.109000e-07+100e-12} 0 1.208000e-07 0 1.208500e-07 {vdda} {1.208500e-07+100e-12} {vdda} {1.209000e-07+100e-12} 0 1.308000e-07 0 1.308500e-07 {vdda} {1.308500e-07+100e-12} {vdda} {1.309000e-07+100e-12} 0 1.408000e-07 0 1.408500e-07 {vdda} {1.408500e-07+100e-12} {vdda} {1.409000e-07+100e-12} 0 1.508000e-07 0 1.508500e-07 {vdda} {1.508500e-07+100e-12} {vdda} {1.509000e-07+100e-12} 0 1.608000e-07 0 1.608500e-07 {vdda} {1.608500e-07+100e-12} {vdda} {1.609000e-07+100e-12} 0 1.708000e-07 0 1.708500e-07 {vdda} {1.708500e-07+100e-12} {vdda} {1.709000e-07+100e-12} 0 1.808000e-07 0 1.808500e-07 {vdda} {1.808500e-07+100e-12} {vdda} {1.809000e-07+100e-12} 0 1.908000e-07 0 1.908500e-07 {vdda} {1.908500e-07+100e-12} {vdda} {1.909000e-07+100e-12} 0 2.008000e-07 0 2.008500e-07 {vdda} {2.008500e-07+100e-12} {vdda} {2.009000e-07+100e-12} 0)
Rwl0 wls0 wl0 100
Vwl1 wls1 0 pwl(0.000000e+00 0 5.580000e-08 0 5.585000e-08 {vdda} {5.585000e-08+1.6e-9} {vdda} {5.590000e-08+1.6e-9} 0 6.580000e-08 0 6.585000e-08 {vdda} {6.585000e-08+100e-12} {vdda} {6.590000e-08+100e-12} 0 7.580000e-08 0 7.585000e-08 {vdda} {7.585000e-08+100e-12} {vdda} {7.590000e-08+100e-12} 0 8.580000e-08 0 8.585000e-08 {vdda} {8.585000e-08+100e-12} {vdda} {8.590000e-08+100e-12} 0 9.580000e-08 0 9.585000e-08 {vdda} {9.585000e-08+100e-12} {vdda} {9.590000e-08+100e-12} 0 1.058000e-07 0 1.058500e-07 {vdda} {1.058500e-07+100e-12} {vdda} {1.059000e-07+100e-12} 0 1.158000e-07 0 1.158500e-07 {vdda} {1.158500e-07+100e-12} {vdda} {1.159000e-07+100e-12} 0 1.258000e-07 0 1.258500e-07 {vdda} {1.258500e-07+100e-12} {vdda} {1.259000e-07+100e-12} 0 1.358000e-07 0 1.358500e-07 {vdda} {1.358500e-07+100e-12} {vdda} {1.359000e-07+100e-12} 0 1.458000e-07 0 1.458500e-07 {vdda} {1.458500e-07+100e-12} {vdda} {1.459000e-07+100e-12} 0 1.558000e-07 0 1.558500e-07 {vdda} {1.558500e-07+100e-12} {vdda} {1.559000e-07+100e-12} 0 1.658000e-07 0 1.658500e-07 {vdda} {1.658500e-07+100e-12} {vdda} {1.659000e-07+100e-12} 0 1.758000e-07 0 1.758500e-07 {vdda} {1.758500e-07+100e-12} {vdda} {1.759000e-07+100e-12} 0 1.858000e-07 0 1.858500e-07 {vdda} {1.858500e-07+100e-12} {vdda} {1.859000e-07+100e-12} 0 1.958000e-07 0 1.958500e-07 {vdda} {1.958500e-07+100e-12} {vdda} {1.959000e-07+100e-12} 0 2.058000e-07 0 2.058500e-07 {vdda} {2.058500e-07+100e-12} {vdda} {2.059000e-07+100e-12} 0)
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
Xseq clk pd pgood cs we dout done preb eqb sae wen trim0 trim1 trim2 trim3 ready vddl vss hs_seq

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
