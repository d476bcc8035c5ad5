Maulden start-up: the whole IP powered up in one of three orders (row startup, design-review R5)
* One case a run; benches/startup.py runs the three cases side by side, each from this deck with its own
* .csparam line (the one below is case 1, for a run by hand), and prints the worst of them.
*   1. VDD first (0-10 us), VDDD at 50 us:          case_tvdd = 0,   case_tvddd = 50u,  case_tend = 400u
*   2. VDDD first, VDD at 50 us:                     case_tvdd = 50u, case_tvddd = 0,    case_tend = 400u
*   3. VDD first, VDDD absent until 150 us:          case_tvdd = 0,   case_tvddd = 150u, case_tend = 500u
* case_tlast is the start of the later supply's ramp (50u, 50u, 150u).  The input sits at 1.0 V
* throughout (through 1 kohm), the bias rises with VDD.
* settle_us: from the start of the last supply's ramp to the time the output last leaves +-10 mV of
* its final value (the value at the end of the run); 0 where the output last left that band before
* the last supply came (the late supply moved it by less than 10 mV).  Band 00 (reset state), t = 0.
* At the end of the run (design review E1), so that a level shifter that failed to flip or a stuck
* op-amp cannot pass as "settled":
*   code word: c[8:0] (the level shifters' outputs, v(xdut.c8) ...) against the logic's n[8:0]
*     (v(xdut.n8) ...), and the mode lines pdv and e5..e0 against p and d5..d0 (pd = 0 and ofs = 0 here);
*     a bit is 1 above half its supply (VDD for c, VDDD for n) at the end of the run; printed as
*     c_word, n_word (c[8:0] and n[8:0], binary read as an integer) and wrong_bits (all sixteen lines).
*   dc: v(out) - v(in) in mV (in is the IP's input pin behind the 1 kohm), printed as dc_err_mv.
* The transient's step is held at or below 0.5 us: with the integrator free to grow it, case 3 at
* ss_cold stopped with "timestep too small" at 153.9 us, 3.9 us into the VDDD ramp (design notes).  Held
* at 0.1 us until design review K5: case 1 at tt took 207 s of CPU at 0.1 us, 118 s at 0.25 us and 86 s
* at 0.5 us, and read settle_us 132.417, 132.543 and 132.973 us (the last crossing read on a coarser
* grid, a little later, never earlier); at the three corners at 0.5 us against 0.25 us: 132.97 / 91.21,
* 158.73 / 108.23 and 97.52 / 90.97 us against 132.54 / 91.11, 158.47 / 108.14 and 97.36 / 90.77 us.
.param vdd_ac=0 pb1=0 pb0=0 pt5=0 pt4=0 pt3=0 pt2=0 pt1=0 pt0=0 ppd=0 po5=0 po4=0 po3=0 po2=0 po1=0 po0=0
.include $ROOT/benches/fixture_ip.spice
Vin src 0 dc 1.0
.csparam case_tvdd=0 case_tvddd=50u case_tlast=50u case_tend=400u
.control
set num_threads=1
alterparam up = 1
alterparam tvdd = $&case_tvdd
alterparam tvddd = $&case_tvddd
reset
tran 0.2u $&case_tend 0 0.5u
meas tran vfin find v(out) at=$&case_tend
let e = abs(v(out) - vfin)
meas tran tlast when e=0.01 cross=last
let settle_us = 1e6*(tlast - case_tlast)
if settle_us < 0
  let settle_us = 0
end
print settle_us
* at the end of the run: the code word and dc against the input
meas tran vdd_end find v(vdd) at=$&case_tend
meas tran vddd_end find v(vddd) at=$&case_tend
let dc_mv_t = 1e3*(v(out) - v(in))
meas tran dc_err_mv find dc_mv_t at=$&case_tend
let wrong_bits = 0
let c_word = 0
let n_word = 0
foreach k 8 7 6 5 4 3 2 1 0
  meas tran c_bit find v(xdut.c$k) at=$&case_tend
  meas tran n_bit find v(xdut.n$k) at=$&case_tend
  let c_one = c_bit gt (vdd_end/2)
  let n_one = n_bit gt (vddd_end/2)
  let wrong_bits = wrong_bits + (c_one ne n_one)
  let c_word = 2*c_word + c_one
  let n_word = 2*n_word + n_one
end
* the mode lines: the offset DAC's e5..e0 against d5..d0, and pdv against p
foreach k 5 4 3 2 1 0
  meas tran c_bit find v(xdut.e$k) at=$&case_tend
  meas tran n_bit find v(xdut.d$k) at=$&case_tend
  let wrong_bits = wrong_bits + ((c_bit gt (vdd_end/2)) ne (n_bit gt (vddd_end/2)))
end
meas tran c_bit find v(xdut.pdv) at=$&case_tend
meas tran n_bit find v(xdut.p) at=$&case_tend
let wrong_bits = wrong_bits + ((c_bit gt (vdd_end/2)) ne (n_bit gt (vddd_end/2)))
print c_word
print n_word
print wrong_bits
.endc
