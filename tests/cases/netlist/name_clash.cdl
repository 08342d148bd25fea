.SUBCKT ub_reused Y A B VDD VSS
MN0 Y A net1 VSS sg13_lv_nmos w=740n l=130n
MN0 net1 B VSS VSS sg13_lv_nmos w=740n l=130n
.ENDS

.SUBCKT ub_node_first Y A B VDD VSS
MN0 Y A MN1 VSS sg13_lv_nmos w=740n l=130n
MN1 MN1 B VSS VSS sg13_lv_nmos w=740n l=130n
.ENDS

.SUBCKT ub_device_first Y A B VDD VSS
MN1 net1 B VSS VSS sg13_lv_nmos w=740n l=130n
MN0 Y A MN1 VSS sg13_lv_nmos w=740n l=130n
.ENDS

.SUBCKT ub_port Y MN0 VDD VSS
MN0 Y Y VSS VSS sg13_lv_nmos w=740n l=130n
.ENDS
