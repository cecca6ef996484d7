v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Six-transistor bit cell (typed out from hs_bitcell.cir by tools/typesch.py)} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 20 0 0 {name=p2 lab=BLB}
C {iopin.sym} -400 40 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 60 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 80 0 0 {name=p5 lab=VSS}
T {access} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MA1 w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -30 0 1 {name=p6 lab=BL}
C {lab_pin.sym} 80 0 0 0 {name=p7 lab=WL}
C {lab_pin.sym} 120 30 0 1 {name=p8 lab=Q}
C {lab_pin.sym} 120 0 0 1 {name=p9 lab=VSS}
T {60 uA read current at tt, half the pull-down width} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MA2 w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 130 0 1 {name=p10 lab=BLB}
C {lab_pin.sym} 80 160 0 0 {name=p11 lab=WL}
C {lab_pin.sym} 120 190 0 1 {name=p12 lab=QB}
C {lab_pin.sym} 120 160 0 1 {name=p13 lab=VSS}
T {as XMA1} 260 140 0 0 0.2 0.2 {}
T {pull-down} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MN1 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 290 0 1 {name=p14 lab=Q}
C {lab_pin.sym} 80 320 0 0 {name=p15 lab=QB}
C {lab_pin.sym} 120 350 0 1 {name=p16 lab=VSS}
C {lab_pin.sym} 120 320 0 1 {name=p17 lab=VSS}
T {twice the access width, read noise margin 223 mV and read bump 0.16 V at fs_hot} 260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=MN2 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 450 0 1 {name=p18 lab=QB}
C {lab_pin.sym} 80 480 0 0 {name=p19 lab=Q}
C {lab_pin.sym} 120 510 0 1 {name=p20 lab=VSS}
C {lab_pin.sym} 120 480 0 1 {name=p21 lab=VSS}
T {as XMN1} 260 460 0 0 0.2 0.2 {}
T {pull-up} 0 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 0 0 {name=MP1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 670 0 1 {name=p22 lab=Q}
C {lab_pin.sym} 80 640 0 0 {name=p23 lab=QB}
C {lab_pin.sym} 120 610 0 1 {name=p24 lab=VDDA}
C {lab_pin.sym} 120 640 0 1 {name=p25 lab=VDDA}
T {minimum, weaker than the access device; a bit line below 0.22 V writes at sf_cold} 260 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=MP2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 830 0 1 {name=p26 lab=QB}
C {lab_pin.sym} 80 800 0 0 {name=p27 lab=Q}
C {lab_pin.sym} 120 770 0 1 {name=p28 lab=VDDA}
C {lab_pin.sym} 120 800 0 1 {name=p29 lab=VDDA}
T {as XMP1} 260 780 0 0 0.2 0.2 {}
