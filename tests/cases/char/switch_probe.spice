* level-up stand-in with known answers; every node follows a target set by a switch that flips
* within a few millivolts of half VDD on A, and each is pulled only towards its target
* X: towards VDDH through 10k while A is high, towards VSS through 20k while it is low
* m: 10f charged from VDDH on a rising X; k: 20f charged from VDD on a falling X
* leakage: 1 uA from VDDH always, 1 uA from VDD while A is high
.subckt switch_probe A X VDD VDDH VSS
cin A VSS 2f
bsw sw VSS v = 0.5 * (1 + tanh((v(A, VSS) - v(VDD, VSS) / 2) / 1m))
b0 VDDH X i = max(v(sw, VSS) * v(VDDH, VSS) - v(X, VSS), 0) / 10k
b1 X VSS i = max(v(X, VSS) - v(sw, VSS) * v(VDDH, VSS), 0) / 20k
b2 VDDH m i = max(v(sw, VSS) * v(VDDH, VSS) - v(m, VSS), 0) / 10k
b3 m VSS i = max(v(m, VSS) - v(sw, VSS) * v(VDDH, VSS), 0) / 10k
cm m VSS 10f
b4 VDD k i = max((1 - v(sw, VSS)) * v(VDD, VSS) - v(k, VSS), 0) / 10k
b5 k VSS i = max(v(k, VSS) - (1 - v(sw, VSS)) * v(VDD, VSS), 0) / 10k
ck k VSS 20f
rleak VDDH VSS 3.3meg
b6 VDD VSS i = v(sw, VSS) * v(VDD, VSS) / 1.2meg
.ends
