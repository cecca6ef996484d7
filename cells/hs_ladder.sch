v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Step reference ladder} 0 -400 0 0 0.5 0.5 {}
T {enable inverter} 160 300 0 0 0.3 0.3 {}
T {both minimum for leakage} 360 630 0 0 0.2 0.2 {}
T {estimate: the 10 um branch of the PD
route from the power switch at 0.27 fF/um} -180 140 0 0 0.2 0.2 {}
T {estimate: 3 um at 0.27 fF/um} 380 650 0 0 0.2 0.2 {}
T {top switch and idle keeper} 700 -200 0 0 0.3 0.3 {}
T {130 Ohm, and its 1.6 mV drop is part of
both steps and is counted in R1} 440 -100 0 0 0.2 0.2 {}
T {holds the idle ladder at VDD, which cuts
VR1 settling at ss_cold from 4.7 ns to
2.2 ns while the bottom switch still
sets the leakage} 1080 -150 0 0 0.2 0.2 {}
T {ladder} 620 120 0 0 0.3 0.3 {}
T {VDD to VR2 drop about 17 mV at tt,
which the steps bench bisects to
step N on the extracted core} 960 100 0 0 0.2 0.2 {}
T {VDD to VR1 drop about 39.0 mV at tt,
which the steps bench bisects to
step M on the extracted core} 960 260 0 0 0.2 0.2 {}
T {four equal segments make 96.5 kOhm
end to end, 14.5 uW at tt} 960 420 0 0 0.2 0.2 {}
T {same as R3} 960 610 0 0 0.2 0.2 {}
T {same as R3} 960 770 0 0 0.2 0.2 {}
T {same as R3} 960 930 0 0 0.2 0.2 {}
T {bottom switch} 620 1200 0 0 0.3 0.3 {}
T {narrow for 0.5 nA off at ff_hot, and its
2.5 kOhm only trims the current} 920 1100 0 0 0.2 0.2 {}
T {estimate: 5 um from the 16 um switch
to the ladder's head at 0.27 fF/um} 1660 110 0 0 0.2 0.2 {}
T {estimate: 10 um to the trim
at 0.27 fF/um} 1660 290 0 0 0.2 0.2 {}
T {estimate: 10 um to the trim
at 0.27 fF/um} 1660 450 0 0 0.2 0.2 {}
N 320 370 320 340 {lab=VDD}
N 320 590 320 620 {lab=VSS}
N 280 400 280 480 {lab=PD}
N 280 480 280 560 {lab=PD}
N 320 430 320 480 {lab=PDB}
N 320 480 320 530 {lab=PDB}
N -200 0 40 0 {lab=PD}
N 40 0 240 0 {lab=PD}
N 240 0 780 0 {lab=PD}
N 240 0 240 480 {lab=PD}
N 240 480 280 480 {lab=PD}
N 40 0 40 30 {lab=PD}
N 40 90 40 120 {lab=VSS}
N 320 480 480 480 {lab=PDB}
N 480 480 600 480 {lab=PDB}
N 600 480 600 1120 {lab=PDB}
N 600 1120 780 1120 {lab=PDB}
N 480 480 480 510 {lab=PDB}
N 480 570 480 600 {lab=VSS}
N 820 -30 820 -60 {lab=VDD}
N 1000 -30 1000 -60 {lab=VDD}
N 820 30 820 60 {lab=TOP}
N 820 60 820 130 {lab=TOP}
N 820 60 1000 60 {lab=TOP}
N 1000 60 1000 30 {lab=TOP}
N 1000 60 1600 60 {lab=TOP}
N 820 190 820 240 {lab=VR2}
N 820 240 820 290 {lab=VR2}
N 820 350 820 400 {lab=VR1}
N 820 400 820 450 {lab=VR1}
N 820 510 820 560 {lab=MID1}
N 820 560 820 610 {lab=MID1}
N 820 670 820 720 {lab=MID2}
N 820 720 820 770 {lab=MID2}
N 820 830 820 880 {lab=MID3}
N 820 880 820 930 {lab=MID3}
N 820 990 820 1040 {lab=BOT}
N 820 1040 820 1090 {lab=BOT}
N 820 1150 820 1180 {lab=VSS}
N 1600 60 1600 90 {lab=TOP}
N 1600 150 1600 180 {lab=VSS}
N 820 240 1600 240 {lab=VR2}
N 1600 240 1720 240 {lab=VR2}
N 1600 240 1600 270 {lab=VR2}
N 1600 330 1600 360 {lab=VSS}
N 820 400 1600 400 {lab=VR1}
N 1600 400 1720 400 {lab=VR1}
N 1600 400 1600 430 {lab=VR1}
N 1600 490 1600 520 {lab=VSS}
C {iopin.sym} 1720 400 0 0 {name=p1 lab=VR1}
C {iopin.sym} 1720 240 0 0 {name=p2 lab=VR2}
C {iopin.sym} -200 0 0 1 {name=p3 lab=PD}
C {iopin.sym} -200 -240 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 -200 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MP2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 560 0 0 {name=MN2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/capa.sym} 40 60 0 0 {name=CW1 m=1 value=2.7f}
C {devices/capa.sym} 480 540 0 0 {name=CW2 m=1 value=0.8f}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 1 {name=MP3 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 820 160 0 0 {name=R1 w=1u l=4.73u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 820 320 0 0 {name=R2 w=1u l=6.81u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 820 480 0 0 {name=R3 w=0.5u l=45.9u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 820 640 0 0 {name=R4 w=0.5u l=45.9u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 820 800 0 0 {name=R5 w=0.5u l=45.9u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 820 960 0 0 {name=R6 w=0.5u l=45.9u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1120 0 0 {name=MN1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/capa.sym} 1600 120 0 0 {name=CW3 m=1 value=1.4f}
C {devices/capa.sym} 1600 300 0 0 {name=CW5 m=1 value=2.7f}
C {devices/capa.sym} 1600 460 0 0 {name=CW4 m=1 value=2.7f}
C {lab_pin.sym} 320 340 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 320 400 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 320 620 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 320 560 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 40 120 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 600 480 0 1 {name=l6 lab=PDB}
C {lab_pin.sym} 480 600 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 820 -60 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1000 -60 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 1000 0 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1040 0 0 1 {name=l12 lab=PDB}
C {lab_pin.sym} 1600 60 0 1 {name=l13 lab=TOP}
C {lab_pin.sym} 820 560 0 0 {name=l14 lab=MID1}
C {lab_pin.sym} 820 720 0 0 {name=l15 lab=MID2}
C {lab_pin.sym} 820 880 0 0 {name=l16 lab=MID3}
C {lab_pin.sym} 820 1040 0 0 {name=l17 lab=BOT}
C {lab_pin.sym} 820 1180 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 820 1120 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1600 180 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1600 360 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1600 520 0 0 {name=l22 lab=VSS}
