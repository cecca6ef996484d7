* hatch-sense example: wake the column, write 1 and 0, read both back
* make example runs this deck from build/example, where kit.sp and .spiceinit hold the kit's tt models

.include kit.sp
.include ../cells/hs_bitcell.spice
.include ../cells/hs_wdrv.spice
.include ../cells/hs_trim.spice
.include ../cells/hs_ladder.spice
.include ../cells/hs_olatch.spice
.include ../cells/hs_pswitch.spice
.include ../cells/hs_core.spice
.include ../rtl/hs_seq.sp
.include ../../spice/hs_col.sp
.include ../../spice/hs_analog.sp
.include ../../spice/hs_array.sp

* supplies
Vdd vdd 0 1.2
Vdda vdda 0 1.2
Vss vss 0 0

* 200 MHz clock, rising at 0.5 ns and every 5 ns after
Vclk clks 0 pulse(0 1.2 0.5n 50p 50p 2.45n 5n)
Rclk clks clk 200
Cclk clk vss 5f

* power down from 1.2 ns, between clock edges, and wake from 5 ns
Vpd pds 0 pwl(0 0 1.2n 0 1.25n 1.2 5n 1.2 5.05n 0)
Rpd pds pd 200

* write row 3 at the edge of 50.5 ns and row 5 at 60.5 ns, read them at 55.5 and 65.5 ns
Vcs css 0 pwl(0 0 49n 0 49.05n 1.2 69n 1.2 69.05n 0)
Rcs css cs 200
Vwe wes 0 pwl(0 0 49n 0 49.05n 1.2 54n 1.2 54.05n 0 59n 0 59.05n 1.2 64n 1.2 64.05n 0)
Rwe wes we 200
Vdin dins 0 pwl(0 0 49n 0 49.05n 1.2 59n 1.2 59.05n 0)
Rdin dins din 200

* test mode from the start until PD has risen, so the sequencer starts in reset; off after that
Vtm tms 0 pwl(0 1.2 1.3n 1.2 1.35n 0)
Rtm tms tm 200
Vtest tests 0 0
Rtsae tests tsae 200
Rten tests ten 200
Rtside tests tside 200
Rtstep tests tstep 200

* word lines from the row decoder, 0.8 ns after the rising edge: 1.6 ns to write, 0.4 ns to read
Vwl3 wls3 0 pwl(0 0 51.3n 0 51.35n 1.2 52.95n 1.2 53n 0 56.3n 0 56.35n 1.2 56.75n 1.2 56.8n 0)
Rwl3 wls3 wl3 100
Vwl5 wls5 0 pwl(0 0 61.3n 0 61.35n 1.2 62.95n 1.2 63n 0 66.3n 0 66.35n 1.2 66.75n 1.2 66.8n 0)
Rwl5 wls5 wl5 100
Rwl0 wl0 vss 100
Rwl1 wl1 vss 100
Rwl2 wl2 vss 100
Rwl4 wl4 vss 100
Rwl6 wl6 vss 100
Rwl7 wl7 vss 100
Rwl8 wl8 vss 100
Rwl9 wl9 vss 100
Rwl10 wl10 vss 100
Rwl11 wl11 vss 100
Rwl12 wl12 vss 100
Rwl13 wl13 vss 100
Rwl14 wl14 vss 100
Rwl15 wl15 vss 100

* the column; VR1, VR2, VF, VS and VDDP are brought out for probing and stay unconnected
Xcol vdd vdda vss clk pd cs we din tm tsae ten tside tstep wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dout ready vr1 vr2 vf vs vddp hs_col

* next stages: the bank's data-out register and controller inputs
Cdout dout vss 10f
Cready ready vss 5f

* the tolerances that the column is signed off with
.option method=gear trtol=3 rshunt=1e13 vntol=1e-5

* idle state of the bistables: every cell holding 0, the output latch holding 0 with DONE low
.nodeset v(xcol.xanalog.xarray.xc0.q)=0 v(xcol.xanalog.xarray.xc0.qb)=1.2
.nodeset v(xcol.xanalog.xarray.xc1.q)=0 v(xcol.xanalog.xarray.xc1.qb)=1.2
.nodeset v(xcol.xanalog.xarray.xc2.q)=0 v(xcol.xanalog.xarray.xc2.qb)=1.2
.nodeset v(xcol.xanalog.xarray.xc3.q)=0 v(xcol.xanalog.xarray.xc3.qb)=1.2
.nodeset v(xcol.xanalog.xarray.xc4.q)=0 v(xcol.xanalog.xarray.xc4.qb)=1.2
.nodeset v(xcol.xanalog.xarray.xc5.q)=0 v(xcol.xanalog.xarray.xc5.qb)=1.2
.nodeset v(xcol.xanalog.xarray.xc6.q)=0 v(xcol.xanalog.xarray.xc6.qb)=1.2
.nodeset v(xcol.xanalog.xarray.xc7.q)=0 v(xcol.xanalog.xarray.xc7.qb)=1.2
.nodeset v(xcol.xanalog.xarray.xc8.q)=0 v(xcol.xanalog.xarray.xc8.qb)=1.2
.nodeset v(xcol.xanalog.xarray.xc9.q)=0 v(xcol.xanalog.xarray.xc9.qb)=1.2
.nodeset v(xcol.xanalog.xarray.xc10.q)=0 v(xcol.xanalog.xarray.xc10.qb)=1.2
.nodeset v(xcol.xanalog.xarray.xc11.q)=0 v(xcol.xanalog.xarray.xc11.qb)=1.2
.nodeset v(xcol.xanalog.xarray.xc12.q)=0 v(xcol.xanalog.xarray.xc12.qb)=1.2
.nodeset v(xcol.xanalog.xarray.xc13.q)=0 v(xcol.xanalog.xarray.xc13.qb)=1.2
.nodeset v(xcol.xanalog.xarray.xc14.q)=0 v(xcol.xanalog.xarray.xc14.qb)=1.2
.nodeset v(xcol.xanalog.xarray.xc15.q)=0 v(xcol.xanalog.xarray.xc15.qb)=1.2
.nodeset v(dout)=0 v(xcol.xanalog.xlatch.db)=1.2 v(xcol.xanalog.xlatch.setb)=1.2 v(xcol.xanalog.xlatch.resetb)=1.2 v(xcol.done)=0
.nodeset v(xcol.pgood)=1.2 v(vddp)=1.2

.tran 100p 70n
.meas tran ready_ns when v(ready)=0.6 rise=1
.meas tran read_row3 find v(dout) at=60n
.meas tran read_row5 find v(dout) at=70n
.end
