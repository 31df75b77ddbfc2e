* stand-in for lsup_ccm_x1 with a known answer: X is switched to VDDH through 10k while A is above
* half of VDD and to VSS through 20k otherwise, 3.3G of leakage from VDDH, inner nodes held at VSS
.subckt lsup_ccm_x1 A X VDD VDDH VSS
b0 VDDH X i = v(A, VSS) > v(VDD, VSS) / 2 ? v(VDDH, X) / 10k : 0
b1 X VSS i = v(A, VSS) > v(VDD, VSS) / 2 ? 0 : v(X, VSS) / 20k
rleak VDDH VSS 3.3g
r1 n1 VSS 1meg
r2 n2 VSS 1meg
r3 n3 VSS 1meg
r4 n4 VSS 1meg
r5 n5 VSS 1meg
r6 n6 VSS 1meg
.ends
