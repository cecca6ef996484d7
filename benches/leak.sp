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
* test mode until PD has risen, so the sequencer starts in reset
Vtm tms 0 pwl(0 {vdd} 1.3n {vdd} 1.35n 0)
Rtm tms tm 200
Vwl wls 0 0
Rwl wls wl 100

* column
Xcol vdd vdda vss clk pd cs we din tm test test test test wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl dout ready vr1 vr2 vf vs vddp hs_col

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
.nodeset v(xcol.pgood)={vdd} v(vddp)={vdd} v(xcol.preb)={vdd} v(xcol.eqb)={vdd} v(xcol.sae)=0 v(ready)=0
.nodeset v(xcol.xseq.phase_0)=0 v(xcol.xseq.phase_1)=0 v(xcol.xseq.wake_done)=0 v(xcol.xseq.undecided)=0 v(xcol.xseq.cal_arm)=0 v(xcol.xseq.trim_enable)=0 v(xcol.xseq.trim_step)=0 v(xcol.xseq.trim_side)=0 v(xcol.xseq.fire_next)=0 v(xcol.xseq.fire)=0 v(xcol.xseq.write_next)=0 v(xcol.xseq.write)=0 v(xcol.xseq.reset_n)=0 v(xcol.xseq.cal_reset_n)=0 v(xcol.xseq.slave_reset_n)=0 v(xcol.xseq.wake_clock)=0

* settle for 300 ns, then average the VDD current over the last 50 ns
.tran 100p 300n
.meas tran ivdd avg i(vdd) from=250n to=300n
.meas tran vddp_end find v(vddp) at=300n
.meas tran pd_current_na param='-ivdd*1e9'
.meas tran vddp_end_mv param='vddp_end*1e3'
.end
