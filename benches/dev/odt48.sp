* ==============================================================================
* odt48.sp : termination resistance at the pad levels
* ==============================================================================

.include ../../../corners/tt.spice
.include ../../../xschem/odt48.spice

Vq   vddq 0 {vdd}
Vpad pad  0 {0.415 * vdd}
Xodt pad vddq odt48

.csparam vdd_now = {vdd}

.control
set num_threads=1

* resistance from the low pad level (34/82 VDD, about 20 mA) up to VDD - 0.1 V
dc Vpad 0.7 1.7 0.05
let rodt = (vdd_now - v(pad)) / (-i(Vq))
let rodt_min = vecmin(rodt)
let rodt_max = vecmax(rodt)
let iodt_max_ma = vecmax(-i(Vq)) * 1e3
print rodt_min rodt_max iodt_max_ma

* at the low level of a 34 ohm driver
op
let rodt_low = (vdd_now - v(pad)) / (-i(Vq))
let iodt_low_ma = -i(Vq) * 1e3
print rodt_low iodt_low_ma
.endc
.end
