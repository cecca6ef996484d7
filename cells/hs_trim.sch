v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim gate switches} 0 -420 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VR1}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VR2}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=TRIM0}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=TRIM1}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=TRIM2}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=TRIM3}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VF}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=VS}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=VSS}
T {input inverters, VDD domain} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {minimum; on VDD, so that every
switch gate swings to the full VDD} 80 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {stacked pull-down cuts the leakage
with TRIM low} 80 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MN1} 80 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MP1} 780 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MN3 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MN1} 780 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 0 {name=MN4 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MN1} 780 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP3 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MP1} 1480 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MN5 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MN1} 1480 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MN6 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MN1} 1480 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP4 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MP1} 2180 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 120 0 0 {name=MN7 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MN1} 2180 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 240 0 0 {name=MN8 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MN1} 2180 230 0 0 0.2 0.2 {}
T {VDD switch gates, high while either step of the side is set} 0 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP5 w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long L cuts the power-down
leakage, where the gate sits low} 80 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP6 w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MP5} 380 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=MN9 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pulls the VDD switch on within 0.2
ns of the code clearing} 380 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 840 0 0 {name=MN10 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MN9} 380 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MP7 w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MP5} 1480 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=MP8 w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MP5} 1780 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 720 0 0 {name=MN11 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MN9} 1780 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 840 0 0 {name=MN12 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MN9} 1780 830 0 0 0.2 0.2 {}
T {level switches, each level behind 3.1 kOhm} 0 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MP9 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {2 um stays well below the 3.1 kOhm
behind it, so VF is within 0.25 mV
of VR1 2.5 ns after the code
changes at ss_cold} 80 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MP10 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MP9} 480 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1310 0 0 {name=R1 w=1u l=6.3u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {1.7 kOhm, which with the ladder's
1.4 kOhm at VR2 matches the 3.1
kOhm behind VR1, so kickback moves
VF alike at every level} 460 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MP11 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MP9} 880 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 1310 0 0 {name=R2 w=1u l=11.8u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {3.1 kOhm, the ladder's source
resistance at VR1} 860 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1520 0 0 {name=C1 w=7.3u l=7.3u m=1 model=cap_cmim spiceprefix=X}
T {80 fF holds VF against the trim
gate's kickback; more would slow
its settling at CAL2} 1040 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MP12 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MP9} 1480 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MP13 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MP9} 1880 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 1310 0 0 {name=R3 w=1u l=6.3u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R1} 1860 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1400 0 0 {name=MP14 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MP9} 2280 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2220 1310 0 0 {name=R4 w=1u l=11.8u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R2} 2260 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1520 0 0 {name=C2 w=7.3u l=7.3u m=1 model=cap_cmim spiceprefix=X}
T {same as C1} 2440 1510 0 0 0.2 0.2 {}
N 20 -30 20 -60 {lab=VDD}
N 20 0 60 0 {lab=VDD}
N 20 30 20 60 {lab=TRIM0B}
N 20 60 20 90 {lab=TRIM0B}
N 20 60 60 60 {lab=TRIM0B}
N 20 150 20 210 {lab=STACK0}
N 20 120 60 120 {lab=VSS}
N 20 240 60 240 {lab=VSS}
N 20 270 20 300 {lab=VSS}
N -20 0 -20 120 {lab=TRIM0}
N -20 120 -20 240 {lab=TRIM0}
N -20 120 -60 120 {lab=TRIM0}
N 720 -30 720 -60 {lab=VDD}
N 720 0 760 0 {lab=VDD}
N 720 30 720 60 {lab=TRIM1B}
N 720 60 720 90 {lab=TRIM1B}
N 720 60 760 60 {lab=TRIM1B}
N 720 150 720 210 {lab=STACK1}
N 720 120 760 120 {lab=VSS}
N 720 240 760 240 {lab=VSS}
N 720 270 720 300 {lab=VSS}
N 680 0 680 120 {lab=TRIM1}
N 680 120 680 240 {lab=TRIM1}
N 680 120 640 120 {lab=TRIM1}
N 1420 -30 1420 -60 {lab=VDD}
N 1420 0 1460 0 {lab=VDD}
N 1420 30 1420 60 {lab=TRIM2B}
N 1420 60 1420 90 {lab=TRIM2B}
N 1420 60 1460 60 {lab=TRIM2B}
N 1420 150 1420 210 {lab=STACK2}
N 1420 120 1460 120 {lab=VSS}
N 1420 240 1460 240 {lab=VSS}
N 1420 270 1420 300 {lab=VSS}
N 1380 0 1380 120 {lab=TRIM2}
N 1380 120 1380 240 {lab=TRIM2}
N 1380 120 1340 120 {lab=TRIM2}
N 2120 -30 2120 -60 {lab=VDD}
N 2120 0 2160 0 {lab=VDD}
N 2120 30 2120 60 {lab=TRIM3B}
N 2120 60 2120 90 {lab=TRIM3B}
N 2120 60 2160 60 {lab=TRIM3B}
N 2120 150 2120 210 {lab=STACK3}
N 2120 120 2160 120 {lab=VSS}
N 2120 240 2160 240 {lab=VSS}
N 2120 270 2120 300 {lab=VSS}
N 2080 0 2080 120 {lab=TRIM3}
N 2080 120 2080 240 {lab=TRIM3}
N 2080 120 2040 120 {lab=TRIM3}
N 20 570 20 540 {lab=VDD}
N 320 570 320 540 {lab=VDD}
N 20 600 60 600 {lab=VDD}
N 320 600 360 600 {lab=VDD}
N 20 630 20 660 {lab=GF}
N 20 660 320 660 {lab=GF}
N 320 630 320 660 {lab=GF}
N 320 660 320 690 {lab=GF}
N 320 660 420 660 {lab=GF}
N 320 750 320 810 {lab=NF}
N 320 720 360 720 {lab=VSS}
N 320 840 360 840 {lab=VSS}
N 320 870 320 900 {lab=VSS}
N -20 600 -60 600 {lab=TRIM0B}
N 280 600 240 600 {lab=TRIM1B}
N 280 720 240 720 {lab=TRIM0B}
N 280 840 240 840 {lab=TRIM1B}
N 1420 570 1420 540 {lab=VDD}
N 1720 570 1720 540 {lab=VDD}
N 1420 600 1460 600 {lab=VDD}
N 1720 600 1760 600 {lab=VDD}
N 1420 630 1420 660 {lab=GS}
N 1420 660 1720 660 {lab=GS}
N 1720 630 1720 660 {lab=GS}
N 1720 660 1720 690 {lab=GS}
N 1720 660 1820 660 {lab=GS}
N 1720 750 1720 810 {lab=NS}
N 1720 720 1760 720 {lab=VSS}
N 1720 840 1760 840 {lab=VSS}
N 1720 870 1720 900 {lab=VSS}
N 1380 600 1340 600 {lab=TRIM2B}
N 1680 600 1640 600 {lab=TRIM3B}
N 1680 720 1640 720 {lab=TRIM2B}
N 1680 840 1640 840 {lab=TRIM3B}
N -20 1400 -60 1400 {lab=TRIM0B}
N 20 1400 60 1400 {lab=VDD}
N 20 1370 20 1250 {lab=VR1}
N 380 1400 340 1400 {lab=TRIM1B}
N 420 1400 460 1400 {lab=VDD}
N 420 1340 420 1370 {lab=VF_VR2}
N 420 1280 420 1250 {lab=VR2}
N 780 1400 740 1400 {lab=GF}
N 820 1400 860 1400 {lab=VDD}
N 820 1340 820 1370 {lab=VF_VDD}
N 820 1280 820 1250 {lab=VDD}
N 20 1430 20 1490 {lab=VF}
N 420 1430 420 1490 {lab=VF}
N 820 1430 820 1490 {lab=VF}
N 20 1490 420 1490 {lab=VF}
N 420 1490 820 1490 {lab=VF}
N 820 1490 1000 1490 {lab=VF}
N 1000 1550 1000 1580 {lab=VSS}
N 1000 1490 1080 1490 {lab=VF}
N 1380 1400 1340 1400 {lab=TRIM2B}
N 1420 1400 1460 1400 {lab=VDD}
N 1420 1370 1420 1250 {lab=VR1}
N 1780 1400 1740 1400 {lab=TRIM3B}
N 1820 1400 1860 1400 {lab=VDD}
N 1820 1340 1820 1370 {lab=VS_VR2}
N 1820 1280 1820 1250 {lab=VR2}
N 2180 1400 2140 1400 {lab=GS}
N 2220 1400 2260 1400 {lab=VDD}
N 2220 1340 2220 1370 {lab=VS_VDD}
N 2220 1280 2220 1250 {lab=VDD}
N 1420 1430 1420 1490 {lab=VS}
N 1820 1430 1820 1490 {lab=VS}
N 2220 1430 2220 1490 {lab=VS}
N 1420 1490 1820 1490 {lab=VS}
N 1820 1490 2220 1490 {lab=VS}
N 2220 1490 2400 1490 {lab=VS}
N 2400 1550 2400 1580 {lab=VSS}
N 2400 1490 2480 1490 {lab=VS}
C {lab_pin.sym} 20 -60 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 60 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 60 60 0 1 {name=l3 lab=TRIM0B}
C {lab_pin.sym} 20 210 0 1 {name=l4 lab=STACK0}
C {lab_pin.sym} 60 120 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 60 240 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -60 120 0 0 {name=l8 lab=TRIM0}
C {lab_pin.sym} 720 -60 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 760 0 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 760 60 0 1 {name=l11 lab=TRIM1B}
C {lab_pin.sym} 720 210 0 1 {name=l12 lab=STACK1}
C {lab_pin.sym} 760 120 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 760 240 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 720 300 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 640 120 0 0 {name=l16 lab=TRIM1}
C {lab_pin.sym} 1420 -60 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1460 0 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1460 60 0 1 {name=l19 lab=TRIM2B}
C {lab_pin.sym} 1420 210 0 1 {name=l20 lab=STACK2}
C {lab_pin.sym} 1460 120 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1460 240 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1420 300 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1340 120 0 0 {name=l24 lab=TRIM2}
C {lab_pin.sym} 2120 -60 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 2160 0 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 2160 60 0 1 {name=l27 lab=TRIM3B}
C {lab_pin.sym} 2120 210 0 1 {name=l28 lab=STACK3}
C {lab_pin.sym} 2160 120 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2160 240 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 2120 300 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2040 120 0 0 {name=l32 lab=TRIM3}
C {lab_pin.sym} 20 540 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 320 540 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 60 600 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 360 600 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 420 660 0 1 {name=l37 lab=GF}
C {lab_pin.sym} 320 810 0 1 {name=l38 lab=NF}
C {lab_pin.sym} 360 720 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 360 840 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 320 900 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} -60 600 0 0 {name=l42 lab=TRIM0B}
C {lab_pin.sym} 240 600 0 0 {name=l43 lab=TRIM1B}
C {lab_pin.sym} 240 720 0 0 {name=l44 lab=TRIM0B}
C {lab_pin.sym} 240 840 0 0 {name=l45 lab=TRIM1B}
C {lab_pin.sym} 1420 540 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1720 540 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1460 600 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1760 600 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1820 660 0 1 {name=l50 lab=GS}
C {lab_pin.sym} 1720 810 0 1 {name=l51 lab=NS}
C {lab_pin.sym} 1760 720 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1760 840 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1720 900 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1340 600 0 0 {name=l55 lab=TRIM2B}
C {lab_pin.sym} 1640 600 0 0 {name=l56 lab=TRIM3B}
C {lab_pin.sym} 1640 720 0 0 {name=l57 lab=TRIM2B}
C {lab_pin.sym} 1640 840 0 0 {name=l58 lab=TRIM3B}
C {lab_pin.sym} -60 1400 0 0 {name=l59 lab=TRIM0B}
C {lab_pin.sym} 60 1400 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 20 1250 0 0 {name=l61 lab=VR1}
C {lab_pin.sym} 340 1400 0 0 {name=l62 lab=TRIM1B}
C {lab_pin.sym} 460 1400 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 420 1370 0 1 {name=l64 lab=VF_VR2}
C {lab_pin.sym} 420 1250 0 0 {name=l65 lab=VR2}
C {lab_pin.sym} 740 1400 0 0 {name=l66 lab=GF}
C {lab_pin.sym} 860 1400 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 820 1370 0 1 {name=l68 lab=VF_VDD}
C {lab_pin.sym} 820 1250 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1000 1580 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1080 1490 0 1 {name=l71 lab=VF}
C {lab_pin.sym} 1340 1400 0 0 {name=l72 lab=TRIM2B}
C {lab_pin.sym} 1460 1400 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1420 1250 0 0 {name=l74 lab=VR1}
C {lab_pin.sym} 1740 1400 0 0 {name=l75 lab=TRIM3B}
C {lab_pin.sym} 1860 1400 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 1820 1370 0 1 {name=l77 lab=VS_VR2}
C {lab_pin.sym} 1820 1250 0 0 {name=l78 lab=VR2}
C {lab_pin.sym} 2140 1400 0 0 {name=l79 lab=GS}
C {lab_pin.sym} 2260 1400 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 2220 1370 0 1 {name=l81 lab=VS_VDD}
C {lab_pin.sym} 2220 1250 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 2400 1580 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2480 1490 0 1 {name=l84 lab=VS}
T {estimated wire loads, at 0.27 fF/um} 0 1760 0 0 0.3 0.3 {}
N 0 1870 0 1840 {lab=TRIM0}
N 0 1930 0 1960 {lab=VSS}
C {capa.sym} 0 1900 0 0 {name=CW1
m=1
value=5.4f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 0 1840 0 0 {name=l85 lab=TRIM0}
C {lab_pin.sym} 0 1960 0 0 {name=l86 lab=VSS}
T {estimate:
20 um from the sequencer} 20 1890 0 0 0.2 0.2 {}
N 220 1870 220 1840 {lab=TRIM1}
N 220 1930 220 1960 {lab=VSS}
C {capa.sym} 220 1900 0 0 {name=CW2
m=1
value=5.4f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 220 1840 0 0 {name=l87 lab=TRIM1}
C {lab_pin.sym} 220 1960 0 0 {name=l88 lab=VSS}
T {estimate:
as TRIM0} 240 1890 0 0 0.2 0.2 {}
N 440 1870 440 1840 {lab=TRIM2}
N 440 1930 440 1960 {lab=VSS}
C {capa.sym} 440 1900 0 0 {name=CW3
m=1
value=5.4f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 440 1840 0 0 {name=l89 lab=TRIM2}
C {lab_pin.sym} 440 1960 0 0 {name=l90 lab=VSS}
T {estimate:
as TRIM0} 460 1890 0 0 0.2 0.2 {}
N 660 1870 660 1840 {lab=TRIM3}
N 660 1930 660 1960 {lab=VSS}
C {capa.sym} 660 1900 0 0 {name=CW4
m=1
value=5.4f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 660 1840 0 0 {name=l91 lab=TRIM3}
C {lab_pin.sym} 660 1960 0 0 {name=l92 lab=VSS}
T {estimate:
as TRIM0} 680 1890 0 0 0.2 0.2 {}
N 880 1870 880 1840 {lab=TRIM0B}
N 880 1930 880 1960 {lab=VSS}
C {capa.sym} 880 1900 0 0 {name=CW5
m=1
value=1.1f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 880 1840 0 0 {name=l93 lab=TRIM0B}
C {lab_pin.sym} 880 1960 0 0 {name=l94 lab=VSS}
T {estimate:
4 um to both switch gates} 900 1890 0 0 0.2 0.2 {}
N 1100 1870 1100 1840 {lab=TRIM1B}
N 1100 1930 1100 1960 {lab=VSS}
C {capa.sym} 1100 1900 0 0 {name=CW6
m=1
value=1.1f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1100 1840 0 0 {name=l95 lab=TRIM1B}
C {lab_pin.sym} 1100 1960 0 0 {name=l96 lab=VSS}
T {estimate:
as TRIM0B} 1120 1890 0 0 0.2 0.2 {}
N 1320 1870 1320 1840 {lab=TRIM2B}
N 1320 1930 1320 1960 {lab=VSS}
C {capa.sym} 1320 1900 0 0 {name=CW7
m=1
value=1.1f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1320 1840 0 0 {name=l97 lab=TRIM2B}
C {lab_pin.sym} 1320 1960 0 0 {name=l98 lab=VSS}
T {estimate:
as TRIM0B} 1340 1890 0 0 0.2 0.2 {}
N 1540 1870 1540 1840 {lab=TRIM3B}
N 1540 1930 1540 1960 {lab=VSS}
C {capa.sym} 1540 1900 0 0 {name=CW8
m=1
value=1.1f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1540 1840 0 0 {name=l99 lab=TRIM3B}
C {lab_pin.sym} 1540 1960 0 0 {name=l100 lab=VSS}
T {estimate:
as TRIM0B} 1560 1890 0 0 0.2 0.2 {}
N 1760 1870 1760 1840 {lab=GF}
N 1760 1930 1760 1960 {lab=VSS}
C {capa.sym} 1760 1900 0 0 {name=CW9
m=1
value=1.1f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1760 1840 0 0 {name=l101 lab=GF}
C {lab_pin.sym} 1760 1960 0 0 {name=l102 lab=VSS}
T {estimate:
4 um} 1780 1890 0 0 0.2 0.2 {}
N 1980 1870 1980 1840 {lab=GS}
N 1980 1930 1980 1960 {lab=VSS}
C {capa.sym} 1980 1900 0 0 {name=CW10
m=1
value=1.1f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1980 1840 0 0 {name=l103 lab=GS}
C {lab_pin.sym} 1980 1960 0 0 {name=l104 lab=VSS}
T {estimate:
as GF} 2000 1890 0 0 0.2 0.2 {}
N 2200 1870 2200 1840 {lab=VF}
N 2200 1930 2200 1960 {lab=VSS}
C {capa.sym} 2200 1900 0 0 {name=CW11
m=1
value=2.7f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2200 1840 0 0 {name=l105 lab=VF}
C {lab_pin.sym} 2200 1960 0 0 {name=l106 lab=VSS}
T {estimate:
10 um to the core} 2220 1890 0 0 0.2 0.2 {}
N 2420 1870 2420 1840 {lab=VS}
N 2420 1930 2420 1960 {lab=VSS}
C {capa.sym} 2420 1900 0 0 {name=CW12
m=1
value=2.7f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2420 1840 0 0 {name=l107 lab=VS}
C {lab_pin.sym} 2420 1960 0 0 {name=l108 lab=VSS}
T {estimate:
as VF, kept equal} 2440 1890 0 0 0.2 0.2 {}
