v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power switch for VDDP} 0 -400 0 0 0.5 0.5 {}
T {power-down buffer} 0 -200 0 0 0.3 0.3 {}
T {minimum width, long to cut leakage
while PD is high} 110 -20 0 0 0.2 0.2 {}
T {estimate: 15 um from the column's
PD pin at 0.27 fF/um} -420 230 0 0 0.2 0.2 {}
T {estimate: 6 um at 0.27 fF/um} 240 230 0 0 0.2 0.2 {}
T {turns the header off and the clamp on
in about 0.3 ns} 710 -20 0 0 0.2 0.2 {}
T {PD to header on in 0.53 ns at ss_cold,
and kept narrow because it leaks
in power-down} 640 250 0 0 0.2 0.2 {}
T {estimate: 25 um along the 18 um header to
the clamp and the output gate at 0.27 fF/um} 1000 330 0 0 0.2 0.2 {}
T {header} 1200 -220 0 0 0.3 0.3 {}
T {one device at L of 0.3 um gives the most
drive for its off current, 250 Ohm at ff_hot
for about 6 nA, and keeps VDDP within 50 mV
of VDD with the decap} 1300 -160 0 0 0.2 0.2 {}
T {clamp} 1200 290 0 0 0.3 0.3 {}
T {holds VDDP at VSS, twice the first
width for the larger decap} 1300 140 0 0 0.2 0.2 {}
T {decap} 1600 -120 0 0 0.3 0.3 {}
T {VDDP carries no wire estimate, because its straps
add well under 1% to the 6 pF decap} 1600 -60 0 0 0.2 0.2 {}
T {as C1} 1700 220 0 0 0.2 0.2 {}
T {as C1} 1820 220 0 0 0.2 0.2 {}
T {as C1} 1940 220 0 0 0.2 0.2 {}
T {as C1} 2060 220 0 0 0.2 0.2 {}
T {as C1} 2180 220 0 0 0.2 0.2 {}
T {as C1} 2300 220 0 0 0.2 0.2 {}
T {as C1} 2420 220 0 0 0.2 0.2 {}
T {as C1} 2540 220 0 0 0.2 0.2 {}
T {as C1} 2660 220 0 0 0.2 0.2 {}
T {0.6 pF, one tenth of the 6 pF that carries the charge
of each clock edge and precharge} 1560 270 0 0 0.2 0.2 {}
T {good detector} 3000 -330 0 0 0.3 0.3 {}
T {MN5 against MN7 sets the rising threshold at 81 to 87% of VDD.
The falling threshold cannot exceed VDD less a PMOS threshold,
so it lands at 39 to 56%.} 3000 -280 0 0 0.2 0.2 {}
T {Schmitt pull-up, wide to raise
the falling threshold} 3030 -20 0 0 0.2 0.2 {}
T {as MP5} 3150 130 0 0 0.2 0.2 {}
T {Schmitt pull-down} 3080 250 0 0 0.2 0.2 {}
T {weak, sets the rising
threshold against MN7} 3060 360 0 0 0.2 0.2 {}
T {opens the pull-down
while PD is high} 3020 480 0 0 0.2 0.2 {}
T {weak feedback, raises the
falling threshold} 3600 10 0 0 0.2 0.2 {}
T {feedback, strong against MN5} 3600 300 0 0 0.2 0.2 {}
T {resets the detector while PD is high, so
every wake waits for the rising threshold} 3900 -60 0 0 0.2 0.2 {}
T {estimate: 4 um at 0.27 fF/um} 4120 330 0 0 0.2 0.2 {}
T {output gate} 4400 -200 0 0 0.3 0.3 {}
T {with MP10, drives about 20 fF of reset
inputs, and long to cut leakage} 4600 -40 0 0 0.2 0.2 {}
T {as MP9} 4600 100 0 0 0.2 0.2 {}
T {drops PGOOD when
VDDP sags} 4400 340 0 0 0.2 0.2 {}
T {forces PGOOD low
while PD is high} 4640 340 0 0 0.2 0.2 {}
T {estimate: 10 um to the output latch and
20 um to the sequencer at 0.27 fF/um} 4900 330 0 0 0.2 0.2 {}
N 20 -30 20 -60 {lab=VDD}
N 20 190 20 220 {lab=VSS}
N -400 80 -240 80 {lab=PD}
N -240 80 -20 80 {lab=PD}
N -20 0 -20 80 {lab=PD}
N -20 80 -20 160 {lab=PD}
N -240 80 -240 110 {lab=PD}
N -240 170 -240 200 {lab=VSS}
N 20 30 20 80 {lab=PDB}
N 20 80 20 130 {lab=PDB}
N 20 80 300 80 {lab=PDB}
N 300 80 460 80 {lab=PDB}
N 460 80 580 80 {lab=PDB}
N 460 80 460 110 {lab=PDB}
N 300 80 300 110 {lab=PDB}
N 300 170 300 200 {lab=VSS}
N 620 -30 620 -60 {lab=VDD}
N 620 190 620 220 {lab=VSS}
N 580 0 580 80 {lab=PDB}
N 580 80 580 160 {lab=PDB}
N 620 30 620 80 {lab=PDH}
N 620 80 620 130 {lab=PDH}
N 620 80 1000 80 {lab=PDH}
N 1000 80 1100 80 {lab=PDH}
N 1100 80 1180 80 {lab=PDH}
N 1100 80 1100 110 {lab=PDH}
N 1000 80 1000 110 {lab=PDH}
N 1000 170 1000 200 {lab=VSS}
N 1220 -30 1220 -60 {lab=VDD}
N 1220 190 1220 220 {lab=VSS}
N 1180 0 1180 80 {lab=PDH}
N 1180 80 1180 160 {lab=PDH}
N 1220 30 1220 80 {lab=VDDP}
N 1220 80 1220 130 {lab=VDDP}
N 1600 80 1600 110 {lab=VDDP}
N 1600 170 1600 200 {lab=VSS}
N 1720 80 1720 110 {lab=VDDP}
N 1720 170 1720 200 {lab=VSS}
N 1600 200 1720 200 {lab=VSS}
N 1840 80 1840 110 {lab=VDDP}
N 1840 170 1840 200 {lab=VSS}
N 1720 200 1840 200 {lab=VSS}
N 1960 80 1960 110 {lab=VDDP}
N 1960 170 1960 200 {lab=VSS}
N 1840 200 1960 200 {lab=VSS}
N 2080 80 2080 110 {lab=VDDP}
N 2080 170 2080 200 {lab=VSS}
N 1960 200 2080 200 {lab=VSS}
N 2200 80 2200 110 {lab=VDDP}
N 2200 170 2200 200 {lab=VSS}
N 2080 200 2200 200 {lab=VSS}
N 2320 80 2320 110 {lab=VDDP}
N 2320 170 2320 200 {lab=VSS}
N 2200 200 2320 200 {lab=VSS}
N 2440 80 2440 110 {lab=VDDP}
N 2440 170 2440 200 {lab=VSS}
N 2320 200 2440 200 {lab=VSS}
N 2560 80 2560 110 {lab=VDDP}
N 2560 170 2560 200 {lab=VSS}
N 2440 200 2560 200 {lab=VSS}
N 2680 80 2680 110 {lab=VDDP}
N 2680 170 2680 200 {lab=VSS}
N 2560 200 2680 200 {lab=VSS}
N 1220 80 1600 80 {lab=VDDP}
N 1600 80 1720 80 {lab=VDDP}
N 1720 80 1840 80 {lab=VDDP}
N 1840 80 1960 80 {lab=VDDP}
N 1960 80 2080 80 {lab=VDDP}
N 2080 80 2200 80 {lab=VDDP}
N 2200 80 2320 80 {lab=VDDP}
N 2320 80 2440 80 {lab=VDDP}
N 2440 80 2560 80 {lab=VDDP}
N 2560 80 2680 80 {lab=VDDP}
N 2680 80 2900 80 {lab=VDDP}
N 2900 80 3280 80 {lab=VDDP}
N 2900 80 2900 0 {lab=VDDP}
N 3320 -30 3320 -60 {lab=VDD}
N 3320 510 3320 540 {lab=VSS}
N 3280 0 3280 80 {lab=VDDP}
N 3280 80 3280 120 {lab=VDDP}
N 3280 120 3280 240 {lab=VDDP}
N 3280 240 3280 360 {lab=VDDP}
N 3320 30 3320 60 {lab=SP}
N 3320 60 3320 90 {lab=SP}
N 3320 150 3320 180 {lab=Y}
N 3320 180 3320 210 {lab=Y}
N 3320 270 3320 300 {lab=SN}
N 3320 300 3320 330 {lab=SN}
N 3320 390 3320 420 {lab=SM}
N 3320 420 3320 450 {lab=SM}
N 3320 60 3520 60 {lab=SP}
N 3520 120 3520 150 {lab=VSS}
N 3320 300 3520 300 {lab=SN}
N 3520 240 3520 210 {lab=VDD}
N 3480 90 3440 90 {lab=Y}
N 3440 90 3440 180 {lab=Y}
N 3440 180 3440 270 {lab=Y}
N 3440 270 3480 270 {lab=Y}
N 4020 90 4020 60 {lab=VDD}
N 4020 150 4020 180 {lab=Y}
N 3320 180 3440 180 {lab=Y}
N 3440 180 4020 180 {lab=Y}
N 4020 180 4200 180 {lab=Y}
N 4200 180 4400 180 {lab=Y}
N 4200 180 4200 210 {lab=Y}
N 4200 270 4200 300 {lab=VSS}
N 4520 -30 4520 -60 {lab=VDD}
N 4520 270 4520 300 {lab=VSS}
N 4720 270 4720 300 {lab=VSS}
N 4480 0 4400 0 {lab=Y}
N 4400 0 4400 180 {lab=Y}
N 4400 180 4400 240 {lab=Y}
N 4400 240 4480 240 {lab=Y}
N 4520 30 4520 60 {lab=GP}
N 4520 60 4520 90 {lab=GP}
N 4520 150 4520 180 {lab=PGOOD}
N 4520 180 4520 210 {lab=PGOOD}
N 4520 180 4720 180 {lab=PGOOD}
N 4720 180 4720 210 {lab=PGOOD}
N 4720 180 5000 180 {lab=PGOOD}
N 5000 180 5100 180 {lab=PGOOD}
N 5000 180 5000 210 {lab=PGOOD}
N 5000 270 5000 300 {lab=VSS}
C {iopin.sym} -400 80 0 1 {name=p1 lab=PD}
C {iopin.sym} 2900 0 3 0 {name=p2 lab=VDDP}
C {iopin.sym} 5100 180 0 0 {name=p3 lab=PGOOD}
C {iopin.sym} -400 -240 0 1 {name=p4 lab=VDD}
C {iopin.sym} -400 -200 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/capa.sym} -240 140 0 0 {name=CW1 m=1 value=4.1f}
C {devices/capa.sym} 300 140 0 0 {name=CW2 m=1 value=1.6f}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MN2 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/capa.sym} 1000 140 0 0 {name=CW3 m=1 value=6.8f}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP3 w=18u l=0.3u ng=1 m=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MN3 w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1600 140 0 0 {name=C1 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1720 140 0 0 {name=C2 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1840 140 0 0 {name=C3 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1960 140 0 0 {name=C4 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2080 140 0 0 {name=C5 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2200 140 0 0 {name=C6 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2320 140 0 0 {name=C7 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2440 140 0 0 {name=C8 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2560 140 0 0 {name=C9 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2680 140 0 0 {name=C10 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=MP5 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 120 0 0 {name=MP6 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 240 0 0 {name=MN4 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 360 0 0 {name=MN5 w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 480 0 0 {name=MN6 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 90 2 1 {name=MP7 w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 270 2 1 {name=MN7 w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 120 0 0 {name=MP8 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/capa.sym} 4200 240 0 0 {name=CW4 m=1 value=1.1f}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=MP9 w=0.8u l=0.2u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 120 0 0 {name=MP10 w=0.8u l=0.2u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 240 0 0 {name=MN8 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 240 0 0 {name=MN9 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/capa.sym} 5000 240 0 0 {name=CW5 m=1 value=8.1f}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -240 200 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 460 110 0 1 {name=l6 lab=PDB}
C {lab_pin.sym} 300 200 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 -60 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 620 220 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 620 160 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1100 110 0 1 {name=l12 lab=PDH}
C {lab_pin.sym} 1000 200 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1220 -60 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 220 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1220 160 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1600 200 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 3320 -60 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 3320 0 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 3320 120 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 3320 240 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 3320 360 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 3320 480 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 3320 540 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 3280 480 0 0 {name=l26 lab=PDB}
C {lab_pin.sym} 3320 420 0 1 {name=l27 lab=SM}
C {lab_pin.sym} 3520 60 0 1 {name=l28 lab=SP}
C {lab_pin.sym} 3520 150 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 3520 90 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 3520 300 0 1 {name=l31 lab=SN}
C {lab_pin.sym} 3520 210 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 3520 270 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 4020 60 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 4020 120 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 3980 120 0 0 {name=l36 lab=PDB}
C {lab_pin.sym} 4200 300 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 4520 -60 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 4520 0 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 4520 120 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 4520 240 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 4520 300 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 4720 240 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 4720 300 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 4400 0 0 0 {name=l45 lab=Y}
C {lab_pin.sym} 4520 60 0 1 {name=l46 lab=GP}
C {lab_pin.sym} 4480 120 0 0 {name=l47 lab=PDH}
C {lab_pin.sym} 4680 240 0 0 {name=l48 lab=PDH}
C {lab_pin.sym} 5000 300 0 0 {name=l49 lab=VSS}
