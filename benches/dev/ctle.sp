* ==============================================================================
* ctle.sp : CTLE response, common mode and limit with its own bias and VREF
* ==============================================================================

.include ../../../corners/tt.spice
.include ../../../xschem/odt48.spice
.include ../../../xschem/vref_gen.spice
.include ../../../xschem/bias_gen.spice
.include ../../../xschem/ctle.spice

* ------------------------------------------------------------------------------
* Supplies, one for each block to read its current
* ------------------------------------------------------------------------------

Vctle  vdd_ctle 0 {vdd}
Vvref  vddq_vref 0 {vdd}
Vbias  vdd_bias 0 {vdd}
Vodt   vddq     0 {vdd}
Vss    vss      0 0
Vpd    pd       0 0
Vcal   cal      0 0

Xbias vdd_bias vss pd nbias_ctle nbias_sum nbias_dqs d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 bias_gen
Xvref vddq_vref vss pd vref vref_gen
Xodt  pad vddq odt48
Xctle vdd_ctle vss vddq pad vref cal pd nbias_ctle outp outn ctle

* thr_dac reference diodes on the bias outputs
.subckt dac_diode a vss
XM1 a a vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends
Xdac0 d0 vss dac_diode
Xdac1 d1 vss dac_diode
Xdac2 d2 vss dac_diode
Xdac3 d3 vss dac_diode
Xdac4 d4 vss dac_diode
Xdac5 d5 vss dac_diode
Xdac6 d6 vss dac_diode
Xdac7 d7 vss dac_diode
Xdac8 d8 vss dac_diode
Xdac9 d9 vss dac_diode

* ------------------------------------------------------------------------------
* DRAM driver: 34 ohm to a rail-to-rail PRBS7, 60 ps edges
* ------------------------------------------------------------------------------

* The DC level is trimmed in .control to put the pad at vref
Vdrv drv 0 dc {0.4976 * vdd} ac 1 pwl(
+ 0.0000n {vdd} 2.5950n {vdd} 2.6550n 0 3.2200n 0 3.2800n {vdd} 4.4700n {vdd} 4.5300n 0 5.0950n 0
+ 5.1550n {vdd} 5.7200n {vdd} 5.7800n 0 6.3450n 0 6.4050n {vdd} 7.5950n {vdd} 7.6550n 0 8.2200n 0
+ 8.2800n {vdd} 10.7200n {vdd} 10.7800n 0 11.3450n 0 11.4050n {vdd} 12.5950n {vdd} 12.6550n 0 14.4700n 0
+ 14.5300n {vdd} 15.7200n {vdd} 15.7800n 0 16.3450n 0 16.4050n {vdd} 16.9700n {vdd} 17.0300n 0 18.2200n 0
+ 18.2800n {vdd} 18.8450n {vdd} 18.9050n 0 19.4700n 0 19.5300n {vdd} 21.3450n {vdd} 21.4050n 0 21.9700n 0
+ 22.0300n {vdd} 23.8450n {vdd} 23.9050n 0 25.0950n 0 25.1550n {vdd} 26.3450n {vdd} 26.4050n 0 27.5950n 0
+ 27.6550n {vdd} 28.2200n {vdd} 28.2800n 0 28.8450n 0 28.9050n {vdd} 29.4700n {vdd} 29.5300n 0 30.0950n 0
+ 30.1550n {vdd} 30.7200n {vdd} 30.7800n 0 31.3450n 0 31.4050n {vdd} 35.7200n {vdd} 35.7800n 0 39.4700n 0
+ 39.5300n {vdd} 40.0950n {vdd} 40.1550n 0 43.2200n 0 43.2800n {vdd} 44.4700n {vdd} 44.5300n 0 46.9700n 0
+ 47.0300n {vdd} 47.5950n {vdd} 47.6550n 0 48.2200n 0 48.2800n {vdd} 48.8450n {vdd} 48.9050n 0 50.7200n 0
+ 50.7800n {vdd} 53.2200n {vdd} 53.2800n 0 54.4700n 0 54.5300n {vdd} 55.0950n {vdd} 55.1550n 0 56.9700n 0
+ 57.0300n {vdd} 57.5950n {vdd} 57.6550n 0 58.2200n 0 58.2800n {vdd} 59.4700n {vdd} 59.5300n 0 60.7200n 0
+ 60.7800n {vdd} 62.5950n {vdd} 62.6550n 0 63.2200n 0 63.2800n {vdd} 63.8450n {vdd} 63.9050n 0 64.4700n 0
+ 64.5300n {vdd} 65.0950n {vdd} 65.1550n 0 66.3450n 0 66.4050n {vdd} 69.4700n {vdd} 69.5300n 0 70.0950n 0
+ 70.1550n {vdd} 70.7200n {vdd} 70.7800n 0 73.2200n 0 73.2800n {vdd} 75.0950n {vdd} 75.1550n 0 76.9700n 0
+ 77.0300n {vdd} 77.5950n {vdd} 77.6550n 0 78.8450n 0 78.9050n {vdd} 79.4700n {vdd} 79.5300n 0 80.7200n 0
+ 80.7800n {vdd} 81.9700n {vdd} 82.0300n 0 82.5950n 0 82.6550n {vdd} 83.8450n {vdd} 83.9050n 0 84.4700n 0
+ 84.5300n {vdd} 85.0950n {vdd} 85.1550n 0 85.7200n 0 85.7800n {vdd} 86.9700n {vdd} 87.0300n 0 87.5950n 0
+ 87.6550n {vdd} )
Rdrv drv pad 34
Cpad pad 0 200f

* ------------------------------------------------------------------------------
* Loads: ten summer inputs and the wire to them on each output
* ------------------------------------------------------------------------------

Csump outp 0 100f
Csumn outn 0 100f
* estimated wire
Cwp   outp 0 30f
* estimated wire
Cwn   outn 0 30f

* Gear, and a 5 ps step limit in the tran line, because the default 2 ps step
* stalls on a PWL breakpoint of the pad edges
.option method=gear
.csparam vdd_now = {vdd}

.control
set num_threads=1

* operating point, with the driver level moved so that the pad sits at vref
op
let rodt = (vdd_now - v(pad)) / (-i(Vodt))
let vdrv_balanced = v(vref) - (vdd_now - v(vref)) * 34 / rodt
alter Vdrv dc = vdrv_balanced
op
let cm = (v(outp) + v(outn)) / 2
let offset_mv = (v(outp) - v(outn)) * 1e3
let vref = v(vref)
let vref_ratio = v(vref) / vdd_now
let ictle_ua = -i(Vctle) * 1e6
let ivref_ua = -i(Vvref) * 1e6
let ibias_ua = -i(Vbias) * 1e6
let vpad = v(pad)
print cm offset_mv vref vref_ratio vpad ictle_ua ivref_ua ibias_ua

* PRBS7 at 1.6 Gb/s, after 10 ns of settling
tran 1p 90n 0 5p
let vod = v(outp) - v(outn)
let settled = time gt 10n
let vod_max_mv = vecmax(vod * settled) * 1e3
let vod_min_mv = vecmin(vod * settled) * 1e3
print vod_max_mv vod_min_mv
wrdata tran.txt v(pad) v(vref) v(outp) v(outn)

* small-signal response from (pad - vref) to (outp - outn)
ac dec 50 1e6 2e10
let gain = mag((v(outp) - v(outn)) / (v(pad) - v(vref)))
let gain_db = db(gain)
let dc_gain_db = gain_db[0]
let peak_gain_db = vecmax(gain_db)
let at_peak = gain_db eq peak_gain_db
let peak_mhz = vecmax(at_peak * real(frequency)) / 1e6
print dc_gain_db peak_gain_db peak_mhz
set dc_gain = "$&dc_gain_db"
wrdata ac.txt gain_db

ac lin 1 800e6 800e6
let gain_800_db = db(mag((v(outp) - v(outn)) / (v(pad) - v(vref))))
let peaking_800_db = gain_800_db - $dc_gain
print gain_800_db peaking_800_db

* cal asserted with the pad low: the gate sits at vref
alter Vdrv dc = 0
op
let vod_pad_low_mv = (v(outp) - v(outn)) * 1e3
print vod_pad_low_mv
alter Vcal dc = vdd_now
op
let vod_cal_mv = (v(outp) - v(outn)) * 1e3
print vod_cal_mv
.endc
.end
