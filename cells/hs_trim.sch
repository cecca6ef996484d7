v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim gate switches (typed out from hs_trim.cir by tools/typesch.py)} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VR1}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VR2}
C {iopin.sym} -400 40 0 0 {name=p3 lab=TRIM0}
C {iopin.sym} -400 60 0 0 {name=p4 lab=TRIM1}
C {iopin.sym} -400 80 0 0 {name=p5 lab=TRIM2}
C {iopin.sym} -400 100 0 0 {name=p6 lab=TRIM3}
C {iopin.sym} -400 120 0 0 {name=p7 lab=VF}
C {iopin.sym} -400 140 0 0 {name=p8 lab=VS}
C {iopin.sym} -400 160 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 180 0 0 {name=p10 lab=VSS}
T {TRIM0 inverter} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 30 0 1 {name=p11 lab=TRIM0B}
C {lab_pin.sym} 80 0 0 0 {name=p12 lab=TRIM0}
C {lab_pin.sym} 120 -30 0 1 {name=p13 lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=p14 lab=VDD}
T {minimum, drives one switch gate} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MN1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 130 0 1 {name=p15 lab=TRIM0B}
C {lab_pin.sym} 80 160 0 0 {name=p16 lab=TRIM0}
C {lab_pin.sym} 120 190 0 1 {name=p17 lab=STACK0}
C {lab_pin.sym} 120 160 0 1 {name=p18 lab=VSS}
T {stacked pull-down cuts the leakage with TRIM0 low} 260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MN2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 290 0 1 {name=p19 lab=STACK0}
C {lab_pin.sym} 80 320 0 0 {name=p20 lab=TRIM0}
C {lab_pin.sym} 120 350 0 1 {name=p21 lab=VSS}
C {lab_pin.sym} 120 320 0 1 {name=p22 lab=VSS}
T {same as XMN1} 260 300 0 0 0.2 0.2 {}
T {TRIM1 inverter} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=MP2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 510 0 1 {name=p23 lab=TRIM1B}
C {lab_pin.sym} 80 480 0 0 {name=p24 lab=TRIM1}
C {lab_pin.sym} 120 450 0 1 {name=p25 lab=VDD}
C {lab_pin.sym} 120 480 0 1 {name=p26 lab=VDD}
T {same as XMP1} 260 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=MN3 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 610 0 1 {name=p27 lab=TRIM1B}
C {lab_pin.sym} 80 640 0 0 {name=p28 lab=TRIM1}
C {lab_pin.sym} 120 670 0 1 {name=p29 lab=STACK1}
C {lab_pin.sym} 120 640 0 1 {name=p30 lab=VSS}
T {same as XMN1} 260 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=MN4 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 770 0 1 {name=p31 lab=STACK1}
C {lab_pin.sym} 80 800 0 0 {name=p32 lab=TRIM1}
C {lab_pin.sym} 120 830 0 1 {name=p33 lab=VSS}
C {lab_pin.sym} 120 800 0 1 {name=p34 lab=VSS}
T {same as XMN1} 260 780 0 0 0.2 0.2 {}
T {TRIM2 inverter} 0 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 960 0 0 {name=MP3 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 990 0 1 {name=p35 lab=TRIM2B}
C {lab_pin.sym} 80 960 0 0 {name=p36 lab=TRIM2}
C {lab_pin.sym} 120 930 0 1 {name=p37 lab=VDD}
C {lab_pin.sym} 120 960 0 1 {name=p38 lab=VDD}
T {same as XMP1} 260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1120 0 0 {name=MN5 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1090 0 1 {name=p39 lab=TRIM2B}
C {lab_pin.sym} 80 1120 0 0 {name=p40 lab=TRIM2}
C {lab_pin.sym} 120 1150 0 1 {name=p41 lab=STACK2}
C {lab_pin.sym} 120 1120 0 1 {name=p42 lab=VSS}
T {same as XMN1} 260 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1280 0 0 {name=MN6 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1250 0 1 {name=p43 lab=STACK2}
C {lab_pin.sym} 80 1280 0 0 {name=p44 lab=TRIM2}
C {lab_pin.sym} 120 1310 0 1 {name=p45 lab=VSS}
C {lab_pin.sym} 120 1280 0 1 {name=p46 lab=VSS}
T {same as XMN1} 260 1260 0 0 0.2 0.2 {}
T {TRIM3 inverter} 0 1380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1440 0 0 {name=MP4 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1470 0 1 {name=p47 lab=TRIM3B}
C {lab_pin.sym} 80 1440 0 0 {name=p48 lab=TRIM3}
C {lab_pin.sym} 120 1410 0 1 {name=p49 lab=VDD}
C {lab_pin.sym} 120 1440 0 1 {name=p50 lab=VDD}
T {same as XMP1} 260 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 0 {name=MN7 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1570 0 1 {name=p51 lab=TRIM3B}
C {lab_pin.sym} 80 1600 0 0 {name=p52 lab=TRIM3}
C {lab_pin.sym} 120 1630 0 1 {name=p53 lab=STACK3}
C {lab_pin.sym} 120 1600 0 1 {name=p54 lab=VSS}
T {same as XMN1} 260 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1760 0 0 {name=MN8 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1730 0 1 {name=p55 lab=STACK3}
C {lab_pin.sym} 80 1760 0 0 {name=p56 lab=TRIM3}
C {lab_pin.sym} 120 1790 0 1 {name=p57 lab=VSS}
C {lab_pin.sym} 120 1760 0 1 {name=p58 lab=VSS}
T {same as XMN1} 260 1740 0 0 0.2 0.2 {}
T {VF switches} 0 1860 0 0 0.3 0.3 {}
T {The VDD path is gated by TRIM0 and TRIM1 directly, so that it adds no inverter leakage in power-down. A high TRIM sits a header drop below VDD, which leaves this path weakly on. The few nA it passes move VF by microvolts.} 0 1860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1920 0 0 {name=MP5 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1950 0 1 {name=p59 lab=VF}
C {lab_pin.sym} 80 1920 0 0 {name=p60 lab=TRIM0B}
C {lab_pin.sym} 120 1890 0 1 {name=p61 lab=VR1}
C {lab_pin.sym} 120 1920 0 1 {name=p62 lab=VDD}
T {well below the ladder's 2.8 kOhm source, so the ladder sets the settling} 260 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2080 0 0 {name=MP6 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 2110 0 1 {name=p63 lab=VF}
C {lab_pin.sym} 80 2080 0 0 {name=p64 lab=TRIM1B}
C {lab_pin.sym} 120 2050 0 1 {name=p65 lab=VR2}
C {lab_pin.sym} 120 2080 0 1 {name=p66 lab=VDD}
T {same as XMP5} 260 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2240 0 0 {name=MP7 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 2270 0 1 {name=p67 lab=VF_MID}
C {lab_pin.sym} 80 2240 0 0 {name=p68 lab=TRIM0}
C {lab_pin.sym} 120 2210 0 1 {name=p69 lab=VDD}
C {lab_pin.sym} 120 2240 0 1 {name=p70 lab=VDD}
T {series pair holds 16 trim gates at VDD against decision kickback} 260 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2400 0 0 {name=MP8 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 2430 0 1 {name=p71 lab=VF}
C {lab_pin.sym} 80 2400 0 0 {name=p72 lab=TRIM1}
C {lab_pin.sym} 120 2370 0 1 {name=p73 lab=VF_MID}
C {lab_pin.sym} 120 2400 0 1 {name=p74 lab=VDD}
T {same as XMP7} 260 2380 0 0 0.2 0.2 {}
T {VS switches} 0 2500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2560 0 0 {name=MP9 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 2590 0 1 {name=p75 lab=VS}
C {lab_pin.sym} 80 2560 0 0 {name=p76 lab=TRIM2B}
C {lab_pin.sym} 120 2530 0 1 {name=p77 lab=VR1}
C {lab_pin.sym} 120 2560 0 1 {name=p78 lab=VDD}
T {same as XMP5} 260 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2720 0 0 {name=MP10 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 2750 0 1 {name=p79 lab=VS}
C {lab_pin.sym} 80 2720 0 0 {name=p80 lab=TRIM3B}
C {lab_pin.sym} 120 2690 0 1 {name=p81 lab=VR2}
C {lab_pin.sym} 120 2720 0 1 {name=p82 lab=VDD}
T {same as XMP5} 260 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2880 0 0 {name=MP11 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 2910 0 1 {name=p83 lab=VS_MID}
C {lab_pin.sym} 80 2880 0 0 {name=p84 lab=TRIM2}
C {lab_pin.sym} 120 2850 0 1 {name=p85 lab=VDD}
C {lab_pin.sym} 120 2880 0 1 {name=p86 lab=VDD}
T {same as XMP7} 260 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3040 0 0 {name=MP12 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 3070 0 1 {name=p87 lab=VS}
C {lab_pin.sym} 80 3040 0 0 {name=p88 lab=TRIM3}
C {lab_pin.sym} 120 3010 0 1 {name=p89 lab=VS_MID}
C {lab_pin.sym} 120 3040 0 1 {name=p90 lab=VDD}
T {same as XMP7} 260 3020 0 0 0.2 0.2 {}
