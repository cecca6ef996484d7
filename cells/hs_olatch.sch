v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output latch (typed out from hs_olatch.cir by tools/typesch.py)} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=OUT}
C {iopin.sym} -400 20 0 0 {name=p2 lab=OUTB}
C {iopin.sym} -400 40 0 0 {name=p3 lab=PGOOD}
C {iopin.sym} -400 60 0 0 {name=p4 lab=DOUT}
C {iopin.sym} -400 80 0 0 {name=p5 lab=DONE}
C {iopin.sym} -400 100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p7 lab=VSS}
T {input enable} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 30 0 1 {name=p8 lab=PGB}
C {lab_pin.sym} 80 0 0 0 {name=p9 lab=PGOOD}
C {lab_pin.sym} 120 -30 0 1 {name=p10 lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=p11 lab=VDD}
T {minimum} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MN1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 130 0 1 {name=p12 lab=PGB}
C {lab_pin.sym} 80 160 0 0 {name=p13 lab=PGOOD}
C {lab_pin.sym} 120 190 0 1 {name=p14 lab=VSS}
C {lab_pin.sym} 120 160 0 1 {name=p15 lab=VSS}
T {minimum} 260 140 0 0 0.2 0.2 {}
T {detector restore} 0 260 0 0 0.3 0.3 {}
T {P is low while OUT and OUTB are both high or PGOOD is low. The stacks are mirrored so that OUT and OUTB see the same load.} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=MP2 w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 350 0 1 {name=p16 lab=PA}
C {lab_pin.sym} 80 320 0 0 {name=p17 lab=PGB}
C {lab_pin.sym} 120 290 0 1 {name=p18 lab=VDD}
C {lab_pin.sym} 120 320 0 1 {name=p19 lab=VDD}
T {long to cut leakage in power-down} 260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=MP3 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 510 0 1 {name=p20 lab=P}
C {lab_pin.sym} 80 480 0 0 {name=p21 lab=OUT}
C {lab_pin.sym} 120 450 0 1 {name=p22 lab=PA}
C {lab_pin.sym} 120 480 0 1 {name=p23 lab=VDD}
T {releases the restore once an input falls} 260 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 0 0 {name=MP4 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 670 0 1 {name=p24 lab=P}
C {lab_pin.sym} 80 640 0 0 {name=p25 lab=OUTB}
C {lab_pin.sym} 120 610 0 1 {name=p26 lab=PA}
C {lab_pin.sym} 120 640 0 1 {name=p27 lab=VDD}
T {as XMP3} 260 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=MN2 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 770 0 1 {name=p28 lab=P}
C {lab_pin.sym} 80 800 0 0 {name=p29 lab=OUT}
C {lab_pin.sym} 120 830 0 1 {name=p30 lab=PN1}
C {lab_pin.sym} 120 800 0 1 {name=p31 lab=VSS}
T {restores the detectors once both inputs are high, wide enough that DONE falls 0.56 ns after precharge starts at ss_cold} 260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 960 0 0 {name=MN3 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 930 0 1 {name=p32 lab=PN1}
C {lab_pin.sym} 80 960 0 0 {name=p33 lab=OUTB}
C {lab_pin.sym} 120 990 0 1 {name=p34 lab=VSS}
C {lab_pin.sym} 120 960 0 1 {name=p35 lab=VSS}
T {as XMN2} 260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1120 0 0 {name=MN4 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1090 0 1 {name=p36 lab=P}
C {lab_pin.sym} 80 1120 0 0 {name=p37 lab=OUTB}
C {lab_pin.sym} 120 1150 0 1 {name=p38 lab=PN2}
C {lab_pin.sym} 120 1120 0 1 {name=p39 lab=VSS}
T {as XMN2, mirrored} 260 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1280 0 0 {name=MN5 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1250 0 1 {name=p40 lab=PN2}
C {lab_pin.sym} 80 1280 0 0 {name=p41 lab=OUT}
C {lab_pin.sym} 120 1310 0 1 {name=p42 lab=VSS}
C {lab_pin.sym} 120 1280 0 1 {name=p43 lab=VSS}
T {as XMN2, mirrored} 260 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1440 0 0 {name=MN6 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1410 0 1 {name=p44 lab=P}
C {lab_pin.sym} 80 1440 0 0 {name=p45 lab=PGB}
C {lab_pin.sym} 120 1470 0 1 {name=p46 lab=VSS}
C {lab_pin.sym} 120 1440 0 1 {name=p47 lab=VSS}
T {minimum, holds the detectors off in power-down} 260 1420 0 0 0.2 0.2 {}
T {differential detectors} 0 1540 0 0 0.3 0.3 {}
T {SB falls only when OUT exceeds OUTB by an NMOS threshold, so the common-mode dip of the amplifier and a metastable amplifier leave DOUT and DONE alone.} 0 1540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 0 {name=MN7 w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1570 0 1 {name=p48 lab=SB}
C {lab_pin.sym} 80 1600 0 0 {name=p49 lab=OUT}
C {lab_pin.sym} 120 1630 0 1 {name=p50 lab=OUTB}
C {lab_pin.sym} 120 1600 0 1 {name=p51 lab=VSS}
T {discharges SB into OUTB, and wins against XMP5 while P is still rising} 260 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1760 0 0 {name=MN8 w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1730 0 1 {name=p52 lab=RB}
C {lab_pin.sym} 80 1760 0 0 {name=p53 lab=OUTB}
C {lab_pin.sym} 120 1790 0 1 {name=p54 lab=OUT}
C {lab_pin.sym} 120 1760 0 1 {name=p55 lab=VSS}
T {as XMN7} 260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1920 0 0 {name=MP5 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1950 0 1 {name=p56 lab=SB}
C {lab_pin.sym} 80 1920 0 0 {name=p57 lab=P}
C {lab_pin.sym} 120 1890 0 1 {name=p58 lab=VDD}
C {lab_pin.sym} 120 1920 0 1 {name=p59 lab=VDD}
T {lifts SB back within 0.1 ns at ss_cold, so DONE falls in time for the next access after a write} 260 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2080 0 0 {name=MP6 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 2110 0 1 {name=p60 lab=RB}
C {lab_pin.sym} 80 2080 0 0 {name=p61 lab=P}
C {lab_pin.sym} 120 2050 0 1 {name=p62 lab=VDD}
C {lab_pin.sym} 120 2080 0 1 {name=p63 lab=VDD}
T {as XMP5} 260 2060 0 0 0.2 0.2 {}
T {data latch} 0 2180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2240 0 0 {name=MP7 w=1.2u l=0.2u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 2270 0 1 {name=p64 lab=DOUT}
C {lab_pin.sym} 80 2240 0 0 {name=p65 lab=SB}
C {lab_pin.sym} 120 2210 0 1 {name=p66 lab=VDD}
C {lab_pin.sym} 120 2240 0 1 {name=p67 lab=VDD}
T {sets 10 fF of DOUT 0.25 ns after OUTB falls at ss_cold; long to cut leakage} 260 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2400 0 0 {name=MP8 w=0.4u l=0.2u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 2430 0 1 {name=p68 lab=DB}
C {lab_pin.sym} 80 2400 0 0 {name=p69 lab=RB}
C {lab_pin.sym} 120 2370 0 1 {name=p70 lab=VDD}
C {lab_pin.sym} 120 2400 0 1 {name=p71 lab=VDD}
T {resets the latch through DB} 260 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2560 0 0 {name=MP9 w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 2590 0 1 {name=p72 lab=DOUT}
C {lab_pin.sym} 80 2560 0 0 {name=p73 lab=DB}
C {lab_pin.sym} 120 2530 0 1 {name=p74 lab=VDD}
C {lab_pin.sym} 120 2560 0 1 {name=p75 lab=VDD}
T {minimum width, long to cut leakage} 260 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2720 0 0 {name=MP10 w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 2750 0 1 {name=p76 lab=DB}
C {lab_pin.sym} 80 2720 0 0 {name=p77 lab=DOUT}
C {lab_pin.sym} 120 2690 0 1 {name=p78 lab=VDD}
C {lab_pin.sym} 120 2720 0 1 {name=p79 lab=VDD}
T {as XMP9} 260 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2880 0 0 {name=MN9 w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 2850 0 1 {name=p80 lab=DOUT}
C {lab_pin.sym} 80 2880 0 0 {name=p81 lab=DB}
C {lab_pin.sym} 120 2910 0 1 {name=p82 lab=K1}
C {lab_pin.sym} 120 2880 0 1 {name=p83 lab=VSS}
T {with XMN10, pulls 10 fF of DOUT low 0.29 ns after OUT falls at ss_cold} 260 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3040 0 0 {name=MN10 w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 3010 0 1 {name=p84 lab=K1}
C {lab_pin.sym} 80 3040 0 0 {name=p85 lab=SB}
C {lab_pin.sym} 120 3070 0 1 {name=p86 lab=VSS}
C {lab_pin.sym} 120 3040 0 1 {name=p87 lab=VSS}
T {opens while SB is low, so XMP7 never fights XMN9} 260 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3200 0 0 {name=MN11 w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 3170 0 1 {name=p88 lab=DB}
C {lab_pin.sym} 80 3200 0 0 {name=p89 lab=DOUT}
C {lab_pin.sym} 120 3230 0 1 {name=p90 lab=K2}
C {lab_pin.sym} 120 3200 0 1 {name=p91 lab=VSS}
T {holds DB low} 260 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3360 0 0 {name=MN12 w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 3330 0 1 {name=p92 lab=K2}
C {lab_pin.sym} 80 3360 0 0 {name=p93 lab=RB}
C {lab_pin.sym} 120 3390 0 1 {name=p94 lab=VSS}
C {lab_pin.sym} 120 3360 0 1 {name=p95 lab=VSS}
T {opens while RB is low} 260 3340 0 0 0.2 0.2 {}
T {done} 0 3460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3520 0 0 {name=MP11 w=3.2u l=0.3u ng=1 m=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 3550 0 1 {name=p96 lab=DP}
C {lab_pin.sym} 80 3520 0 0 {name=p97 lab=PGB}
C {lab_pin.sym} 120 3490 0 1 {name=p98 lab=VDD}
C {lab_pin.sym} 120 3520 0 1 {name=p99 lab=VDD}
T {in series with XMP12 or XMP13, drives about 25 fF of sequencer input; long to cut leakage} 260 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3680 0 0 {name=MP12 w=2.4u l=0.13u ng=1 m=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 3710 0 1 {name=p100 lab=DONE}
C {lab_pin.sym} 80 3680 0 0 {name=p101 lab=SB}
C {lab_pin.sym} 120 3650 0 1 {name=p102 lab=DP}
C {lab_pin.sym} 120 3680 0 1 {name=p103 lab=VDD}
T {DONE 0.42 ns after SAE at ss_cold with the sequencer's load} 260 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3840 0 0 {name=MP13 w=2.4u l=0.13u ng=1 m=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 3870 0 1 {name=p104 lab=DONE}
C {lab_pin.sym} 80 3840 0 0 {name=p105 lab=RB}
C {lab_pin.sym} 120 3810 0 1 {name=p106 lab=DP}
C {lab_pin.sym} 120 3840 0 1 {name=p107 lab=VDD}
T {as XMP12} 260 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4000 0 0 {name=MN13 w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 3970 0 1 {name=p108 lab=DONE}
C {lab_pin.sym} 80 4000 0 0 {name=p109 lab=SB}
C {lab_pin.sym} 120 4030 0 1 {name=p110 lab=DN}
C {lab_pin.sym} 120 4000 0 1 {name=p111 lab=VSS}
T {pulls DONE low with a 0.16 ns edge once SB and RB are restored, which the sequencer's reset recovery needs} 260 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4160 0 0 {name=MN14 w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 4130 0 1 {name=p112 lab=DN}
C {lab_pin.sym} 80 4160 0 0 {name=p113 lab=RB}
C {lab_pin.sym} 120 4190 0 1 {name=p114 lab=VSS}
C {lab_pin.sym} 120 4160 0 1 {name=p115 lab=VSS}
T {as XMN13} 260 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4320 0 0 {name=MN15 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 4290 0 1 {name=p116 lab=DONE}
C {lab_pin.sym} 80 4320 0 0 {name=p117 lab=PGB}
C {lab_pin.sym} 120 4350 0 1 {name=p118 lab=VSS}
C {lab_pin.sym} 120 4320 0 1 {name=p119 lab=VSS}
T {minimum, holds DONE low in power-down} 260 4300 0 0 0.2 0.2 {}
