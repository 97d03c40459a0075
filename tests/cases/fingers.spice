.subckt power_core vin vss top g1a g1b topb
X1 top g1a vin vin sg13_hv_pmos ad=1p pd=10u as=2p ps=20u w=10u l=0.4u pre_layout=0
Cw0 top vss 1f
X2 vin g1a top vin sg13_hv_pmos ad=2p pd=20u as=1p ps=10u w=10u l=0.4u pre_layout=0
X3 top g1a vin vin sg13_hv_pmos ad=3p pd=30u as=4p ps=40u w=10u l=0.4u pre_layout=0
X4 topb g1b vin vin sg13_hv_pmos ad=1p pd=10u as=1p ps=10u w=10u l=0.4u pre_layout=0
X5 topb g1b vin vin sg13_hv_pmos ad=1p pd=10u as=1p ps=10u w=10u l=0.5u pre_layout=0
Cw1 g1a vss 2f
.ends power_core
