* variant keeper: the first drawn latch, C-element on x2 and x4 with a long-channel keeper
.subckt skordel_dicelatch_1 D LOAD Q VDD VSS

* storage loop: MPi pulls xi up from x(i-1), MNi pulls it down from x(i+1)
XMP1 x1 x4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP2 x2 x1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP3 x3 x2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP4 x4 x3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN1 x1 x2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 x2 x3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN3 x3 x4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN4 x4 x1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* pass devices, each from its own driver
XMT1 x1 LOAD w1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMT2 x2 LOAD w2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMT3 x3 LOAD w3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMT4 x4 LOAD w4 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* write drivers: x1 and x3 take D, x2 and x4 its complement
XMNDN dn D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMPDN dn D VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
XMNW1 w1 dn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPW1 w1 dn VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMNDM dm D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMPDM dm D VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
XMNW3 w3 dm VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPW3 w3 dm VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMNW2 w2 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPW2 w2 D VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMNW4 w4 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPW4 w4 D VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* C-element on x2 and x4: cn follows D while x2 and x4 agree
XMNC1 c2 x4 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMNC2 cn x2 c2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMPC1 c1 x4 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMPC2 cn x2 c1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* keeper: ck = !cn, with a long-channel feedback that holds cn while x2 and x4 differ
XMNK ck cn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMPK ck cn VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMNF cn ck VSS VSS sg13_lv_nmos w=0.42u l=2.0u ng=1 m=1
XMPF cn ck VDD VDD sg13_lv_pmos w=0.84u l=2.0u ng=1 m=1

* output
XMNQ Q ck VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPQ Q ck VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
