* Six-transistor bit cell
.subckt hs_bitcell BL BLB WL VDDA VSS

* access
XMA1 BL WL Q VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; 60 uA read current at tt, half the pull-down width
XMA2 BLB WL QB VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; as XMA1

* pull-down
XMN1 Q QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; twice the access width, read noise margin 223 mV and read bump 0.16 V at fs_hot
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; as XMN1

* pull-up
XMP1 Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, weaker than the access device; a bit line below 0.22 V writes at sf_cold
XMP2 QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XMP1
.ends
