* amp, extracted by Magic
.subckt amp in out bias vdd vss
X0 out in tail vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X1 tail in out vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 out in tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X3 tail bias vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=2u pre_layout=0
X4 tail bias vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=3u l=2u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=1p pd=6u as=0 ps=0 w=2u l=2u pre_layout=0
X6 out out vdd vdd sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=1u pre_layout=0
X7 nz out cap_cmim l=10u w=10u
Cw0 out vss 1.5e-15
Cw1 tail vss 2.5e-16
.ends amp
