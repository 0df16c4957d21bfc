* cells_library.spice   three cells for the cells_spice tests

.subckt inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
XP0 Y A VDD VDD sg13_lv_pmos
+ w=1.12u l=130n
.ends

.subckt buf_1 X A VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos w=740n l=130n
XP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=130n
XN1 X n1 VSS VSS sg13_lv_nmos w=740n l=130n
XP1 X n1 VDD VDD sg13_lv_pmos w=1.12u l=130n
.ends

* no devices
.subckt fill_1 VDD VSS
.ends
