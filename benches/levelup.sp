* levelup bench: power-up without vddd, late vddd, switching delay and static current
* The sign-off configuration supplies the models, the cells, .param vdd, .param vddd and the temperature.
*
* Sequence (one transient):
*   0..10 us     vdd ramps 0 -> {vdd}; vddd = 0 and i = 0 (vddd absent, R5)
*   10..100 us   vddd still absent: o must stay low throughout (row levelup_powerup, at most 100 mV)
*   100..110 us  vddd ramps 0 -> {vddd} with i = 0: o must stay low (row levelup_vddd_on)
*   120 us       i rises (0.2 ns edge): o follows; 130 us i falls
* Figures:
*   powerup_mv      highest o from 0 to 100 us (vddd absent), mV
*   powerup_end_mv  o at 100 us, mV
*   vddd_on_mv      highest o from 100 to 119.9 us (vddd arriving, i = 0), mV
*   delay_rise_ns   i rising through vddd/2 to o rising through vdd/2, ns
*   delay_fall_ns   i falling through vddd/2 to o falling through vdd/2, ns
*   delay_ns        the larger of the two
*   o_high_mv       vdd - o with i = 1 (at 129 us), mV
*   static_na       largest |mean vdd current| over 4 us with o = 1 (125..129 us) and with o = 0 (135..139 us), nA
*   static_pu_na    |mean vdd current| with vddd absent, latch settled (60..99 us), nA
*   static_vddd_na  largest |mean vddd current| over the same two windows as static_na, nA

* Supplies with real ramps
Vvdd vdd 0 PWL(0 0 10u {vdd})
Vvddd vddd 0 PWL(0 0 100u 0 110u {vddd})
Vvss vss 0 0

* Input: a vddd-level pulse with 0.2 ns edges through 2 kohm, about the output resistance of a small kit
* standard cell (capcode's output) at 1.08 V.
Vin isrc 0 PWL(0 0 120u 0 120.0002u {vddd} 130u {vddd} 130.0002u 0)
Rin isrc i 2k

Xdut i o vddd vdd vss levelup

* Load of o, estimated at 0.5 pF: the select gates of one group in each of the six capacitor banks, i.e.
* the gates of that group's transmission-gate switches plus the input of each bank's vdd inverter that
* makes the complement (about 70 fF a bank for the largest groups), and the wiring across the six banks
* (about 0.1 pF).
Cload o vss 0.5p

.tran 10n 140u

.control
set num_threads=1
run
meas tran vdd_fin find v(vdd) at=139u
meas tran vddd_fin find v(vddd) at=139u
let vdd_half = vdd_fin/2
let vddd_half = vddd_fin/2
meas tran o_pu_max max v(o) from=0 to=100u
meas tran o_pu_end find v(o) at=100u
meas tran o_von_max max v(o) from=100u to=119.9u
meas tran d_rise trig v(i) val=$&vddd_half rise=1 td=119u targ v(o) val=$&vdd_half rise=1 td=119u
meas tran d_fall trig v(i) val=$&vddd_half fall=1 td=129u targ v(o) val=$&vdd_half fall=1 td=129u
meas tran o_hi find v(o) at=129u
meas tran i_hi avg i(vvdd) from=125u to=129u
meas tran i_lo avg i(vvdd) from=135u to=139u
meas tran i_pu avg i(vvdd) from=60u to=99u
meas tran id_hi avg i(vvddd) from=125u to=129u
meas tran id_lo avg i(vvddd) from=135u to=139u
let powerup_mv = o_pu_max*1e3
let powerup_end_mv = o_pu_end*1e3
let vddd_on_mv = o_von_max*1e3
let delay_rise_ns = d_rise*1e9
let delay_fall_ns = d_fall*1e9
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_rise_ns
  let delay_ns = delay_fall_ns
end
let o_high_mv = (vdd_fin - o_hi)*1e3
let static_na = abs(i_hi)*1e9
if abs(i_lo)*1e9 > static_na
  let static_na = abs(i_lo)*1e9
end
let static_pu_na = abs(i_pu)*1e9
let static_vddd_na = abs(id_hi)*1e9
if abs(id_lo)*1e9 > static_vddd_na
  let static_vddd_na = abs(id_lo)*1e9
end
echo powerup_mv = $&powerup_mv
echo powerup_end_mv = $&powerup_end_mv
echo vddd_on_mv = $&vddd_on_mv
echo delay_rise_ns = $&delay_rise_ns
echo delay_fall_ns = $&delay_fall_ns
echo delay_ns = $&delay_ns
echo o_high_mv = $&o_high_mv
echo static_na = $&static_na
echo static_pu_na = $&static_pu_na
echo static_vddd_na = $&static_vddd_na
.endc

.end
