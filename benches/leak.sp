* hatch-sense power-down leakage
.include ../spice/hs_col.sp
.include ../spice/hs_analog.sp
.include ../spice/hs_core.sp
.include ../spice/hs_array.sp
.include ../build/rtl/hs_seq.sp

* supplies
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdda}
Vss vss 0 0

* powered down from 1.2 ns, clock still running
* The deck starts powered and powers down between clock edges, as the whole-column decks do: from
* an operating point taken in power-down ngspice stopped at sf_cold ('timestep too small' at CLK, 1.26 ns).
Vclk clks 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
Rclk clks clk 200
Cclk clk vss 5f
Vpd pds 0 pwl(0 0 1.2n 0 1.25n {vdd})
Rpd pds pd 200
Vcs css 0 0
Rcs css cs 200
Vwe wes 0 0
Rwe wes we 200
Vdin dins 0 0
Rdin dins din 200
Vtest tests 0 0
Rtest tests test 200
Vwl wls 0 0
Rwl wls wl 100

* column
Xcol vdd vdda vss clk pd cs we din test test test test test wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl dout ready vr1 vr2 vf vs vddp hs_col

* next stages
Cdout dout vss 10f ; the bank's data-out register input and its wire
Cready ready vss 5f ; the bank controller's READY input and its wire

* settle for 300 ns, then average the VDD current over the last 50 ns
.tran 100p 300n
.meas tran ivdd avg i(vdd) from=250n to=300n
.meas tran vddp_end find v(vddp) at=300n
.meas tran pd_current_na param='-ivdd*1e9'
.meas tran vddp_end_mv param='vddp_end*1e3'
.end
