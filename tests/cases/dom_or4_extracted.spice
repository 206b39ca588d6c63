* DOM_OR4 in the form that signoff extract writes, made up for the tests of the stale-netlist check
.subckt DOM_OR4 A B C D CLK Y VDD VSS
X0 Y x VDD VDD sg13_lv_pmos ad=0.3p pd=2.5u as=0.3p ps=2.5u w=1.35u l=0.13u pre_layout=0
X1 f CLK VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X2 x C f VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X3 VSS x Y VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X4 VDD VSS k VDD sg13_lv_pmos ad=0.16p pd=1.34u as=13.5f ps=0.33u w=0.15u l=0.145u pre_layout=0
X5 f B x VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X6 x CLK VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X7 x Y f VSS sg13_lv_nmos ad=0.1p pd=1.34u as=0.17p ps=1.41u w=0.15u l=0.13u pre_layout=0
X8 k Y x VDD sg13_lv_pmos ad=13.5f pd=0.33u as=0.1p ps=1.34u w=0.15u l=0.13u pre_layout=0
X9 x A f VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X10 f D x VSS sg13_lv_nmos ad=0.17p pd=1.41u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Cw0 A B 2.0e-16
Cw1 x VSS 1.0e-15
.ends DOM_OR4
