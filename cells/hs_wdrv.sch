v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver (typed out from hs_wdrv.cir by tools/typesch.py)} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 20 0 0 {name=p2 lab=BLB}
C {iopin.sym} -400 40 0 0 {name=p3 lab=DIN}
C {iopin.sym} -400 60 0 0 {name=p4 lab=WEN}
C {iopin.sym} -400 80 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -400 100 0 0 {name=p6 lab=VSS}
T {data complement} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 30 0 1 {name=p7 lab=DINB}
C {lab_pin.sym} 80 0 0 0 {name=p8 lab=DIN}
C {lab_pin.sym} 120 -30 0 1 {name=p9 lab=VDDP}
C {lab_pin.sym} 120 0 0 1 {name=p10 lab=VDDP}
T {drives one pull-down gate} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MN1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 130 0 1 {name=p11 lab=DINB}
C {lab_pin.sym} 80 160 0 0 {name=p12 lab=DIN}
C {lab_pin.sym} 120 190 0 1 {name=p13 lab=VSS}
C {lab_pin.sym} 120 160 0 1 {name=p14 lab=VSS}
T {minimum} 260 140 0 0 0.2 0.2 {}
T {bit-line pull-downs} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MN2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 290 0 1 {name=p15 lab=BLB}
C {lab_pin.sym} 80 320 0 0 {name=p16 lab=DIN}
C {lab_pin.sym} 120 350 0 1 {name=p17 lab=FOOT}
C {lab_pin.sym} 120 320 0 1 {name=p18 lab=VSS}
T {with XMN4, flips the cell 0.13 ns after the word line at sf_cold; a 0.3 ns word line still writes} 260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=MN3 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 450 0 1 {name=p19 lab=BL}
C {lab_pin.sym} 80 480 0 0 {name=p20 lab=DINB}
C {lab_pin.sym} 120 510 0 1 {name=p21 lab=FOOT}
C {lab_pin.sym} 120 480 0 1 {name=p22 lab=VSS}
T {as XMN2} 260 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=MN4 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 610 0 1 {name=p23 lab=FOOT}
C {lab_pin.sym} 80 640 0 0 {name=p24 lab=WEN}
C {lab_pin.sym} 120 670 0 1 {name=p25 lab=VSS}
C {lab_pin.sym} 120 640 0 1 {name=p26 lab=VSS}
T {shared enable under both data devices; 1.7 nA off at ff_hot} 260 620 0 0 0.2 0.2 {}
