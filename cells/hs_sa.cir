* Sense amplifier
.subckt hs_sa BL BLB SAE VF VS OUT OUTB VDDP VSS
* input pass gates
XMP1 OUT SAE BL VDDP sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; restores a latch node from 0 V together with the bit line within 1.3 ns at ss_cold
XMP2 OUTB SAE BLB VDDP sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; same as XMP1
* latch pull-up
XMP3 OUT OUTB VDDP VDDP sg13_lv_pmos w=4u l=0.25u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 um2 for matching, and short L lifts the winning node back before it reaches VDDP/2
XMP4 OUTB OUT VDDP VDDP sg13_lv_pmos w=4u l=0.25u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as XMP3
* latch pull-down
XMN1 Q OUTB TAIL VSS sg13_lv_nmos w=4u l=0.25u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; offset-setting pair of 1 um2 with short L for a 0.3 ns decision at ss_cold
XMN2 QB OUT TAIL VSS sg13_lv_nmos w=4u l=0.25u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as XMN1
* transmission gates
XMP5 OUT VSS Q VDDP sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; lifts Q to VDDP in precharge and is weak so that the trim device sets the gate conductance
XMP6 OUTB VSS QB VDDP sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; same as XMP5
XMN3 OUT VF Q VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; trim, W sets the slope k (204 mV/V at tt in the steps bench), and longer L lowered k faster than it improved matching
XMN4 OUTB VS QB VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; same as XMN3
* tail
XMN5 TAIL SAE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; doubling it gains only 5% of the decision time
.ends
