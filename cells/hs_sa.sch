v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense amplifier} -240 -300 0 0 0.5 0.5 {}
T {latch pull-up} -60 -240 0 0 0.3 0.3 {}
T {input pass gates} -300 -110 0 0 0.3 0.3 {}
T {trim and transmission gates} -300 40 0 0 0.3 0.3 {}
T {latch pull-down} -60 270 0 0 0.3 0.3 {}
T {tail} 40 390 0 0 0.3 0.3 {}
N -240 -200 20 -200 {lab=VDDP}
N 20 -200 180 -200 {lab=VDDP}
N 20 -200 20 -150 {lab=VDDP}
N 180 -200 180 -150 {lab=VDDP}
N -240 -50 -100 -50 {lab=BL}
N 300 -50 440 -50 {lab=BLB}
N 20 -90 20 -60 {lab=OUT}
N 20 -60 20 10 {lab=OUT}
N -40 -60 20 -60 {lab=OUT}
N 20 10 20 70 {lab=OUT}
N -100 10 20 10 {lab=OUT}
N -220 70 20 70 {lab=OUT}
N 180 -90 180 -60 {lab=OUTB}
N 180 -60 180 10 {lab=OUTB}
N 180 -60 240 -60 {lab=OUTB}
N 180 10 180 70 {lab=OUTB}
N 300 10 180 10 {lab=OUTB}
N 180 70 420 70 {lab=OUTB}
N -220 130 20 130 {lab=PULL}
N 20 130 20 190 {lab=PULL}
N 180 130 420 130 {lab=PULLB}
N 180 130 180 190 {lab=PULLB}
N 20 250 100 250 {lab=TAIL}
N 100 250 180 250 {lab=TAIL}
N 100 250 100 290 {lab=TAIL}
N -240 380 100 380 {lab=VSS}
N 100 350 100 380 {lab=VSS}
N -60 100 -20 100 {lab=VF}
N 220 100 260 100 {lab=VS}
C {iopin.sym} -240 -200 0 1 {name=p1 lab=VDDP}
C {iopin.sym} -240 -50 0 1 {name=p2 lab=BL}
C {iopin.sym} 440 -50 0 0 {name=p3 lab=BLB}
C {iopin.sym} -240 380 0 1 {name=p4 lab=VSS}
C {iopin.sym} -60 100 0 1 {name=p5 lab=VF}
C {iopin.sym} 260 100 0 0 {name=p6 lab=VS}
C {iopin.sym} -240 240 0 1 {name=p7 lab=SAE}
C {iopin.sym} -40 -60 0 1 {name=p8 lab=OUT}
C {iopin.sym} 240 -60 0 0 {name=p9 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP3 w=4u l=0.25u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -120 0 0 {name=p10 lab=OUTB}
C {lab_pin.sym} 20 -120 0 1 {name=p11 lab=VDDP}
T {1 um2 for matching, and short L lifts the winning
node back before it reaches VDDP/2} -360 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 1 {name=MP4 w=4u l=0.25u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -120 0 1 {name=p12 lab=OUT}
C {lab_pin.sym} 180 -120 0 0 {name=p13 lab=VDDP}
T {as MP3} 260 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -20 0 0 {name=MP1 w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -140 -20 0 0 {name=p14 lab=SAE}
C {lab_pin.sym} -100 -20 0 1 {name=p15 lab=VDDP}
T {restores a latch node from 0 V together with
the bit line within 1.3 ns at ss_cold} -420 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -20 0 1 {name=MP2 w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -20 0 1 {name=p16 lab=SAE}
C {lab_pin.sym} 300 -20 0 0 {name=p17 lab=VDDP}
T {as MP1} 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN3 w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 100 0 1 {name=p18 lab=VSS}
T {trim: W sets the slope k, and longer L lowered k
faster than it improved matching} -420 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 1 {name=MN4 w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 100 0 0 {name=p19 lab=VSS}
T {as MN3} 270 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 100 2 0 {name=MP5 w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 100 0 1 {name=p20 lab=VSS}
C {lab_pin.sym} -220 100 0 0 {name=p21 lab=VDDP}
T {lifts PULL to VDDP in precharge, and is weak
so that the trim device sets the conductance} -420 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 2 1 {name=MP6 w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 100 0 0 {name=p22 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=p23 lab=VDDP}
T {as MP5} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN1 w=4u l=0.25u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 220 0 0 {name=p24 lab=OUTB}
C {lab_pin.sym} 20 220 0 1 {name=p25 lab=VSS}
T {offset-setting pair of 1 um2 with short L
for a 0.3 ns decision at ss_cold} -420 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 1 {name=MN2 w=4u l=0.25u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 220 0 1 {name=p26 lab=OUT}
C {lab_pin.sym} 180 220 0 0 {name=p27 lab=VSS}
T {as MN1} 260 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 320 0 0 {name=MN5 w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 320 0 0 {name=p28 lab=SAE}
C {lab_pin.sym} 100 320 0 1 {name=p29 lab=VSS}
T {doubling it gains only 5% of the decision time} -160 420 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 130 0 0 {name=p35 lab=PULL}
C {lab_pin.sym} 420 130 0 1 {name=p36 lab=PULLB}
C {lab_pin.sym} 180 250 0 1 {name=p37 lab=TAIL}
