* Trim gate switches
.subckt hs_trim VR1 VR2 TRIM0 TRIM1 TRIM2 TRIM3 VF VS VDD VSS
* TRIM0 inverter
XMP1 TRIM0B TRIM0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, drives one switch gate
XMN1 TRIM0B TRIM0 STACK0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; stacked pull-down cuts the leakage with TRIM0 low
XMN2 STACK0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; same as XMN1
* TRIM1 inverter
XMP2 TRIM1B TRIM1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; same as XMP1
XMN3 TRIM1B TRIM1 STACK1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; same as XMN1
XMN4 STACK1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; same as XMN1
* TRIM2 inverter
XMP3 TRIM2B TRIM2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; same as XMP1
XMN5 TRIM2B TRIM2 STACK2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; same as XMN1
XMN6 STACK2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; same as XMN1
* TRIM3 inverter
XMP4 TRIM3B TRIM3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; same as XMP1
XMN7 TRIM3B TRIM3 STACK3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; same as XMN1
XMN8 STACK3 TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; same as XMN1
* VF switches
* The VDD path is gated by TRIM0 and TRIM1 directly, so that it adds no inverter leakage in power-down. A high TRIM sits a header drop below VDD, which leaves this path weakly on. The few nA it passes move VF by microvolts.
XMP5 VF TRIM0B VR1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; well below the ladder's 2.8 kOhm source, so the ladder sets the settling
XMP6 VF TRIM1B VR2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMP5
XMP7 VF_MID TRIM0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair holds 16 trim gates at VDD against decision kickback
XMP8 VF TRIM1 VF_MID VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as XMP7
* VS switches
XMP9 VS TRIM2B VR1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMP5
XMP10 VS TRIM3B VR2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMP5
XMP11 VS_MID TRIM2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as XMP7
XMP12 VS TRIM3 VS_MID VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as XMP7
.ends
