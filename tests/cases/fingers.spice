* four fingers of one pair device with source and drain swapped between them,
* one finger of its partner, a dummy and wiring capacitors
.subckt pair D1 D2 G1 G2 S VSS
X0 D1 G1 S VSS sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=5u w=2u l=0.3u pre_layout=0
X1 S G1 D1 VSS sg13_lv_nmos ad=0.8p pd=5u as=0.5p ps=3u w=2u l=0.3u pre_layout=0
X2 D1 G1 S VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.3u pre_layout=0
X3 S G1 D1 VSS sg13_lv_nmos ad=0.5p pd=3u
+ as=0.6p ps=4u w=2u l=0.3u pre_layout=0
X4 D2 G2 S VSS sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=5u w=2u l=0.3u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.3u pre_layout=0
Cw0 D1 VSS 1.5e-15
Cw1 D2 VSS 1.4e-15
Cw2 G1 D1 0.3f
.ends pair
