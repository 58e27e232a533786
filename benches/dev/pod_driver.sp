AROX pod_driver output resistance and pad edge
* ==============================================================================
* pod_driver.sp : driver pull-up, pull-down and pad edge, hand-run
* ==============================================================================

* Written for tt. Replace tt.spice by ss.spice or ff.spice for the other corners.
.include /work/main/build/corners/tt.spice
.include /work/main/build/xschem/pod_driver.spice
.include /work/main/bench_models/channel.spice

Vddq vddq 0 {vdd}

* ------------------------------------------------------------------------------
* Output resistance, pad held at VDDQ/2
* ------------------------------------------------------------------------------

Vhold  hold 0 0
Rhold  hold hold_in 50
Xhold  vddq 0 hold_in held pod_driver
Vheld  held 0 {0.5*vdd}

* ------------------------------------------------------------------------------
* Edge at the pad into the channel, 48 ohm to VDDQ at the far end
* ------------------------------------------------------------------------------

Vdata  data 0 pwl(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0)
Rdata  data data_in 50
Xdrive vddq 0 data_in pad pod_driver
Rquiet_a vddq near_a 34
Rquiet_b vddq near_b 34
Xchannel near_a pad near_b far_a far_v far_b CHANNEL_DQ3
Rodt_a vddq far_a 48
Rodt_v vddq far_v 48
Rodt_b vddq far_b 48

.control
set num_threads=1

* pull-down with the input low, pull-up with it high
op
let supply = v(vddq)
let pull_down_ohm = -v(held) / i(vheld)
echo "pull_down_ohm = $&pull_down_ohm"
alter vhold dc = $&supply
op
let pull_up_ohm = (v(vddq) - v(held)) / i(vheld)
echo "pull_up_ohm = $&pull_up_ohm"

* The incident step is read 400 ps after the pad passes the middle of its
* swing, before the far-end reflection returns, and the edge is 20-80 % of
* that step.
alter vhold dc = 0
tran 1p 10n 0 2p
meas tran low_level find v(pad) at=1.9n
meas tran high_level find v(pad) at=5.9n
let middle = (low_level + high_level) / 2
meas tran rise_middle when v(pad)=$&middle rise=1
meas tran fall_middle when v(pad)=$&middle fall=1
let rise_read = rise_middle + 400p
let fall_read = fall_middle + 400p
meas tran rise_step find v(pad) at=$&rise_read
meas tran fall_step find v(pad) at=$&fall_read
let rise20 = low_level + 0.2 * (rise_step - low_level)
let rise80 = low_level + 0.8 * (rise_step - low_level)
let fall20 = high_level - 0.2 * (high_level - fall_step)
let fall80 = high_level - 0.8 * (high_level - fall_step)
meas tran rise_time trig v(pad) val=$&rise20 rise=1 targ v(pad) val=$&rise80 rise=1
meas tran fall_time trig v(pad) val=$&fall20 fall=1 targ v(pad) val=$&fall80 fall=1
meas tran far_low find v(far_v) at=1.9n
let rise_ps = rise_time * 1e12
let fall_ps = fall_time * 1e12
echo "pad_rise_ps = $&rise_ps"
echo "pad_fall_ps = $&fall_ps"
echo "pad_low_v = $&low_level"
echo "far_low_v = $&far_low"
wrdata pod_driver_edge.txt v(pad) v(far_v)
.endc

.end
