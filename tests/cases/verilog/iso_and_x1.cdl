* ports of iso_and_x1 for the Verilog writer's tests

.SUBCKT iso_and_x1 A EN X VDD VSS
*.PININFO A:I EN:I X:O VDD:B VSS:B
.ENDS
