* isolation OR stand-in with known answers, X = A | !EN; each input flips a switch within a few
* millivolts of half VDD, and X is pulled towards its level through 10k to VDD or 20k to VSS
.subckt or_probe A EN X VDD VSS
ca A VSS 2f
cen EN VSS 3f
ba a_on VSS v = 0.5 * (1 + tanh((v(A, VSS) - v(VDD, VSS) / 2) / 1m))
ben en_on VSS v = 0.5 * (1 + tanh((v(EN, VSS) - v(VDD, VSS) / 2) / 1m))
bx level VSS v = v(VDD, VSS) * (1 - (1 - v(a_on, VSS)) * v(en_on, VSS))
b0 VDD X i = max(v(level, VSS) - v(X, VSS), 0) / 10k
b1 X VSS i = max(v(X, VSS) - v(level, VSS), 0) / 20k
.ends
