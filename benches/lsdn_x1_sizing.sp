lsdn_x1 sizing, schematic netlist, one corner per run
* run from a folder holding the kit's ngspice .spiceinit and lsdn_x1.spice, with PDK=ihp-sg13g2
* lsdn_x1.spice is cells/lsdn_x1.cdl with its M lines written as X lines
* corner: the two .lib sections, vdd, vddh and .temp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include lsdn_x1.spice
.param vdd=1.2 vddh=3.3 cl=50f ahigh=0
.temp 25

vdd vdd 0 {vdd}
* vddh only sets A's swing; the cell has no VDDH port
vddh vddh 0 {vddh}
vin a 0 dc {ahigh*vddh} pulse(0 {vddh} 1n 100p 100p 4.9n 10n)
x1 a x vdd 0 lsdn_x1
cl x 0 {cl}

.control
set num_threads=1

* static VDD current, A low then A high
op
let ivdd_a_low = -i(vdd)
print ivdd_a_low
alterparam ahigh=1
reset
op
let ivdd_a_high = -i(vdd)
print ivdd_a_high
alterparam ahigh=0
reset

* one period, A rises at 1 ns and falls at 6 ns
tran 10p 11n 0 10p
let amid = v(vddh)[0]/2
let xmid = v(vdd)[0]/2
meas tran tplh trig v(a) val=$&amid rise=1 targ v(x) val=$&xmid rise=1
meas tran tphl trig v(a) val=$&amid fall=1 targ v(x) val=$&xmid fall=1
meas tran x_high find v(x) at=5.9n
meas tran x_low find v(x) at=10.9n
let delay_rise = tplh*1e9
let delay_fall = tphl*1e9
print delay_rise delay_fall
quit
.endc
.end
