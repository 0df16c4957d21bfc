* fold_copies.spice   the same three fingers as three copies of one finger
.subckt pair G D S VSS
XM1 D G S VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=3
.ends
