* hatch-sense read column
.subckt hs_col VDD VDDA VSS CLK PD CS WE DIN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DOUT READY VR1 VR2 VF VS VDDP
Xanalog VDD VDDA VSS PD DIN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DOUT DONE PGOOD PREB EQB SAE WEN TRIM0 TRIM1 TRIM2 TRIM3 VR1 VR2 VF VS VDDP hs_analog
Xseq CLK PD PGOOD CS WE DOUT DONE PREB EQB SAE WEN TRIM0 TRIM1 TRIM2 TRIM3 READY VDDP VSS hs_seq
.ends
