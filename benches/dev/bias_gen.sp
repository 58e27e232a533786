* ==============================================================================
* bias_gen.sp : bias_gen currents and power-up start
* ==============================================================================

.include ../../../corners/tt.spice
.include ../../../xschem/bias_gen.spice

* ------------------------------------------------------------------------------
* Supply with a power-up ramp
* ------------------------------------------------------------------------------

.param ramp=2u
Vsupply vsrc 0 pwl(0 0 1u 0 {1u+ramp} {vdd})
Rsupply vsrc vdd 1
Vground vss 0 0
Vpd     pd  0 pwl(0 0 20u 0 20.1u {vdd} 25u {vdd} 25.1u 0)
Vload   vload 0 {vdd}

Xbias vdd vss pd nbias_ctle nbias_sum nbias_dqs d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 bias_gen

* ------------------------------------------------------------------------------
* Loads: thr_dac reference diodes and the mirrors of each consumer
* ------------------------------------------------------------------------------

.subckt dac_diode a vss
XM1 a a vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

Vdac0 d0 r0 0
Xdac0 r0 vss dac_diode
Vdac1 d1 r1 0
Xdac1 r1 vss dac_diode
Vdac2 d2 r2 0
Xdac2 r2 vss dac_diode
Vdac3 d3 r3 0
Xdac3 r3 vss dac_diode
Vdac4 d4 r4 0
Xdac4 r4 vss dac_diode
Vdac5 d5 r5 0
Xdac5 r5 vss dac_diode
Vdac6 d6 r6 0
Xdac6 r6 vss dac_diode
Vdac7 d7 r7 0
Xdac7 r7 vss dac_diode
Vdac8 d8 r8 0
Xdac8 r8 vss dac_diode
Vdac9 d9 r9 0
Xdac9 r9 vss dac_diode

XMctle vload nbias_ctle vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=2 m=2
XMsum  vload nbias_sum  vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=10 m=10
XMdqs  vload nbias_dqs  vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

.save v(vdd) v(nbias_ctle) v(nbias_sum) v(nbias_dqs) v(xbias.x) v(xbias.vset) v(xbias.pg) v(xbias.tail) v(xbias.st) v(xbias.ntail)
.save i(Vsupply) i(Vdac0) i(Vdac1) i(Vdac2) i(Vdac3) i(Vdac4) i(Vdac5) i(Vdac6) i(Vdac7) i(Vdac8) i(Vdac9)
.save @m.xbias.xmnb0.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmnb1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmnb2.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 10n 35u
let last = length(time) - 1

* in power-down, 4.9 us after pd rises
meas tran idd_pd find i(Vsupply) at=24.9u
meas tran idac_pd find i(Vdac0) at=24.9u
let idd_pd_ua = -idd_pd * 1e6
let idac_pd_ua = idac_pd * 1e6

* settled, 10 us after pd falls
let idd_ua = -i(Vsupply)[last] * 1e6
let inbias_ctle_ua = @m.xbias.xmnb0.msky130_fd_pr__nfet_01v8[id][last] * 1e6
let inbias_sum_ua  = @m.xbias.xmnb1.msky130_fd_pr__nfet_01v8[id][last] * 1e6
let inbias_dqs_ua  = @m.xbias.xmnb2.msky130_fd_pr__nfet_01v8[id][last] * 1e6
let idac = vector(10)
let idac[0] = i(Vdac0)[last]
let idac[1] = i(Vdac1)[last]
let idac[2] = i(Vdac2)[last]
let idac[3] = i(Vdac3)[last]
let idac[4] = i(Vdac4)[last]
let idac[5] = i(Vdac5)[last]
let idac[6] = i(Vdac6)[last]
let idac[7] = i(Vdac7)[last]
let idac[8] = i(Vdac8)[last]
let idac[9] = i(Vdac9)[last]
let idac_min_ua = vecmin(idac) * 1e6
let idac_max_ua = vecmax(idac) * 1e6
let vset = v(xbias.vset)[last]
let vx = v(xbias.x)[last]
let vpg = v(xbias.pg)[last]
let vst = v(xbias.st)[last]
print idd_pd_ua idac_pd_ua
print idd_ua inbias_ctle_ua inbias_sum_ua inbias_dqs_ua idac_min_ua idac_max_ua
print vset vx vpg vst
wrdata powerup.txt v(vdd) v(xbias.pg) v(xbias.x) i(Vdac0)
.endc
.end
