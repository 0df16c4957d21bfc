* fold_open_finger.spice   the middle finger's gate on a net of its own
.subckt pair G D S VSS
X0 D G S VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X1 S a_12_40# D VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X2 D G S VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
Cw0 D G 2.5e-15
.ends pair
