v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output latch} -2370 -780 0 0 0.5 0.5 {}
T {input enable} -2270 -660 0 0 0.3 0.3 {}
T {estimate: 8 um to four
gates across the cell
at 0.27 fF/um} -2020 -20 0 0 0.2 0.2 {}
T {detector restore} -1410 -660 0 0 0.3 0.3 {}
T {P is low while OUT and OUTB are both high or PGOOD is low.
The stacks are mirrored so that OUT and OUTB see the same load.} -1410 -620 0 0 0.2 0.2 {}
T {long to cut leakage
in power-down} -1050 -390 0 0 0.2 0.2 {}
T {releases the restore
once an input falls} -1470 -250 0 1 0.2 0.2 {}
T {as MP3} -830 -250 0 0 0.2 0.2 {}
T {holds the detectors
off in power-down} -1130 0 0 0 0.2 0.2 {}
T {restores the detectors once
both inputs are high, wide
enough that DONE falls 0.60 ns
after precharge starts at ss_cold} -1470 -110 0 1 0.2 0.2 {}
T {as MN2} -1470 10 0 1 0.2 0.2 {}
T {as MN2, mirrored} -830 -110 0 0 0.2 0.2 {}
T {as MN2, mirrored} -830 10 0 0 0.2 0.2 {}
T {estimate: 6 um to the gates of
MP5 and MP6 and the restore
stacks at 0.27 fF/um} -700 -60 0 0 0.2 0.2 {}
T {differential detectors} -410 -660 0 0 0.3 0.3 {}
T {SETB falls only when OUT exceeds OUTB by an NMOS threshold,
so the common-mode dip of the amplifier and a metastable
amplifier leave DOUT and DONE alone.} -410 -620 0 0 0.2 0.2 {}
T {lifts SETB back to 90% within
0.16 ns of P falling at ss_cold, so
DONE falls in time for the next
access after a write} -410 -250 0 1 0.2 0.2 {}
T {as MP5} 120 -210 0 0 0.2 0.2 {}
T {estimate: 6 um in the
cell at 0.27 fF/um} -320 -10 0 0 0.2 0.2 {}
T {estimate: as CW3} 20 -10 0 1 0.2 0.2 {}
T {discharges SETB into OUTB,
and wins against MP5
while P is still rising} -410 20 0 1 0.2 0.2 {}
T {as MN7} 120 50 0 0 0.2 0.2 {}
T {estimate: 5 um from
the core's OUT pin
at 0.27 fF/um} -450 190 0 1 0.2 0.2 {}
T {estimate: 5 um from the
core's OUTB pin at 0.27 fF/um.
Keep it equal to CW1, since
1 fF of imbalance moves the
offset by about 12 mV.} 140 190 0 0 0.2 0.2 {}
T {data latch} 380 -660 0 0 0.3 0.3 {}
T {resets the latch
through DB} 380 -260 0 1 0.2 0.2 {}
T {as MP9} 600 -300 0 0 0.2 0.2 {}
T {minimum width,
long to cut leakage} 820 -300 0 0 0.2 0.2 {}
T {sets DOUT, with its wire and the
10 fF register input, 0.52 ns after
OUTB crosses VDDP/2 at ss_cold,
and is long to cut leakage} 1180 -310 0 0 0.2 0.2 {}
T {estimate: 3 um
at 0.27 fF/um} 480 -60 0 1 0.2 0.2 {}
T {holds DB low} 570 -25 0 1 0.2 0.2 {}
T {opens while RESETB is low} 530 50 0 1 0.2 0.2 {}
T {with MN10, pulls DOUT low
0.59 ns after OUT crosses
VDDP/2 at ss_cold} 1030 -60 0 0 0.2 0.2 {}
T {opens while SETB is low,
so MP7 never fights MN9} 1070 90 0 0 0.2 0.2 {}
T {estimate: 20 um to the
sequencer and 5 um to
the column's DOUT pin
at 0.27 fF/um} 1260 -55 0 0 0.2 0.2 {}
T {done} 1600 -660 0 0 0.3 0.3 {}
T {in series with MP12 or MP13, drives
about 25 fF of sequencer input,
and is long to cut leakage} 2000 -395 0 0 0.2 0.2 {}
T {DONE 0.64 ns after SAE
at ss_cold with the
sequencer's load and wire} 1620 -250 0 1 0.2 0.2 {}
T {as MP12} 2180 -250 0 0 0.2 0.2 {}
T {pulls DONE low with a 0.17 ns
edge once SETB and RESETB are
restored, which the sequencer's
reset recovery needs} 1620 -60 0 1 0.2 0.2 {}
T {as MN13} 1620 60 0 1 0.2 0.2 {}
T {holds DONE low
in power-down} 2120 -45 0 0 0.2 0.2 {}
T {estimate: 20 um to the
sequencer at 0.27 fF/um} 2280 -65 0 0 0.2 0.2 {}
N -2370 -440 1900 -440 {lab=VDD}
N -2370 300 2060 300 {lab=VSS}
N -2150 -440 -2150 -210 {lab=VDD}
N -2150 -150 -2150 -110 {lab=PGB}
N -2150 -110 -2150 -70 {lab=PGB}
N -2150 -10 -2150 300 {lab=VSS}
N -2190 -180 -2190 -110 {lab=PGOOD}
N -2190 -110 -2190 -40 {lab=PGOOD}
N -2290 -110 -2190 -110 {lab=PGOOD}
N -2150 -110 -1990 -110 {lab=PGB}
N -1990 -110 -1910 -110 {lab=PGB}
N -1150 -440 -1150 -370 {lab=VDD}
N -1150 -310 -1150 -280 {lab=PA}
N -1350 -280 -1150 -280 {lab=PA}
N -1150 -280 -950 -280 {lab=PA}
N -1350 -280 -1350 -250 {lab=PA}
N -950 -280 -950 -250 {lab=PA}
N -1350 -190 -1350 -150 {lab=P}
N -1350 -150 -1350 -110 {lab=P}
N -950 -190 -950 -150 {lab=P}
N -950 -150 -950 -110 {lab=P}
N -1350 -150 -1150 -150 {lab=P}
N -1150 -150 -950 -150 {lab=P}
N -1150 -150 -1150 -110 {lab=P}
N -1150 -50 -1150 300 {lab=VSS}
N -1350 -50 -1350 10 {lab=PN1}
N -950 -50 -950 10 {lab=PN2}
N -1350 70 -1350 300 {lab=VSS}
N -950 70 -950 300 {lab=VSS}
N -950 -150 -690 -150 {lab=P}
N -690 -150 -390 -150 {lab=P}
N -350 -440 -350 -180 {lab=VDD}
N 50 -440 50 -180 {lab=VDD}
N -350 -120 -350 -90 {lab=SETB}
N -350 -90 -350 70 {lab=SETB}
N 50 -120 50 -90 {lab=RESETB}
N 50 -90 50 70 {lab=RESETB}
N -350 -90 -290 -90 {lab=SETB}
N -290 -90 -230 -90 {lab=SETB}
N 50 -90 -10 -90 {lab=RESETB}
N -10 -90 -70 -90 {lab=RESETB}
N -530 100 -480 100 {lab=OUT}
N -480 100 -390 100 {lab=OUT}
N -390 100 -390 210 {lab=OUT}
N -390 210 50 210 {lab=OUT}
N 50 210 50 130 {lab=OUT}
N -350 130 -350 180 {lab=OUTB}
N -350 180 90 180 {lab=OUTB}
N 90 180 90 100 {lab=OUTB}
N 90 100 180 100 {lab=OUTB}
N 180 100 230 100 {lab=OUTB}
N 460 -440 460 -230 {lab=VDD}
N 660 -440 660 -230 {lab=VDD}
N 940 -440 940 -230 {lab=VDD}
N 1140 -440 1140 -230 {lab=VDD}
N 460 -170 460 -140 {lab=DB}
N 460 -140 560 -140 {lab=DB}
N 560 -140 660 -140 {lab=DB}
N 660 -170 660 -140 {lab=DB}
N 660 -140 660 -110 {lab=DB}
N 660 -110 660 -70 {lab=DB}
N 1140 -170 1140 -140 {lab=DOUT}
N 940 -140 1140 -140 {lab=DOUT}
N 940 -170 940 -140 {lab=DOUT}
N 940 -140 940 -90 {lab=DOUT}
N 940 -90 940 -70 {lab=DOUT}
N 700 -200 700 -90 {lab=DOUT}
N 700 -90 700 -40 {lab=DOUT}
N 900 -200 900 -110 {lab=DB}
N 900 -110 900 -40 {lab=DB}
N 660 -110 900 -110 {lab=DB}
N 700 -90 940 -90 {lab=DOUT}
N 660 -10 660 30 {lab=K2}
N 940 -10 940 30 {lab=K1}
N 660 90 660 300 {lab=VSS}
N 940 90 940 300 {lab=VSS}
N 1140 -140 1280 -140 {lab=DOUT}
N 1280 -140 1400 -140 {lab=DOUT}
N 1900 -440 1900 -370 {lab=VDD}
N 1900 -310 1900 -280 {lab=DP}
N 1740 -280 1900 -280 {lab=DP}
N 1900 -280 2060 -280 {lab=DP}
N 1740 -280 1740 -250 {lab=DP}
N 2060 -280 2060 -250 {lab=DP}
N 1740 -190 1740 -150 {lab=DONE}
N 1740 -150 1740 -110 {lab=DONE}
N 2060 -190 2060 -150 {lab=DONE}
N 2060 -150 2060 -110 {lab=DONE}
N 1740 -150 2060 -150 {lab=DONE}
N 1700 -220 1700 -150 {lab=SETB}
N 1700 -150 1700 -80 {lab=SETB}
N 1640 -150 1700 -150 {lab=SETB}
N 1740 -50 1740 10 {lab=DN}
N 1740 70 1740 300 {lab=VSS}
N 2060 -50 2060 300 {lab=VSS}
N 2060 -150 2300 -150 {lab=DONE}
N 2300 -150 2400 -150 {lab=DONE}
C {iopin.sym} -530 100 0 1 {name=p1 lab=OUT}
C {iopin.sym} 230 100 0 0 {name=p2 lab=OUTB}
C {iopin.sym} -2290 -110 0 1 {name=p3 lab=PGOOD}
C {iopin.sym} 1400 -140 0 0 {name=p4 lab=DOUT}
C {iopin.sym} 2400 -150 0 0 {name=p5 lab=DONE}
C {iopin.sym} -2370 -440 0 1 {name=p6 lab=VDD}
C {iopin.sym} -2370 300 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -2170 -180 0 0 {name=MP1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2150 -180 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -2170 -40 0 0 {name=MN1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2150 -40 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -1910 -110 0 1 {name=l10 lab=PGB}
C {devices/capa.sym} -1990 -80 0 0 {name=CW6 m=1 value=2.2f}
C {lab_pin.sym} -1990 -50 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1170 -340 0 0 {name=MP2 w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1150 -340 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -1190 -340 0 0 {name=l13 lab=PGB}
C {lab_pin.sym} -950 -280 0 1 {name=l14 lab=PA}
C {sg13g2_pr/sg13_lv_pmos.sym} -1370 -220 0 0 {name=MP3 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1350 -220 0 1 {name=l15 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -930 -220 0 1 {name=MP4 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -950 -220 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} -1390 -220 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} -910 -220 0 1 {name=l18 lab=OUTB}
C {lab_pin.sym} -1350 -150 0 0 {name=l19 lab=P}
C {sg13g2_pr/sg13_lv_nmos.sym} -1170 -80 0 0 {name=MN6 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1150 -80 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} -1190 -80 0 0 {name=l21 lab=PGB}
C {sg13g2_pr/sg13_lv_nmos.sym} -1370 -80 0 0 {name=MN2 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1350 -80 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1370 40 0 0 {name=MN3 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1350 40 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -930 -80 0 1 {name=MN4 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -950 -80 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -930 40 0 1 {name=MN5 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -950 40 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} -1390 -80 0 0 {name=l26 lab=OUT}
C {lab_pin.sym} -1390 40 0 0 {name=l27 lab=OUTB}
C {lab_pin.sym} -910 -80 0 1 {name=l28 lab=OUTB}
C {lab_pin.sym} -910 40 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} -1350 -20 0 1 {name=l30 lab=PN1}
C {lab_pin.sym} -950 -20 0 0 {name=l31 lab=PN2}
C {devices/capa.sym} -690 -120 0 0 {name=CW5 m=1 value=1.6f}
C {lab_pin.sym} -690 -90 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -370 -150 0 0 {name=MP5 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -350 -150 0 1 {name=l33 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 -150 0 1 {name=MP6 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 50 -150 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 90 -150 0 1 {name=l35 lab=P}
C {lab_pin.sym} -230 -90 0 1 {name=l36 lab=SETB}
C {lab_pin.sym} -70 -90 0 0 {name=l37 lab=RESETB}
C {devices/capa.sym} -290 -60 0 0 {name=CW3 m=1 value=1.6f}
C {lab_pin.sym} -290 -30 0 1 {name=l38 lab=VSS}
C {devices/capa.sym} -10 -60 0 0 {name=CW4 m=1 value=1.6f}
C {lab_pin.sym} -10 -30 0 0 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -370 100 0 0 {name=MN7 w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -350 100 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 70 100 0 1 {name=MN8 w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 50 100 0 0 {name=l41 lab=VSS}
C {devices/capa.sym} -480 130 0 0 {name=CW1 m=1 value=1.4f}
C {lab_pin.sym} -480 160 0 0 {name=l42 lab=VSS}
C {devices/capa.sym} 180 130 0 0 {name=CW2 m=1 value=1.4f}
C {lab_pin.sym} 180 160 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -200 0 0 {name=MP8 w=0.4u l=0.2u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 -200 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 420 -200 0 0 {name=l45 lab=RESETB}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -200 0 1 {name=MP10 w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 -200 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -200 0 0 {name=MP9 w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 -200 0 1 {name=l47 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -200 0 1 {name=MP7 w=1.2u l=0.2u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 -200 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 1180 -200 0 1 {name=l49 lab=SETB}
C {lab_pin.sym} 460 -140 0 0 {name=l50 lab=DB}
C {devices/capa.sym} 560 -110 0 0 {name=CW7 m=1 value=0.8f}
C {lab_pin.sym} 560 -80 0 0 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -40 0 1 {name=MN11 w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 -40 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 60 0 0 {name=MN12 w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 60 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 620 60 0 0 {name=l54 lab=RESETB}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -40 0 0 {name=MN9 w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 -40 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 60 0 1 {name=MN10 w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 60 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 980 60 0 1 {name=l57 lab=SETB}
C {lab_pin.sym} 660 10 0 0 {name=l58 lab=K2}
C {lab_pin.sym} 940 10 0 1 {name=l59 lab=K1}
C {devices/capa.sym} 1280 -110 0 0 {name=CW9 m=1 value=6.8f}
C {lab_pin.sym} 1280 -80 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -340 0 0 {name=MP11 w=3.2u l=0.3u ng=1 m=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1900 -340 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1860 -340 0 0 {name=l62 lab=PGB}
C {lab_pin.sym} 2060 -280 0 1 {name=l63 lab=DP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -220 0 0 {name=MP12 w=2.4u l=0.13u ng=1 m=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1740 -220 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -220 0 1 {name=MP13 w=2.4u l=0.13u ng=1 m=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2060 -220 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 2100 -220 0 1 {name=l66 lab=RESETB}
C {lab_pin.sym} 1640 -150 0 0 {name=l67 lab=SETB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -80 0 0 {name=MN13 w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1740 -80 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 40 0 0 {name=MN14 w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1740 40 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1700 40 0 0 {name=l70 lab=RESETB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -80 0 1 {name=MN15 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2060 -80 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2100 -80 0 1 {name=l72 lab=PGB}
C {lab_pin.sym} 1740 -20 0 1 {name=l73 lab=DN}
C {devices/capa.sym} 2300 -120 0 0 {name=CW8 m=1 value=5.4f}
C {lab_pin.sym} 2300 -90 0 1 {name=l74 lab=VSS}
