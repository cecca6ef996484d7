v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Step reference ladder (typed out from hs_ladder.cir by tools/typesch.py)} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VR1}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VR2}
C {iopin.sym} -400 40 0 0 {name=p3 lab=PD}
C {iopin.sym} -400 60 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p5 lab=VSS}
T {power-down switches} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP1 w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 30 0 1 {name=p6 lab=TOP}
C {lab_pin.sym} 80 0 0 0 {name=p7 lab=PD}
C {lab_pin.sym} 120 -30 0 1 {name=p8 lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=p9 lab=VDD}
T {130 Ohm, and its 1.6 mV drop is part of both steps and is counted in XR1} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MN1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 130 0 1 {name=p10 lab=BOT}
C {lab_pin.sym} 80 160 0 0 {name=p11 lab=PDB}
C {lab_pin.sym} 120 190 0 1 {name=p12 lab=VSS}
C {lab_pin.sym} 120 160 0 1 {name=p13 lab=VSS}
T {narrow for 0.5 nA off at ff_hot, and its 2.5 kOhm only trims the current} 260 140 0 0 0.2 0.2 {}
T {idle keeper} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=MP3 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 350 0 1 {name=p14 lab=TOP}
C {lab_pin.sym} 80 320 0 0 {name=p15 lab=PDB}
C {lab_pin.sym} 120 290 0 1 {name=p16 lab=VDD}
C {lab_pin.sym} 120 320 0 1 {name=p17 lab=VDD}
T {holds the idle ladder at VDD, which cuts VR1 settling at ss_cold from 4.7 ns to 2.2 ns while the bottom switch still sets the leakage} 260 300 0 0 0.2 0.2 {}
T {enable inverter} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=MP2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 510 0 1 {name=p18 lab=PDB}
C {lab_pin.sym} 80 480 0 0 {name=p19 lab=PD}
C {lab_pin.sym} 120 450 0 1 {name=p20 lab=VDD}
C {lab_pin.sym} 120 480 0 1 {name=p21 lab=VDD}
T {minimum for leakage} 260 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=MN2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 610 0 1 {name=p22 lab=PDB}
C {lab_pin.sym} 80 640 0 0 {name=p23 lab=PD}
C {lab_pin.sym} 120 670 0 1 {name=p24 lab=VSS}
C {lab_pin.sym} 120 640 0 1 {name=p25 lab=VSS}
T {minimum for leakage} 260 620 0 0 0.2 0.2 {}
T {ladder} 0 740 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 800 0 0 {name=R1 w=1u l=5.01u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 100 770 0 0 {name=p26 lab=TOP}
C {lab_pin.sym} 100 830 0 0 {name=p27 lab=VR2}
T {VDD to VR2 drop about 18 mV at tt, which the steps bench bisects to step N on the extracted core} 260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 960 0 0 {name=R2 w=1u l=6.95u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 100 930 0 0 {name=p28 lab=VR2}
C {lab_pin.sym} 100 990 0 0 {name=p29 lab=VR1}
T {VDD to VR1 drop about 40.5 mV at tt, which the steps bench bisects to step M on the extracted core} 260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1120 0 0 {name=R3 w=0.5u l=45.9u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 100 1090 0 0 {name=p30 lab=VR1}
C {lab_pin.sym} 100 1150 0 0 {name=p31 lab=MID1}
T {four equal segments make 96.5 kOhm end to end, 14.5 uW at tt} 260 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1280 0 0 {name=R4 w=0.5u l=45.9u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 100 1250 0 0 {name=p32 lab=MID1}
C {lab_pin.sym} 100 1310 0 0 {name=p33 lab=MID2}
T {same as XR3} 260 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1440 0 0 {name=R5 w=0.5u l=45.9u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 100 1410 0 0 {name=p34 lab=MID2}
C {lab_pin.sym} 100 1470 0 0 {name=p35 lab=MID3}
T {same as XR3} 260 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1600 0 0 {name=R6 w=0.5u l=45.9u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 100 1570 0 0 {name=p36 lab=MID3}
C {lab_pin.sym} 100 1630 0 0 {name=p37 lab=BOT}
T {same as XR3} 260 1580 0 0 0.2 0.2 {}
