* bosun_column: sixteen cells, precharge switch and write driver on one bit-line pair

.subckt bosun_column
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N HOLD WEN WD VPC BL VDD VSS

* cells, row 0 nearest the periphery
xcell0 RWL0 WWL0 BL BLB VDD VSS bosun_cell
xcell1 RWL1 WWL1 BL BLB VDD VSS bosun_cell
xcell2 RWL2 WWL2 BL BLB VDD VSS bosun_cell
xcell3 RWL3 WWL3 BL BLB VDD VSS bosun_cell
xcell4 RWL4 WWL4 BL BLB VDD VSS bosun_cell
xcell5 RWL5 WWL5 BL BLB VDD VSS bosun_cell
xcell6 RWL6 WWL6 BL BLB VDD VSS bosun_cell
xcell7 RWL7 WWL7 BL BLB VDD VSS bosun_cell
xcell8 RWL8 WWL8 BL BLB VDD VSS bosun_cell
xcell9 RWL9 WWL9 BL BLB VDD VSS bosun_cell
xcell10 RWL10 WWL10 BL BLB VDD VSS bosun_cell
xcell11 RWL11 WWL11 BL BLB VDD VSS bosun_cell
xcell12 RWL12 WWL12 BL BLB VDD VSS bosun_cell
xcell13 RWL13 WWL13 BL BLB VDD VSS bosun_cell
xcell14 RWL14 WWL14 BL BLB VDD VSS bosun_cell
xcell15 RWL15 WWL15 BL BLB VDD VSS bosun_cell

* periphery at the foot of the column
xprecharge PRE_N HOLD VPC BL VDD bosun_precharge_switch
xwrite WEN WD BL BLB VDD VSS bosun_write_driver

.ends bosun_column
