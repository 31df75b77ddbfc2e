* stand-in for lsup_xc_x1 with a known answer: an ideal level shift into an asymmetric resistor
* (10k while X rises, 20k while it falls) and 3.3G of leakage from VDDH
.subckt lsup_xc_x1 A X VDD VDDH VSS
b0 n VSS v = v(A, VSS) * v(VDDH, VSS) / v(VDD, VSS)
b1 n X i = (v(n) - v(X)) / (v(n) > v(X) ? 10k : 20k)
rleak VDDH VSS 3.3g
.ends
