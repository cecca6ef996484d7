* hatch-sense read column
.subckt hs_col VDD VDDA VSS CLK PD CS WE DIN TM TSAE TEN TSIDE TSTEP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DOUT READY VR1 VR2 VF VS VDDP
Xanalog VDD VDDA VSS PD DIN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DOUT DONE PGOOD PREB EQB SAE WEN TRIM0 TRIM1 TRIM2 TRIM3 VR1 VR2 VF VS VDDP hs_analog
Xseq CLK PD PGOOD CS WE DOUT DONE TM TSAE TEN TSIDE TSTEP PREB EQB SAE WEN TRIM0 TRIM1 TRIM2 TRIM3 READY VDDP VSS hs_seq

* wire estimates between the sequencer, the core and the pins, at 0.27 fF/um
CSAE SAE VSS 5.4f ; estimate: 20 um from the sequencer to the core
CPREB PREB VSS 5.4f ; estimate: as CSAE
CEQB EQB VSS 5.4f ; estimate: as CSAE
CCLK CLK VSS 2.7f ; estimate: 10 um from the pin to the sequencer
CCS CS VSS 2.7f ; estimate: as CCLK
CWE WE VSS 2.7f ; estimate: as CCLK
CTM TM VSS 2.7f ; estimate: as CCLK
CPD PD VSS 2.7f ; estimate: 10 um branch of PD to the sequencer
CREADY READY VSS 2.7f ; estimate: 10 um from the sequencer to the pin
.ends
