AROX channel insertion loss at 800 MHz
* ==============================================================================
* channel.sp : DQ victim insertion loss, 40 ohm reference
* ==============================================================================

* Both ends are referred to 40 ohm, so with a 1 V source behind 40 ohm the
* loss is -20 log10(2 |v(far_v)|). Both neighbours are terminated in 40 ohm.

.include ../bench_models/channel.spice

* ------------------------------------------------------------------------------
* Source, channel and terminations
* ------------------------------------------------------------------------------

Vsource  source  0       dc 0 ac 1
Rsource  source  near_v  40
Rnear_a  near_a  0       40
Rnear_b  near_b  0       40
Xchannel near_a near_v near_b far_a far_v far_b CHANNEL_DQ3
Rfar_a   far_a   0       40
Rfar_v   far_v   0       40
Rfar_b   far_b   0       40

* ------------------------------------------------------------------------------
* Loss at 800 MHz
* ------------------------------------------------------------------------------

* The sweep has a point at exactly 800 MHz (index 80), which is read directly.
* A .meas here would print a second name = number line and could keep an old
* value on failure.
.control
set num_threads=1
ac lin 161 0 1.6e9
let gain = 2 * mag(v(far_v))
let step = real(frequency[80]) - 800e6
if abs(step) < 1
  if gain[80] > 0
    let loss = -20 * log10(gain[80])
    echo "loss_db = $&loss"
  else
    echo "ERROR: no transfer at 800 MHz"
  end
else
  echo "ERROR: the sweep has no point at 800 MHz"
end
.endc

.end
