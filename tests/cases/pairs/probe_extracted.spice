* pairs_probe, extracted: devices renumbered, sources and drains as the extractor orders them
.subckt pairs_probe VSS
X0 VSS g1 x1 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 x2 g2 VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 VSS g3 x3 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X3 x4 g4 VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
Cw0 x1 VSS 1.2e-17
Cw1 x3 VSS 1.1e-17
.ends
