* variant clocked: clocked-inverter write from dn and D, C-element on x1 and x3, no keeper
.subckt skordel_dicelatch_1 D LOAD Q VDD VSS
XMP1 x1 x4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP2 x2 x1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP3 x3 x2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP4 x4 x3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN1 x1 x2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 x2 x3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN3 x3 x4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN4 x4 x1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNLB lb LOAD VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMPLB lb LOAD VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMNDN dn D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPDN dn D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNA1 n1 dn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB1 x1 LOAD n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPA1 p1 dn VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMPB1 x1 lb p1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMNA3 n3 dn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB3 x3 LOAD n3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPA3 p3 dn VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMPB3 x3 lb p3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMNA2 n2 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB2 x2 LOAD n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPA2 p2 D VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMPB2 x2 lb p2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMNA4 n4 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB4 x4 LOAD n4 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPA4 p4 D VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMPB4 x4 lb p4 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMNC1 c2 x3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMNC2 cn x1 c2 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMPC1 c1 x3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMPC2 cn x1 c1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMNQ Q cn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPQ Q cn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
