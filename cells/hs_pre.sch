v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit-line precharge (typed out from hs_pre.cir by tools/typesch.py)} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 20 0 0 {name=p2 lab=BLB}
C {iopin.sym} -400 40 0 0 {name=p3 lab=PREB}
C {iopin.sym} -400 60 0 0 {name=p4 lab=EQB}
C {iopin.sym} -400 80 0 0 {name=p5 lab=VDDP}
T {precharge} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP1 w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 30 0 1 {name=p6 lab=BL}
C {lab_pin.sym} 80 0 0 0 {name=p7 lab=PREB}
C {lab_pin.sym} 120 -30 0 1 {name=p8 lab=VDDP}
C {lab_pin.sym} 120 0 0 1 {name=p9 lab=VDDP}
T {recharges 12 fF of bit line plus an amplifier latch node from 0 V within 1.3 ns at ss_cold} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 160 0 0 {name=MP2 w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 190 0 1 {name=p10 lab=BLB}
C {lab_pin.sym} 80 160 0 0 {name=p11 lab=PREB}
C {lab_pin.sym} 120 130 0 1 {name=p12 lab=VDDP}
C {lab_pin.sym} 120 160 0 1 {name=p13 lab=VDDP}
T {same as XMP1} 260 140 0 0 0.2 0.2 {}
T {equalize} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=MP3 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 350 0 1 {name=p14 lab=BL}
C {lab_pin.sym} 80 320 0 0 {name=p15 lab=EQB}
C {lab_pin.sym} 120 290 0 1 {name=p16 lab=BLB}
C {lab_pin.sym} 120 320 0 1 {name=p17 lab=VDDP}
T {leaves BL-BLB under 0.3 mV 1.3 ns after a read at ss_cold} 260 300 0 0 0.2 0.2 {}
