Maulden power-down: current at the vdd pin in power-down, and wake-up (rows pd_current, pd_wake)
* Maulden architecture, "Modes": power-down.  The whole IP runs from its operating point (pd = 0) with
* the input at 1.0 V (through 1 kohm); pd rises at 20 us and falls at 100 us (10 ns edges, at VDDD
* levels), the bench's 10 uA forced into ibias throughout from its own source (Vhost, design review H5).
*   pd_ua:    the current into the IP's vdd pin, the mean over 80-100 us (60 us after pd rose: the
*             op-amps' nodes and the mirror lines have long settled), in uA (row pd_current);
*   host_ua:  the host's current into ibias over the same window (printed: it must stay at 10 uA, F5);
*   vddd_ua:  the current from VDDD over the same window (printed; the code logic's leakage);
*   out_pd_mv: v(out) at 100 us, in mV (printed: the output held low in power-down);
*   wake_us:  from pd falling (100 us) to the time the output last leaves +-10 mV of its final value (the
*             value at the end of the run, 400 us) (row pd_wake);
*   at the end of the run, as in the startup bench (design review E1): wrong_bits, the bits of the
*             sixteen level-shifted lines (c8..c0, pdv, e5..e0) that differ from the code logic's
*             outputs (n8..n0, p, d5..d0), and dc_mv, |v(out) - v(in)| in mV (rows pd_wake_code,
*             pd_wake_dc).
* Band 00 (the reset state, 22 kHz: the slowest band, so the longest settling), t = 0, ofs = 0.  Output
* held low in power-down, so wake-up is the filter's response to a 1 V step at its slowest band (its
* ideal step response settles to 1% in 123-134 us, design review F: wake-up) plus the bias's return.
* The step is held at or below 0.5 us, as in the startup bench (its case 3 stopped with "timestep too
* small" at ss_cold with a free step; 0.1 us until design review K5: wake_us 142.38 / 169.44 / 118.80 us
* at tt / ss_cold / ff_hot at 0.1 us, 142.62 / 169.64 / 119.08 us at 0.5 us).
.param vdd_ac=0 pb1=0 pb0=0 pt5=0 pt4=0 pt3=0 pt2=0 pt1=0 pt0=0 ppd=0 po5=0 po4=0 po3=0 po2=0 po1=0 po0=0
.include $ROOT/benches/fixture_ip.spice
Vin src 0 dc 1.0
.control
alterparam pdp = 1
alterparam tpd = 20u
alterparam twk = 100u
reset
tran 0.2u 400u 0 0.5u
meas tran iddpd avg i(vdd) from=80u to=100u
meas tran ihostpd avg i(vhost) from=80u to=100u
meas tran idddpd avg i(vddd) from=80u to=100u
meas tran vout_pd find v(out) at=100u
let pd_ua = -1e6*iddpd
let host_ua = -1e6*ihostpd
let vddd_ua = -1e6*idddpd
let out_pd_mv = 1e3*vout_pd
print pd_ua host_ua vddd_ua out_pd_mv
meas tran vfin find v(out) at=400u
let e = abs(v(out) - vfin)
meas tran tlast when e=0.01 cross=last
let wake_us = 1e6*(tlast - 100u)
if wake_us < 0
  let wake_us = 0
end
print wake_us
* at the end: the level-shifted lines against the logic's outputs, and the output against the input
meas tran vdd_end find v(vdd) at=400u
meas tran vddd_end find v(vddd) at=400u
let dc_t = 1e3*(v(out) - v(in))
meas tran dc_end find dc_t at=400u
let wrong_bits = 0
foreach k 8 7 6 5 4 3 2 1 0
  meas tran hv find v(xdut.c$k) at=400u
  meas tran lv find v(xdut.n$k) at=400u
  let wrong_bits = wrong_bits + ((hv gt (vdd_end/2)) ne (lv gt (vddd_end/2)))
end
foreach k 5 4 3 2 1 0
  meas tran hv find v(xdut.e$k) at=400u
  meas tran lv find v(xdut.d$k) at=400u
  let wrong_bits = wrong_bits + ((hv gt (vdd_end/2)) ne (lv gt (vddd_end/2)))
end
meas tran hv find v(xdut.pdv) at=400u
meas tran lv find v(xdut.p) at=400u
let wrong_bits = wrong_bits + ((hv gt (vdd_end/2)) ne (lv gt (vddd_end/2)))
let dc_mv = abs(dc_end)
print wrong_bits dc_mv
.endc
