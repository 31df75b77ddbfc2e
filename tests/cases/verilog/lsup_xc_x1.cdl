* ports of lsup_xc_x1 for the Verilog writer's tests

.SUBCKT lsup_xc_x1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
.ENDS
