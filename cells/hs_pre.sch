v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit-line precharge} -120 -200 0 0 0.5 0.5 {}
T {precharge} -20 -120 0 0 0.3 0.3 {}
T {equalize} 80 230 0 0 0.3 0.3 {}
N -120 -80 20 -80 {lab=VDDP}
N 20 -80 280 -80 {lab=VDDP}
N 20 -80 20 -30 {lab=VDDP}
N 280 -80 280 -30 {lab=VDDP}
N -120 0 -20 0 {lab=PREB}
N -60 -40 -60 0 {lab=PREB}
N -60 -40 200 -40 {lab=PREB}
N 200 -40 200 0 {lab=PREB}
N 200 0 240 0 {lab=PREB}
N 20 30 20 80 {lab=BL}
N 20 80 160 80 {lab=BL}
N 160 80 160 110 {lab=BL}
N 20 80 20 280 {lab=BL}
N 280 30 280 200 {lab=BLB}
N 160 170 160 200 {lab=BLB}
N 160 200 280 200 {lab=BLB}
N 280 200 280 280 {lab=BLB}
N -120 140 120 140 {lab=EQB}
C {iopin.sym} -120 -80 0 1 {name=p1 lab=VDDP}
C {iopin.sym} -120 0 0 1 {name=p2 lab=PREB}
C {iopin.sym} -120 140 0 1 {name=p3 lab=EQB}
C {iopin.sym} 20 280 1 0 {name=p4 lab=BL}
C {iopin.sym} 280 280 1 0 {name=p5 lab=BLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 0 0 1 {name=p6 lab=VDDP}
T {recharges 12 fF of bit line plus an amplifier
latch node from 0 V within 1.3 ns at ss_cold} -180 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP2 w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 0 0 1 {name=p7 lab=VDDP}
T {as MP1} 320 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 140 0 0 {name=MP3 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 160 140 0 1 {name=p8 lab=VDDP}
T {leaves BL-BLB under 0.3 mV 1.3 ns
after a read at ss_cold} 80 250 0 0 0.2 0.2 {}
