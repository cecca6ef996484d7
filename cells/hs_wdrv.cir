* Write driver
.subckt hs_wdrv BL BLB DIN WEN VDDP VSS

* data complement
XMP1 DINB DIN VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives one pull-down gate
XMN1 DINB DIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum

* bit-line pull-downs
XMN2 BLB DIN FOOT VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; with XMN4, flips the cell 0.13 ns after the word line at sf_cold; a 0.3 ns word line still writes
XMN3 BL DINB FOOT VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XMN2
XMN4 FOOT WEN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; shared enable under both data devices; 1.7 nA off at ff_hot
.ends
