* ports of lsdn_x1 for the Verilog writer's tests

.SUBCKT lsdn_x1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
.ENDS
