// logic_tb: self-checking bench of the code logic (rtl/capcode.sv) over all 256 input codes.
//
// The reference model below is written here from the rule of Maulden architecture, "The code" and "Logic
// (third step): capcode", with the per-band residues of the table's generator (see adj below); it reads
// neither rtl/capcode_table.svh nor the generator's code:
//   N  = round(Nb * 2^(ts/64) - 17.0) + adj(band)   round half up, real arithmetic
//   Nb = (116 + 17.0) * 52 / fband              fband = 22, 32, 42, 52 kHz for band = 00, 01, 10, 11
//                                               (116 units at 52 kHz, t = 0; 17 units the stages' common
//                                               offset, always-selected units and fixed parasitics)
//   ts = t saturated to -24..+24                t = trim[5:0] as two's complement, -32..31
//   N <= 255: n = N;  N >= 256: n[8] = 1, n[7:0] = N - 137   (groups 1, 2, 4 .. 128 and 137 units)
// A code fails when n holds an X or Z bit, when n differs from the reference, when the groups that n
// selects (1*n0 + 2*n1 + ... + 128*n7 + 137*n8) do not sum to N, when N lies outside 80..392 (a bank
// holds 392 units), or when the unrounded count lies within 1e-9 of a half (the rounding would be
// ambiguous).  Each failed code prints one line starting with MISMATCH; the end prints
// `mismatches = K` (codes that failed any check) and `codes = K` (codes checked).
// Run: iverilog -g2012 -I rtl -s logic_tb benches/logic_tb.sv rtl/capcode.sv, then vvp (benches/logic.py).

`timescale 1ns / 1ps

module logic_tb;

  logic [1:0] band;
  logic [5:0] trim;
  logic [8:0] n;

  capcode dut (.band(band), .trim(trim), .n(n));

  localparam int N_MIN = 80;    // smallest count the table may give (its least is 86, at 52 kHz, t = -24)
  localparam int N_MAX = 392;   // a bank's whole count: 1 + 2 + ... + 128 + 137

  // band[1:0] -> fband in kHz
  function automatic int band_khz(input int b);
    case (b)
      0: return 22;
      1: return 32;
      2: return 42;
      default: return 52;
    endcase
  endfunction

  // Per-band residue in whole units, typed here (not read) from the generator's ADJ
  // (rtl/gen_capcode_table.py), fitted there in simulation with the stages' common offset.
  function automatic int adj(input int b);
    case (b)
      0: return 0;   // 22 kHz
      1: return 0;   // 32 kHz
      2: return 0;   // 42 kHz
      default: return 0;   // 52 kHz
    endcase
  endfunction

  function automatic int saturate(input int t);
    if (t < -24) return -24;
    if (t > 24) return 24;
    return t;
  endfunction

  // The unrounded count x = Nb * 2^(ts/64) - 17.0.
  function automatic real unrounded(input int b, input int t);
    return ((116.0 + 17.0) * 52.0 / band_khz(b)) * $pow(2.0, saturate(t) / 64.0) - 17.0;
  endfunction

  // N: x rounded half up, plus the band's residue.
  function automatic int ref_count(input int b, input int t);
    return $rtoi($floor(unrounded(b, t) + 0.5)) + adj(b);
  endfunction

  // The group selects for a count N (only called with N in N_MIN..N_MAX).
  function automatic logic [8:0] ref_selects(input int count);
    logic [8:0] word;
    if (count <= 255) begin
      word = count[8:0];
    end else begin
      word[8] = 1'b1;
      word[7:0] = 8'(count - 137);
    end
    return word;
  endfunction

  // Units that a word of group selects switches in; an X or Z bit adds nothing (it is counted apart).
  function automatic int group_sum(input logic [8:0] word);
    int total;
    total = 0;
    for (int k = 0; k < 8; k++)
      if (word[k] === 1'b1) total += 1 << k;
    if (word[8] === 1'b1) total += 137;
    return total;
  endfunction

  int mismatches = 0;
  int codes = 0;

  initial begin
    for (int code = 0; code < 256; code++) begin
      int b, t, count, total;
      real x;
      logic [8:0] expected;
      string why;
      b = code >> 6;
      t = $signed(6'(code));
      {band, trim} = 8'(code);
      #1;
      x = unrounded(b, t);
      count = ref_count(b, t);
      expected = (count >= N_MIN && count <= N_MAX) ? ref_selects(count) : 9'b0;
      total = group_sum(n);
      why = "";
      if ($isunknown(n)) why = {why, " unknown"};
      if (x - $floor(x) > 0.5 - 1e-9 && x - $floor(x) < 0.5 + 1e-9) why = {why, " on-a-half"};
      if (count < N_MIN || count > N_MAX) why = {why, " N-out-of-range"};
      if (n !== expected) why = {why, " differs"};
      if (total != count) why = {why, " sum"};
      codes++;
      if (why != "") begin
        mismatches++;
        $display("MISMATCH band %02b (%0d kHz) t %0d: expected %09b (N %0d) got %09b (sum %0d):%s",
                 2'(b), band_khz(b), t, expected, count, n, total, why);
      end
    end
    $display("mismatches = %0d", mismatches);
    $display("codes = %0d", codes);
    $finish;
  end

endmodule
