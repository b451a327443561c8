* variant sharedinput: one input inverter for both D drivers, C-element on x1 and x3, no keeper
.subckt skordel_dicelatch_1 D LOAD Q VDD VSS
XMP1 x1 x4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP2 x2 x1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP3 x3 x2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP4 x4 x3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN1 x1 x2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 x2 x3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN3 x3 x4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN4 x4 x1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMT1 x1 LOAD w1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMT2 x2 LOAD w2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMT3 x3 LOAD w3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMT4 x4 LOAD w4 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNDN dn D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPDN dn D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNW1 w1 dn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPW1 w1 dn VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMNW3 w3 dn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPW3 w3 dn VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMNW2 w2 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPW2 w2 D VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMNW4 w4 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPW4 w4 D VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMNC1 c2 x3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMNC2 cn x1 c2 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMPC1 c1 x3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMPC2 cn x1 c1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMNQ Q cn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPQ Q cn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
