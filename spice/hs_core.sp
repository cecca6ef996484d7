* Sense-amplifier core
.subckt hs_core BL BLB PREB EQB SAE VF VS OUT OUTB VDDP VSS
XPRE BL BLB PREB EQB VDDP hs_pre
XSA BL BLB SAE VF VS OUT OUTB VDDP VSS hs_sa
.ends
