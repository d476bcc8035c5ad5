Maulden bias block: the current that a copy of the op-amp's tail device draws from vbp
* The bias block (signoff supplies its extracted netlist, or with --schematic cells/bias.spice) with the
* host's 10 uA forced into ibias from a source of its own (not hung on VDD), pd = 0, and one copy of the
* op-amp's tail device XM5a (cells/opamp.spice: sg13_hv_pmos w=10u l=2u ng=2, gate on vbp, source and
* well on vdd; tests/test_bias_layout.py keeps this copy equal to that line) whose drain is held at
* 1.71 V, where the op-amp's tail sits in the filter: the input pair's common mode 1.0 V plus the pair's
* Vsg, 0.714 V at tt (a run of cells/opamp.spice as a follower at 1.0 V with 4 pF, fed from
* cells/bias.spice: tail 1.714 V at tt, 1.832 V at ss_cold, 1.544 V at ff_hot; signoff sim --schematic).
* Printed: itail_ua, the copy's current (the row tail_current); itail_lo_ua and itail_hi_ua, the same
* with the drain at the tail's highest (1.83 V, ss_cold) and lowest (1.54 V, ff_hot) voltage of that
* run, which show what the drain's spread moves; itail_pd_na, the copy's current with pd = 1 (vbp pulled
* to VDD: the tail off), in nA.  No row holds these three.
.param ppd=0 pvt=1.71
Vdd vdd 0 dc {vdd}
Ib 0 ibias dc 10u
Vpd pd 0 dc {ppd*vdd}
XB ibias vbp pd vdd 0 bias
* the copy of the op-amp's tail device (XM5a)
XMt tl vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=2
Vt tl 0 dc {pvt}
.control
set num_threads=1
op
let itail_ua = i(vt)*1e6
print itail_ua
alterparam pvt = 1.83
reset
op
let itail_lo_ua = i(vt)*1e6
print itail_lo_ua
alterparam pvt = 1.54
reset
op
let itail_hi_ua = i(vt)*1e6
print itail_hi_ua
alterparam pvt = 1.71
alterparam ppd = 1
reset
op
let itail_pd_na = i(vt)*1e9
print itail_pd_na
.endc
