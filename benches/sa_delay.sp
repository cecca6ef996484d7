* hatch-sense sense delay, 40 mV input, both polarities
.include ../build/cells/hs_trim.spice
.include ../build/cells/hs_ladder.spice
.include ../build/cells/hs_olatch.spice
.include ../build/cells/hs_pswitch.spice
.param vin_mv=40

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* bit lines from a driver with 2 kOhm source resistance: +40 mV, then -40 mV, then +40 mV
Vbl bls 0 pwl(0 {vdd} 4n {vdd} 4.05n {vdd} 9n {vdd} 9.05n {vdd-vin_mv*1e-3} 14n {vdd-vin_mv*1e-3} 14.05n {vdd})
Vblb blbs 0 pwl(0 {vdd} 4n {vdd} 4.05n {vdd-vin_mv*1e-3} 9n {vdd-vin_mv*1e-3} 9.05n {vdd} 14n {vdd} 14.05n {vdd-vin_mv*1e-3})
Rbl bls bl 2k
Rblb blbs blb 2k
Cbl bl vss 12f
Cblb blb vss 12f

* power switch, enabled through the driver resistance of the power-down input
Vpd pds 0 0
Rpd pds pd 200
Xswitch pd vddp pgood vdd vss hs_pswitch

* precharge low between reads, SAE 1 ns after each release, from the sequencer's drivers on VDDP
* through the routes that spice/hs_col.sp estimates
Vpre pres 0 pwl(0 0 4.1n 0 4.15n {vdd} 6.5n {vdd} 6.55n 0 9.1n 0 9.15n {vdd} 11.5n {vdd} 11.55n 0 14.1n 0 14.15n {vdd} 16.5n {vdd} 16.55n 0)
Vsae saes 0 pwl(0 0 5n 0 5.05n {vdd} 6.5n {vdd} 6.55n 0 10n 0 10.05n {vdd} 11.5n {vdd} 11.55n 0 15n 0 15.05n {vdd} 16.5n {vdd} 16.55n 0)
Xpre_driver preb pres vddp vss sg13g2_buf_2
Xeq_driver eqb pres vddp vss sg13g2_buf_2
Xsae_driver sae saes vddp vss sg13g2_buf_2
Csae sae vss 5.4f
Cpreb preb vss 5.4f
Ceqb eqb vss 5.4f

* trim code cleared, from the sequencer's outputs on VDDP
Vt t 0 0
Xbuf0 t0 t vddp vss sg13g2_buf_1
Xbuf1 t1 t vddp vss sg13g2_buf_1
Xbuf2 t2 t vddp vss sg13g2_buf_1
Xbuf3 t3 t vddp vss sg13g2_buf_1

* amplifier core, trim, ladder and output latch
Xcore bl blb preb eqb sae vf vs out outb vddp vss hs_core
Xtrim vr1 vr2 t0 t1 t2 t3 vf vs vdd vss hs_trim
Xladder vr1 vr2 pd vdd vss hs_ladder
Xlatch out outb pgood dout done vdd vss hs_olatch

* sequencer inputs and the output register
Cdout dout vss 10f
Cdone done vss 10f
Cpgood pgood vss 5f

.tran 10p 17n
* DOUT falls in the second read and rises in the third
.meas tran sae_fall_read trig v(sae) val={vdd/2} td=9.5n rise=1 targ v(dout) val={vdd/2} td=9.5n fall=1
.meas tran sae_rise_read trig v(sae) val={vdd/2} td=14.5n rise=1 targ v(dout) val={vdd/2} td=14.5n rise=1
.meas tran sae_to_dout_ns param='max(sae_fall_read, sae_rise_read)*1e9'
.end
