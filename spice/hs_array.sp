* Bit-line column of 16 cells
.subckt hs_array BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS

* cells
XC0 BL BLB WL0 VDDA VSS hs_bitcell
XC1 BL BLB WL1 VDDA VSS hs_bitcell
XC2 BL BLB WL2 VDDA VSS hs_bitcell
XC3 BL BLB WL3 VDDA VSS hs_bitcell
XC4 BL BLB WL4 VDDA VSS hs_bitcell
XC5 BL BLB WL5 VDDA VSS hs_bitcell
XC6 BL BLB WL6 VDDA VSS hs_bitcell
XC7 BL BLB WL7 VDDA VSS hs_bitcell
XC8 BL BLB WL8 VDDA VSS hs_bitcell
XC9 BL BLB WL9 VDDA VSS hs_bitcell
XC10 BL BLB WL10 VDDA VSS hs_bitcell
XC11 BL BLB WL11 VDDA VSS hs_bitcell
XC12 BL BLB WL12 VDDA VSS hs_bitcell
XC13 BL BLB WL13 VDDA VSS hs_bitcell
XC14 BL BLB WL14 VDDA VSS hs_bitcell
XC15 BL BLB WL15 VDDA VSS hs_bitcell

* bit-line wire
CBL BL VSS 6.4f ; estimate: 32 um of Metal2 over 16 cells at 0.2 fF/um
CBLB BLB VSS 6.4f ; estimate: as CBL

* word-line loads
* Each word line also drives the access gates of the 15 other columns of the bank (8 fF, from 0.53 fF a cell at tt) and 56 um of wire (11 fF).
CWL0 WL0 VSS 19f ; estimate: other columns and wire
CWL1 WL1 VSS 19f ; estimate: other columns and wire
CWL2 WL2 VSS 19f ; estimate: other columns and wire
CWL3 WL3 VSS 19f ; estimate: other columns and wire
CWL4 WL4 VSS 19f ; estimate: other columns and wire
CWL5 WL5 VSS 19f ; estimate: other columns and wire
CWL6 WL6 VSS 19f ; estimate: other columns and wire
CWL7 WL7 VSS 19f ; estimate: other columns and wire
CWL8 WL8 VSS 19f ; estimate: other columns and wire
CWL9 WL9 VSS 19f ; estimate: other columns and wire
CWL10 WL10 VSS 19f ; estimate: other columns and wire
CWL11 WL11 VSS 19f ; estimate: other columns and wire
CWL12 WL12 VSS 19f ; estimate: other columns and wire
CWL13 WL13 VSS 19f ; estimate: other columns and wire
CWL14 WL14 VSS 19f ; estimate: other columns and wire
CWL15 WL15 VSS 19f ; estimate: other columns and wire
.ends hs_array
