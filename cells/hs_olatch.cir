* Output latch
.subckt hs_olatch OUT OUTB PGOOD DOUT DONE VDD VSS

* input enable
XMP1 PGB PGOOD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
XMN1 PGB PGOOD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum

* detector restore
* P is low while OUT and OUTB are both high or PGOOD is low. The stacks are mirrored so that OUT and OUTB see the same load.
XMP2 PA PGB VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long to cut leakage in power-down
XMP3 P OUT PA VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; releases the restore once an input falls
XMP4 P OUTB PA VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XMP3
XMN2 P OUT PN1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; restores the detectors once both inputs are high, wide enough that DONE falls 0.56 ns after precharge starts at ss_cold
XMN3 PN1 OUTB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; as XMN2
XMN4 P OUTB PN2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; as XMN2, mirrored
XMN5 PN2 OUT VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; as XMN2, mirrored
XMN6 P PGB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, holds the detectors off in power-down

* differential detectors
* SB falls only when OUT exceeds OUTB by an NMOS threshold, so the common-mode dip of the amplifier and a metastable amplifier leave DOUT and DONE alone.
XMN7 SB OUT OUTB VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; discharges SB into OUTB, and wins against XMP5 while P is still rising
XMN8 RB OUTB OUT VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; as XMN7
XMP5 SB P VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; lifts SB back within 0.1 ns at ss_cold, so DONE falls in time for the next access after a write
XMP6 RB P VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XMP5

* data latch
XMP7 DOUT SB VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; sets 10 fF of DOUT 0.25 ns after OUTB falls at ss_cold; long to cut leakage
XMP8 DB RB VDD VDD sg13_lv_pmos w=0.4u l=0.2u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; resets the latch through DB
XMP9 DOUT DB VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum width, long to cut leakage
XMP10 DB DOUT VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XMP9
XMN9 DOUT DB K1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; with XMN10, pulls 10 fF of DOUT low 0.29 ns after OUT falls at ss_cold
XMN10 K1 SB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; opens while SB is low, so XMP7 never fights XMN9
XMN11 DB DOUT K2 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; holds DB low
XMN12 K2 RB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; opens while RB is low

* done
XMP11 DP PGB VDD VDD sg13_lv_pmos w=3.2u l=0.3u ng=1 m=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; in series with XMP12 or XMP13, drives about 25 fF of sequencer input; long to cut leakage
XMP12 DONE SB DP VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; DONE 0.42 ns after SAE at ss_cold with the sequencer's load
XMP13 DONE RB DP VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; as XMP12
XMN13 DONE SB DN VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; pulls DONE low with a 0.16 ns edge once SB and RB are restored, which the sequencer's reset recovery needs
XMN14 DN RB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XMN13
XMN15 DONE PGB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, holds DONE low in power-down
.ends
