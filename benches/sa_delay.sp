* hatch-sense sense delay, 40 mV input, both polarities
.include ../spice/hs_core.sp
.include ../build/cells/hs_trim.spice
.include ../build/cells/hs_ladder.spice
.include ../build/cells/hs_olatch.spice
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

* precharge low between reads; SAE 1 ns after each release
Vpre pres 0 pwl(0 0 4.1n 0 4.15n {vdd} 6.5n {vdd} 6.55n 0 9.1n 0 9.15n {vdd} 11.5n {vdd} 11.55n 0 14.1n 0 14.15n {vdd} 16.5n {vdd} 16.55n 0)
Rpre pres preb 200
Req pres eqb 200
Vsae saes 0 pwl(0 0 5n 0 5.05n {vdd} 6.5n {vdd} 6.55n 0 10n 0 10.05n {vdd} 11.5n {vdd} 11.55n 0 15n 0 15.05n {vdd} 16.5n {vdd} 16.55n 0)
Rsae saes sae 200

* uncalibrated trim and the output latch as load
Vpd pd 0 0
Vt t 0 0
Xcore bl blb preb eqb sae vf vs out outb vdd vss hs_core
Xtrim vr1 vr2 t t t t vf vs vdd vss hs_trim
Xladder vr1 vr2 pd vdd vss hs_ladder
Xlatch out outb vdd dout done vdd vss hs_olatch
Cdout dout vss 10f
Cdone done vss 10f
Cvr1 vr1 vss 60f
Cvr2 vr2 vss 60f

.tran 10p 17n
* DOUT falls in the second read and rises in the third
.meas tran sae_fall_read trig v(sae) val={vdd/2} td=9.5n rise=1 targ v(dout) val={vdd/2} td=9.5n fall=1
.meas tran sae_rise_read trig v(sae) val={vdd/2} td=14.5n rise=1 targ v(dout) val={vdd/2} td=14.5n rise=1
.meas tran sae_to_dout_ns param='max(sae_fall_read, sae_rise_read)*1e9'
.end
