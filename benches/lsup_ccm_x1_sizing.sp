lsup_ccm_x1 sizing, schematic netlist, one corner per run
* run from a folder holding the kit's ngspice .spiceinit and lsup_ccm_x1.spice, with PDK=ihp-sg13g2
* lsup_ccm_x1.spice is cells/lsup_ccm_x1.cdl (or benches/lsup_ccm_x1_two_diode.cdl) with its M lines written as X lines
* corner: the two .lib sections, vdd, vddh and .temp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include lsup_ccm_x1.spice
.param vdd=1.2 vddh=3.3 cl=50f ahigh=0
.temp 25

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vin a 0 dc {ahigh*vdd} pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
x1 a x vdd vddh 0 lsup_ccm_x1
cl x 0 {cl}

.control
set num_threads=1

* static currents and levels, A low then A high
op
let ivddh_a_low = -i(vddh)
let ivdd_a_low = -i(vdd)
print ivddh_a_low ivdd_a_low
print v(x1.n1) v(x1.n2) v(x1.n3) v(x1.n4) v(x1.n5) v(x1.n6) v(x)
alterparam ahigh=1
reset
op
let ivddh_a_high = -i(vddh)
let ivdd_a_high = -i(vdd)
print ivddh_a_high ivdd_a_high
print v(x1.n1) v(x1.n2) v(x1.n3) v(x1.n4) v(x1.n5) v(x1.n6) v(x)
alterparam ahigh=0
reset

* one period, A rises at 1 ns and falls at 6 ns
tran 10p 11n 0 10p
let amid = v(vdd)[0]/2
let xmid = v(vddh)[0]/2
meas tran tplh trig v(a) val=$&amid rise=1 targ v(x) val=$&xmid rise=1
meas tran tphl trig v(a) val=$&amid fall=1 targ v(x) val=$&xmid fall=1
let delay_rise = tplh*1e9
let delay_fall = tphl*1e9
print delay_rise
print delay_fall

* waveforms of the period for the stress figures
set wr_singlescale
set wr_vecnames
wrdata lsup_ccm_x1_period.txt v(a) v(x) v(x1.n1) v(x1.n2) v(x1.n3) v(x1.n4) v(x1.n5) v(x1.n6)

* energy per cycle in pJ, the window holds one rising and one falling edge
meas tran qvddh integ i(vddh) from=0.5n to=10.5n
meas tran qvdd integ i(vdd) from=0.5n to=10.5n
let energy_vddh = -qvddh*v(vddh)[0]*1e12
let energy_vdd = -qvdd*v(vdd)[0]*1e12
print energy_vddh energy_vdd

* node levels 0.1 ns before the end of each half period, for the stress figures
foreach node x1.n1 x1.n2 x1.n3 x1.n4 x1.n5 x1.n6 x
  meas tran a_high_{$node} find v($node) at=5.9n
  meas tran a_low_{$node} find v($node) at=10.9n
  meas tran peak_{$node} max v($node) from=1n to=11n
  meas tran dip_{$node} min v($node) from=1n to=11n
end

* toggle check at 400 MHz: 20 cycles, worst X level in each half period from A's 50 % crossing
let vhigh = v(vdd)[0]
alter @vin[pulse] = [ 0 $&vhigh 1n 100p 100p 1.15n 2.5n ]
tran 10p 52.3n 0 10p
let k = 0
let worst_high = 100
let worst_low = -100
while k < 20
  let t0 = 1.05n + k*2.5n
  let t1 = t0 + 1.25n
  let t2 = t1 + 1.25n
  meas tran hi max v(x) from=$&t0 to=$&t1
  meas tran lo min v(x) from=$&t1 to=$&t2
  if hi < worst_high
    let worst_high = hi
  end
  if lo > worst_low
    let worst_low = lo
  end
  let k = k + 1
end
let toggle_high = worst_high/v(vddh)[0]
let toggle_low = worst_low/v(vddh)[0]
print toggle_high toggle_low
quit
.endc
.end
