* characterise_buffer: two inverters from D to Q; LOAD reaches only a gate, so Q follows D at every level of LOAD
.subckt characterise_buffer D LOAD Q VDD VSS
XMN1 n D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 n D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 Q n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 Q n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNL spare LOAD VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
