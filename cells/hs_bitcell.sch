v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Six-transistor bit cell} -340 -420 0 0 0.5 0.5 {}
T {access} -340 -190 0 0 0.3 0.3 {}
T {access} 660 -190 0 0 0.3 0.3 {}
T {pull-up} 180 -150 0 0 0.3 0.3 {}
T {pull-down} 165 40 0 0 0.3 0.3 {}
N -340 -300 -200 -300 {lab=WL}
N -200 -300 640 -300 {lab=WL}
N -200 -300 -200 -80 {lab=WL}
N 640 -300 640 -80 {lab=WL}
N -200 -40 -200 -20 {lab=VSS}
N 640 -40 640 -20 {lab=VSS}
N -230 -40 -280 -40 {lab=BL}
N -280 -40 -280 200 {lab=BL}
N 670 -40 720 -40 {lab=BLB}
N 720 -40 720 200 {lab=BLB}
N 100 -160 220 -160 {lab=VDDA}
N 220 -160 340 -160 {lab=VDDA}
N 100 -160 100 -130 {lab=VDDA}
N 340 -160 340 -130 {lab=VDDA}
N 220 -200 220 -160 {lab=VDDA}
N 100 120 220 120 {lab=VSS}
N 220 120 340 120 {lab=VSS}
N 100 90 100 120 {lab=VSS}
N 340 90 340 120 {lab=VSS}
N 220 120 220 160 {lab=VSS}
N -170 -40 -40 -40 {lab=Q}
N -40 -40 100 -40 {lab=Q}
N 100 -70 100 -40 {lab=Q}
N 100 -40 100 -10 {lab=Q}
N 100 -10 100 30 {lab=Q}
N 100 -10 300 -10 {lab=Q}
N 300 -100 300 -10 {lab=Q}
N 300 -10 300 60 {lab=Q}
N 610 -40 480 -40 {lab=QB}
N 480 -40 340 -40 {lab=QB}
N 340 -70 340 -40 {lab=QB}
N 340 -40 340 10 {lab=QB}
N 340 10 340 30 {lab=QB}
N 340 10 140 10 {lab=QB}
N 140 -100 140 10 {lab=QB}
N 140 10 140 60 {lab=QB}
C {iopin.sym} -280 200 1 0 {name=p1 lab=BL}
C {iopin.sym} 720 200 1 0 {name=p2 lab=BLB}
C {iopin.sym} -340 -300 0 1 {name=p3 lab=WL}
C {iopin.sym} 220 -200 3 0 {name=p4 lab=VDDA}
C {iopin.sym} 220 160 1 0 {name=p5 lab=VSS}
C {lab_pin.sym} 300 -10 0 0 {name=p6 lab=Q}
C {lab_pin.sym} 140 10 0 1 {name=p7 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -60 3 1 {name=MA1 w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -200 -20 0 0 {name=p8 lab=VSS}
T {60 uA read current at tt,
half the pull-down width} -340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -60 1 0 {name=MA2 w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 -20 0 1 {name=p9 lab=VSS}
T {as MA1} 660 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -100 0 1 {name=MP1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 100 -100 0 0 {name=p10 lab=VDDA}
T {minimum, weaker than the access device,
so that a bit line below 0.22 V
writes at sf_cold} -100 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -100 0 0 {name=MP2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -100 0 1 {name=p11 lab=VDDA}
T {as MP1} 300 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 1 {name=MN1 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 100 60 0 0 {name=p12 lab=VSS}
T {twice the access width, read noise margin
223 mV and read bump 0.16 V at fs_hot} -100 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=MN2 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 60 0 1 {name=p13 lab=VSS}
T {as MN1} 300 150 0 0 0.2 0.2 {}
C {capa.sym} -40 -10 0 0 {name=CW1 m=1 value=0.3f}
C {lab_pin.sym} -40 20 0 0 {name=p14 lab=VSS}
T {estimate: 1 um in the cell
at 0.27 fF/um} -110 40 0 0 0.2 0.2 {}
C {capa.sym} 480 -10 0 0 {name=CW2 m=1 value=0.3f}
C {lab_pin.sym} 480 20 0 1 {name=p15 lab=VSS}
T {estimate: 1 um in the cell
at 0.27 fF/um} 420 40 0 0 0.2 0.2 {}
