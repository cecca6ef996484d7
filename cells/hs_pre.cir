* Bit-line precharge
.subckt hs_pre BL BLB PREB EQB VDDP
* precharge
XMP1 BL PREB VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; recharges 12 fF of bit line plus an amplifier latch node from 0 V within 1.3 ns at ss_cold
XMP2 BLB PREB VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as XMP1
* equalize
XMP3 BL EQB BLB VDDP sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; leaves BL-BLB under 0.3 mV 1.3 ns after a read at ss_cold
.ends
