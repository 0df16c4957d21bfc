* fold_schematic.spice   one three-finger device inside a subcircuit
.subckt pair G D S VSS
XA G D S VSS half
.ends

.subckt half GATE DRAIN SOURCE BULK
XM1 DRAIN GATE SOURCE BULK sg13_hv_nmos w=15u l=0.45u ng=3 m=1
.ends
