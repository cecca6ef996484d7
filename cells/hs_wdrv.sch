v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver} -200 -320 0 0 0.5 0.5 {}
T {data complement} -200 -230 0 0 0.3 0.3 {}
T {bit-line pull-downs} 360 -60 0 0 0.25 0.25 {}
N -200 -40 -100 -40 {lab=DIN}
N -100 -40 -20 -40 {lab=DIN}
N -20 -100 -20 -40 {lab=DIN}
N -20 -40 -20 20 {lab=DIN}
N 20 -200 20 -130 {lab=VDDP}
N 20 50 20 70 {lab=VSS}
N 20 -70 20 -40 {lab=DINB}
N 20 -40 20 -10 {lab=DINB}
N 20 -40 80 -40 {lab=DINB}
N 80 -40 140 -40 {lab=DINB}
N 140 -40 140 200 {lab=DINB}
N 140 200 300 200 {lab=DINB}
N 340 -160 340 80 {lab=BL}
N 340 80 340 170 {lab=BL}
N 340 80 300 80 {lab=BL}
N 500 -160 500 80 {lab=BLB}
N 500 80 500 170 {lab=BLB}
N 500 80 540 80 {lab=BLB}
N 340 230 340 260 {lab=FOOT}
N 500 230 500 260 {lab=FOOT}
N 340 260 420 260 {lab=FOOT}
N 420 260 500 260 {lab=FOOT}
N 500 260 580 260 {lab=FOOT}
N 420 260 420 290 {lab=FOOT}
N -200 320 100 320 {lab=WEN}
N 100 320 380 320 {lab=WEN}
N 420 350 420 400 {lab=VSS}
C {iopin.sym} 340 -160 3 0 {name=p1 lab=BL}
C {iopin.sym} 500 -160 3 0 {name=p2 lab=BLB}
C {iopin.sym} -200 -40 0 1 {name=p3 lab=DIN}
C {iopin.sym} -200 320 0 1 {name=p4 lab=WEN}
C {iopin.sym} 20 -200 3 0 {name=p5 lab=VDDP}
C {iopin.sym} 420 400 1 0 {name=p6 lab=VSS}
C {lab_pin.sym} 140 -40 0 1 {name=p7 lab=DINB}
C {lab_pin.sym} 580 260 0 1 {name=p8 lab=FOOT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -100 0 1 {name=p9 lab=VDDP}
T {drives one pull-down gate} -200 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MN1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 20 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} 20 70 0 1 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MN3 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 200 0 1 {name=p12 lab=VSS}
T {as MN2} 240 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 1 {name=MN2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 200 0 0 {name=p13 lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=p14 lab=DIN}
T {with MN4, flips the cell 0.13 ns after the word
line at sf_cold, and a 0.3 ns word line still writes} 580 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MN4 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 320 0 1 {name=p15 lab=VSS}
T {shared enable under both data
devices, 1.7 nA off at ff_hot} 460 360 0 0 0.2 0.2 {}
C {capa.sym} -100 -10 0 0 {name=CW1 m=1 value=2.7f}
C {lab_pin.sym} -100 20 0 0 {name=p16 lab=VSS}
T {estimate: 10 um from the column's
DIN pin at 0.27 fF/um} -200 60 0 0 0.2 0.2 {}
C {capa.sym} 80 -10 0 0 {name=CW2 m=1 value=0.5f}
C {lab_pin.sym} 80 20 0 1 {name=p17 lab=VSS}
T {estimate: 2 um
at 0.27 fF/um} 60 100 0 0 0.2 0.2 {}
C {capa.sym} 100 350 0 0 {name=CW3 m=1 value=5.4f}
C {lab_pin.sym} 100 380 0 0 {name=p18 lab=VSS}
T {estimate: 20 um from the
sequencer at 0.27 fF/um} 120 390 0 0 0.2 0.2 {}
C {capa.sym} 580 290 0 0 {name=CW4 m=1 value=0.8f}
C {lab_pin.sym} 580 320 0 1 {name=p19 lab=VSS}
T {estimate: 3 um at 0.27 fF/um} 640 290 0 0 0.2 0.2 {}
C {capa.sym} 300 110 0 1 {name=CW5 m=1 value=0.8f}
C {lab_pin.sym} 300 140 0 0 {name=p20 lab=VSS}
T {estimate: 3 um stub into
the bit line at 0.27 fF/um} 180 -10 0 0 0.2 0.2 {}
C {capa.sym} 540 110 0 0 {name=CW6 m=1 value=0.8f}
C {lab_pin.sym} 540 140 0 1 {name=p21 lab=VSS}
T {estimate: 3 um stub into
the bit line at 0.27 fF/um} 520 20 0 0 0.2 0.2 {}
