* fold_garbled.spice   a finger whose source area cannot be read
.subckt pair G D S VSS
X0 D G S VSS sg13_hv_nmos ad=1.7p pd=10.68u as=0.9.5p ps=5.38u w=5u l=0.45u pre_layout=0
X1 S G D VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X2 D G S VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
.ends pair
