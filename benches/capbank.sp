capbank bench: capacitance seen at hot against N*Cu, and series R*C of the selected path
* Two banks, each instantiated once per code with its selects tied to DC levels (0 or {vdd}):
*   b2: the smallest unit, the C2 bank of the drawn Q = 1.932 stage, cap_cmim 2.97 x 2.97 um (about
*       13.7 fF, 1.75 pF at N = 128), com = vss.
*   b1: the largest unit, the drawn stage's C1 bank, cap_cmim 13.05 x 13.05 um (about 257 fF, 33 pF at
*       N = 128), com at a DC 1.0 V source (the op-amp output's operating point).
*   Both unit sides as cells/biquad_q193.spice gives them (cells/gen_biquads.py; tests/test_benches.py
*   holds them equal); the bank here is the schematic capbank, with its estimated plate capacitors.
* Codes N = 0, 99, 128, 302, 392; c[7:0] = N for N <= 255, else c8 = 1 and c[7:0] = N - 137:
*   N = 0: none; N = 99 = 0b01100011: c6 c5 c1 c0; N = 128: c7;
*   N = 302: c8 and 165 = 0b10100101: c7 c5 c2 c0; N = 392: c8 and 255: all.
* hot sits at 1.0 V DC with a 1 V AC source; C = Im(I)/(2 pi f V) at 1 kHz. Cu is the kit's cap_cmim
* value for the unit, measured here on a lone cap_cmim of the same size (it follows the cap corner).
* R*C at N = 392 is the capacitance-weighted mean time constant Re(Y)/(w Im(Y)) at 1 MHz
* (w*R*C below 0.05, so the single-pole reading is exact to 0.3%), with hot at 1.0 V and again at
* 1.65 V, the top of the signal range (_top; Maulden architecture, capbank, revision 4: the middle stage's
* node a reaches about 1.61 V), where the switches' NMOS has the least gate drive.
* Figures: <bank>_cu_ff (the unit), <bank>_c_n<N>_ff, <bank>_ratio_n<N> = C_hot/(N*Cu), <bank>_excess_n<N>_ff = C_hot - N*Cu,
* <bank>_fixed_n99_pct = C_hot(N = 0)/(99*Cu) in %, the code-independent parasitic on hot as a share
* of the N = 99 capacitance, and <bank>_rc_n392_ns.

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vcom com1 0 dc 1.0

* lone units for Cu
Vu2 u2 0 dc 1.0 ac 1
XCu2 u2 0 cap_cmim w=2.97u l=2.97u
Vu1 u1 0 dc 1.0 ac 1
XCu1 u1 com1 cap_cmim w=13.05u l=13.05u

* b2, C2 bank of the Q = 1.932 stage: hot com c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss
Vh2_0 h2_0 0 dc 1.0 ac 1
Xb2_0 h2_0 0 0 0 0 0 0 0 0 0 0 vdd 0 capbank cw=2.97u cl=2.97u
Vh2_99 h2_99 0 dc 1.0 ac 1
Xb2_99 h2_99 0 0 0 hi hi 0 0 0 hi hi vdd 0 capbank cw=2.97u cl=2.97u
Vh2_128 h2_128 0 dc 1.0 ac 1
Xb2_128 h2_128 0 0 hi 0 0 0 0 0 0 0 vdd 0 capbank cw=2.97u cl=2.97u
Vh2_302 h2_302 0 dc 1.0 ac 1
Xb2_302 h2_302 0 hi hi 0 hi 0 0 hi 0 hi vdd 0 capbank cw=2.97u cl=2.97u
Vh2_392 h2_392 0 dc 1.0 ac 1
Xb2_392 h2_392 0 hi hi hi hi hi hi hi hi hi vdd 0 capbank cw=2.97u cl=2.97u

* b1, C1-type bank, com at 1.0 V
Vh1_0 h1_0 0 dc 1.0 ac 1
Xb1_0 h1_0 com1 0 0 0 0 0 0 0 0 0 vdd 0 capbank cw=13.05u cl=13.05u
Vh1_99 h1_99 0 dc 1.0 ac 1
Xb1_99 h1_99 com1 0 0 hi hi 0 0 0 hi hi vdd 0 capbank cw=13.05u cl=13.05u
Vh1_128 h1_128 0 dc 1.0 ac 1
Xb1_128 h1_128 com1 0 hi 0 0 0 0 0 0 0 vdd 0 capbank cw=13.05u cl=13.05u
Vh1_302 h1_302 0 dc 1.0 ac 1
Xb1_302 h1_302 com1 hi hi 0 hi 0 0 hi 0 hi vdd 0 capbank cw=13.05u cl=13.05u
Vh1_392 h1_392 0 dc 1.0 ac 1
Xb1_392 h1_392 com1 hi hi hi hi hi hi hi hi hi vdd 0 capbank cw=13.05u cl=13.05u

.control
set num_threads=1
save i(vu2) i(vu1) i(vh2_0) i(vh2_99) i(vh2_128) i(vh2_302) i(vh2_392) i(vh1_0) i(vh1_99) i(vh1_128) i(vh1_302) i(vh1_392)
ac lin 1 1k 1k
let w = 2*pi*1e3
let cu2 = imag(-i(vu2))/w
let cu1 = imag(-i(vu1))/w
foreach b 2 1
  let cu = cu{$b}
  let cuf = cu*1e15
  echo "b{$b}_cu_ff = $&cuf"
  foreach n 0 99 128 302 392
    let c = imag(-i(vh{$b}_{$n}))/w
    let cff = c*1e15
    echo "b{$b}_c_n{$n}_ff = $&cff"
    if $n = 0
      let fx = 100*c/(99*cu)
      echo "b{$b}_fixed_n99_pct = $&fx"
    else
      let ra = c/($n*cu)
      let ex = (c - $n*cu)*1e15
      echo "b{$b}_ratio_n{$n} = $&ra"
      echo "b{$b}_excess_n{$n}_ff = $&ex"
    end
  end
end
ac lin 1 1meg 1meg
let w = 2*pi*1e6
foreach b 2 1
  let y = -i(vh{$b}_392)
  let rc = real(y)/(w*imag(y))*1e9
  let rcv = rc
  echo "b{$b}_rc_n392_ns = $&rcv"
end
* the same at the top of the signal range (hot at 1.65 V), where the NMOS has the least gate drive
alter vh2_392 dc = 1.65
alter vh1_392 dc = 1.65
ac lin 1 1meg 1meg
let w = 2*pi*1e6
foreach b 2 1
  let y = -i(vh{$b}_392)
  let rc = real(y)/(w*imag(y))*1e9
  let rcv = rc
  echo "b{$b}_rc_n392_top_ns = $&rcv"
end
.endc
.end
