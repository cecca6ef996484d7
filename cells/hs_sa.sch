v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense amplifier (typed out from hs_sa.cir by tools/typesch.py)} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 20 0 0 {name=p2 lab=BLB}
C {iopin.sym} -400 40 0 0 {name=p3 lab=SAE}
C {iopin.sym} -400 60 0 0 {name=p4 lab=VF}
C {iopin.sym} -400 80 0 0 {name=p5 lab=VS}
C {iopin.sym} -400 100 0 0 {name=p6 lab=OUT}
C {iopin.sym} -400 120 0 0 {name=p7 lab=OUTB}
C {iopin.sym} -400 140 0 0 {name=p8 lab=VDDP}
C {iopin.sym} -400 160 0 0 {name=p9 lab=VSS}
T {input pass gates} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP1 w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 30 0 1 {name=p10 lab=OUT}
C {lab_pin.sym} 80 0 0 0 {name=p11 lab=SAE}
C {lab_pin.sym} 120 -30 0 1 {name=p12 lab=BL}
C {lab_pin.sym} 120 0 0 1 {name=p13 lab=VDDP}
T {restores a latch node from 0 V together with the bit line within 1.3 ns at ss_cold} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 160 0 0 {name=MP2 w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 190 0 1 {name=p14 lab=OUTB}
C {lab_pin.sym} 80 160 0 0 {name=p15 lab=SAE}
C {lab_pin.sym} 120 130 0 1 {name=p16 lab=BLB}
C {lab_pin.sym} 120 160 0 1 {name=p17 lab=VDDP}
T {same as XMP1} 260 140 0 0 0.2 0.2 {}
T {latch pull-up} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=MP3 w=4u l=0.25u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 350 0 1 {name=p18 lab=OUT}
C {lab_pin.sym} 80 320 0 0 {name=p19 lab=OUTB}
C {lab_pin.sym} 120 290 0 1 {name=p20 lab=VDDP}
C {lab_pin.sym} 120 320 0 1 {name=p21 lab=VDDP}
T {1 um2 for matching, and short L lifts the winning node back before it reaches VDDP/2} 260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=MP4 w=4u l=0.25u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 510 0 1 {name=p22 lab=OUTB}
C {lab_pin.sym} 80 480 0 0 {name=p23 lab=OUT}
C {lab_pin.sym} 120 450 0 1 {name=p24 lab=VDDP}
C {lab_pin.sym} 120 480 0 1 {name=p25 lab=VDDP}
T {same as XMP3} 260 460 0 0 0.2 0.2 {}
T {latch pull-down} 0 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=MN1 w=4u l=0.25u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 610 0 1 {name=p26 lab=Q}
C {lab_pin.sym} 80 640 0 0 {name=p27 lab=OUTB}
C {lab_pin.sym} 120 670 0 1 {name=p28 lab=TAIL}
C {lab_pin.sym} 120 640 0 1 {name=p29 lab=VSS}
T {offset-setting pair of 1 um2 with short L for a 0.3 ns decision at ss_cold} 260 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=MN2 w=4u l=0.25u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 770 0 1 {name=p30 lab=QB}
C {lab_pin.sym} 80 800 0 0 {name=p31 lab=OUT}
C {lab_pin.sym} 120 830 0 1 {name=p32 lab=TAIL}
C {lab_pin.sym} 120 800 0 1 {name=p33 lab=VSS}
T {same as XMN1} 260 780 0 0 0.2 0.2 {}
T {transmission gates} 0 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 960 0 0 {name=MP5 w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 990 0 1 {name=p34 lab=OUT}
C {lab_pin.sym} 80 960 0 0 {name=p35 lab=VSS}
C {lab_pin.sym} 120 930 0 1 {name=p36 lab=Q}
C {lab_pin.sym} 120 960 0 1 {name=p37 lab=VDDP}
T {lifts Q to VDDP in precharge and is weak so that the trim device sets the gate conductance} 260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1120 0 0 {name=MP6 w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1150 0 1 {name=p38 lab=OUTB}
C {lab_pin.sym} 80 1120 0 0 {name=p39 lab=VSS}
C {lab_pin.sym} 120 1090 0 1 {name=p40 lab=QB}
C {lab_pin.sym} 120 1120 0 1 {name=p41 lab=VDDP}
T {same as XMP5} 260 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1280 0 0 {name=MN3 w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1250 0 1 {name=p42 lab=OUT}
C {lab_pin.sym} 80 1280 0 0 {name=p43 lab=VF}
C {lab_pin.sym} 120 1310 0 1 {name=p44 lab=Q}
C {lab_pin.sym} 120 1280 0 1 {name=p45 lab=VSS}
T {trim, W sets the slope k (204 mV/V at tt in the steps bench), and longer L lowered k faster than it improved matching} 260 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1440 0 0 {name=MN4 w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1410 0 1 {name=p46 lab=OUTB}
C {lab_pin.sym} 80 1440 0 0 {name=p47 lab=VS}
C {lab_pin.sym} 120 1470 0 1 {name=p48 lab=QB}
C {lab_pin.sym} 120 1440 0 1 {name=p49 lab=VSS}
T {same as XMN3} 260 1420 0 0 0.2 0.2 {}
T {tail} 0 1540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 0 {name=MN5 w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1570 0 1 {name=p50 lab=TAIL}
C {lab_pin.sym} 80 1600 0 0 {name=p51 lab=SAE}
C {lab_pin.sym} 120 1630 0 1 {name=p52 lab=VSS}
C {lab_pin.sym} 120 1600 0 1 {name=p53 lab=VSS}
T {doubling it gains only 5% of the decision time} 260 1580 0 0 0.2 0.2 {}
