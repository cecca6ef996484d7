* hatch-sense column analog blocks
.subckt hs_analog VDD VDDA VSS PD DIN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DOUT DONE PGOOD PREB EQB SAE WEN TRIM0 TRIM1 TRIM2 TRIM3 VR1 VR2 VF VS VDDP

* power switch
Xswitch PD VDDP PGOOD VDD VSS hs_pswitch

* references and trim
Xladder VR1 VR2 PD VDD VSS hs_ladder
Xtrim VR1 VR2 TRIM0 TRIM1 TRIM2 TRIM3 VF VS VDD VSS hs_trim

* bit line, amplifier and output
Xarray BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS hs_array
Xcore BL BLB PREB EQB SAE VF VS OUT OUTB VDDP VSS hs_core
Xwrite BL BLB DIN WEN VDDP VSS hs_wdrv
Xlatch OUT OUTB PGOOD DOUT DONE VDD VSS hs_olatch
.ends
