or_probe EN->X when !A, slew 0.1 ns, load 50 fF, typ_1p2V_3p3V_25C
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include or_probe.spice
.temp 25

vvdd vdd 0 1.2
vside_a side_a 0 0
vin in 0 pwl(0 0 5e-10 0 6.66667e-10 1.2 5.06667e-08 1.2 5.08333e-08 0)
x0 side_a in out vdd 0 or_probe
cload out 0 5e-14

.meas tran d1 trig v(in) val=0.6 td=0 rise=1 targ v(out) val=0.6 td=5e-10 fall=1
.meas tran d2 trig v(in) val=0.6 td=0 fall=1 targ v(out) val=0.6 td=5.06667e-08 rise=1
.meas tran s1 trig v(out) val=0.96 td=5e-10 fall=1 targ v(out) val=0.24 td=5e-10 fall=1
.meas tran s2 trig v(out) val=0.24 td=5.06667e-08 rise=1 targ v(out) val=0.96 td=5.06667e-08 rise=1
.meas tran v0 find v(out) at=5e-10
.meas tran v1 find v(out) at=5.06667e-08
.meas tran v2 find v(out) at=1.00833e-07
.meas tran qin1 integ i(vin) from=5e-10 to=5.06667e-08
.meas tran q1_vdd integ i(vvdd) from=5e-10 to=5.06667e-08
.meas tran qin2 integ i(vin) from=5.06667e-08 to=1.00833e-07
.meas tran q2_vdd integ i(vvdd) from=5.06667e-08 to=1.00833e-07

.control
set num_threads=1
tran 1e-11 1.00833e-07 0 1e-11
quit
.endc
.end
