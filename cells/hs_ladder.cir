* Step reference ladder
.subckt hs_ladder VR1 VR2 PD VDD VSS
* power-down switches
XMP1 TOP PD VDD VDD sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 130 Ohm, and its 1.6 mV drop is part of both steps and is counted in XR1
XMN1 BOT PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; narrow for 0.5 nA off at ff_hot, and its 2.5 kOhm only trims the current
* idle keeper
XMP3 TOP PDB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; holds the idle ladder at VDD, which cuts VR1 settling at ss_cold from 4.7 ns to 2.2 ns while the bottom switch still sets the leakage
* enable inverter
XMP2 PDB PD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum for leakage
XMN2 PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum for leakage
* ladder
XR1 TOP VR2 VSS rppd w=1u l=5.01u b=0 m=1 ; VDD to VR2 drop about 18 mV at tt, which the steps bench bisects to step N on the extracted core
XR2 VR2 VR1 VSS rppd w=1u l=6.95u b=0 m=1 ; VDD to VR1 drop about 40.5 mV at tt, which the steps bench bisects to step M on the extracted core
XR3 VR1 MID1 VSS rppd w=0.5u l=45.9u b=0 m=1 ; four equal segments make 96.5 kOhm end to end, 14.5 uW at tt
XR4 MID1 MID2 VSS rppd w=0.5u l=45.9u b=0 m=1 ; same as XR3
XR5 MID2 MID3 VSS rppd w=0.5u l=45.9u b=0 m=1 ; same as XR3
XR6 MID3 BOT VSS rppd w=0.5u l=45.9u b=0 m=1 ; same as XR3
.ends
