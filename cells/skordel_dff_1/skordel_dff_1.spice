* skordel_dff_1: rising-edge flip-flop, the unhardened reference
.subckt skordel_dff_1 D CLK Q VDD VSS

* clock: cn is CLK inverted, cp follows CLK
XMNC1 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMPC1 cn CLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMNC2 cp cn VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMPC2 cp cn VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* master: m takes D inverted while CLK is low; mb drives it back while CLK is high
XMNM1 a1 D VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMNM2 m cn a1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMPM1 b1 D VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMPM2 m cp b1 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMNM3 a2 mb VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMNM4 m cp a2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMPM3 b2 mb VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMPM4 m cn b2 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMNM5 mb m VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMPM5 mb m VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* slave: s takes m inverted while CLK is high; sb drives it back while CLK is low
* The slave takes m, not mb. While cn and cp overlap at an edge, both clocked inverters conduct through
* devices of one kind only, and a change that gets through the master turns that kind off in the slave.
XMNS1 a3 m VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMNS2 s cp a3 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMPS1 b3 m VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMPS2 s cn b3 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMNS3 a4 sb VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMNS4 s cn a4 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMPS3 b4 sb VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMPS4 s cp b4 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMNS5 sb s VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMPS5 sb s VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* output
XMNQ Q sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPQ Q sb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
