Maulden op-amp input and output range: the follower's open-loop DC gain and DC error at 0.35, 1.0 and 1.65 V
* The op-amp (cells/opamp.spice) as the unity follower it is in each Sallen-Key stage (inp the input,
* inn tied to out), biased by the bias block from the bench's 10 uA, at the three input levels of the
* range that plan revision 4 asks of it (Maulden architecture, "Blocks": opamp, 0.35-1.65 V at 3.0 V):
* the middle stage's output swings about 0.39-1.61 V for a 1.0 Vpp tone near 0.84 fc ("Block diagram").
* Load: 4 pF to ground (its own C1 bank's bottom plates and switch junctions, and the wiring, with margin;
* the op-amp's scratch runs used the same) and 500 kohm to ground, the next stage's R1 (506.67 kohm):
* in the filter R1 ends through R2 at the next op-amp's input and carries no DC current, so a load to
* ground is the harsher one (up to 3.3 uA at 1.65 V).
* Loop broken for AC only: Lf (1 GH) from out to inn closes the follower at DC, so every level's
* operating point is the follower's own; Cf (1 F) from inn to the AC source Vt drives inn at 1 Hz,
* where |j w Lf| = 6.3 Gohm and 1/(w Cf) = 0.16 ohm, so out's AC share at inn is below 3e-11 and
* A = -v(out)/v(inn) is the open-loop gain, exact to that share; 1 Hz lies three decades below the
* op-amp's dominant pole (about GBW / A0, near 2 kHz), so |A| there is the DC gain within 1e-6 dB.
* Figures, per level (0v35, 1v00, 1v65):
*   a0_<level>_db   the open-loop DC gain, 20 log10 |A| at 1 Hz;
*   err_<level>_mv  the follower's DC error v(out) - v(inp), in mV (systematic offset and 1/A);
*   a0_range_db     the least of a0_0v35_db and a0_1v65_db, the range's ends (row opamp_range_gain).
Vdd vdd 0 dc {vdd}
Ib 0 ibias dc 10u
Vpd pd 0 dc 0
XB ibias vbp pd vdd 0 bias
Vin inp 0 dc 1.0
XA inp inn out vbp pd vdd 0 opamp
Lf out inn 1e9
Cf inn t 1
Vt t 0 dc 0 ac 1
Cl out 0 4p
Rl out 0 500k
.control
set num_threads=1
* 0.35 V: the bottom of the range, the second stage's NMOS with the least drain voltage
alter vin dc = 0.35
op
let e = (v(out) - v(inp))*1e3
echo "err_0v35_mv = $&e"
ac lin 1 1 1
let a = db(-v(out)/v(inn))
let alo = a
echo "a0_0v35_db = $&alo"
set slo = $&alo
* 1.0 V: the operating point of every stage
alter vin dc = 1.0
op
let e = (v(out) - v(inp))*1e3
echo "err_1v00_mv = $&e"
ac lin 1 1 1
let a = db(-v(out)/v(inn))
let amid = a
echo "a0_1v00_db = $&amid"
* 1.65 V: the top of the range, the PMOS tail with the least drain voltage
alter vin dc = 1.65
op
let e = (v(out) - v(inp))*1e3
echo "err_1v65_mv = $&e"
ac lin 1 1 1
let a = db(-v(out)/v(inn))
let ahi = a
echo "a0_1v65_db = $&ahi"
set shi = $&ahi
* the least of the two ends (vectors stay in their own plot: the ends are carried as variables)
let amin = $slo
if $shi < $slo
  let amin = $shi
end
echo "a0_range_db = $&amin"
.endc
.end
