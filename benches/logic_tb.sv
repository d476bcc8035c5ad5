// logic_tb: self-checking bench of the code logic (rtl/capcode.sv): every one of the 256 {band, trim} codes
// and every one of the 128 {pd, ofs} codes.
//
// The reference model below is written here from the rule of Maulden architecture, "The code", "Logic
// (third step): capcode" and "Modes", with the per-band residues of the table's generator (see adj
// below); it reads neither rtl/capcode_table.svh nor the generator's code:
//   N  = round(Nb * 2^(ts/64) - 17.0) + adj(band)   round half up, real arithmetic
//   Nb = (116 + 17.0) * 52 / fband              fband = 22, 32, 42, 52 kHz for band = 00, 01, 10, 11
//                                               (116 units at 52 kHz, t = 0; 17 units the stages' common
//                                               offset, always-selected units and fixed parasitics)
//   ts = t saturated to -24..+24                t = trim[5:0] as two's complement, -32..31
//   N <= 255: n = N;  N >= 256: n[8] = 1, n[7:0] = N - 137   (groups 1, 2, 4 .. 128 and 137 units)
//   p = pd                                      (1 = power-down)
//   d = ofs, bit for bit                        (o = ofs[5:0] as two's complement, -32..31; the offset
//                                               DAC weighs d5 by -32 and d4..d0 by 16, 8, 4, 2, 1 units)
//
// Two sweeps, each sample checking every output: the code sweep walks the 256 {band, trim} codes while
// {pd, ofs} takes (77 k + 45) mod 128 at step k (77 is odd, so each {pd, ofs} code comes twice, and it
// does not follow trim); the mode sweep walks the 128 {pd, ofs} codes while {band, trim} takes
// (101 k + 19) mod 256 at step k.  So every input code is seen with outputs it must not disturb checked
// beside it.  A sample fails when n, p or d holds an X or Z bit, when n differs from the reference,
// when the groups that n selects (1*n0 + 2*n1 + ... + 128*n7 + 137*n8) do not sum to N, when N lies
// outside 80..392 (a bank holds 392 units), when the unrounded count lies within 1e-9 of a half (the
// rounding would be ambiguous), when p differs from pd, when d differs from the reference word of o, or
// when the DAC's weighted sum of d (-32*d5 + 16*d4 + 8*d3 + 4*d2 + 2*d1 + d0) is not o.  Each failed
// sample prints one line starting with MISMATCH; the end prints `mismatches = K` (samples of either
// sweep that failed any check), `codes = K` ({band, trim} codes checked) and `mode_codes = K` ({pd, ofs}
// codes checked).
// Run: iverilog -g2012 -I rtl -s logic_tb benches/logic_tb.sv rtl/capcode.sv, then vvp (benches/logic.py).

`timescale 1ns / 1ps

module logic_tb;

  logic [1:0] band;
  logic [5:0] trim;
  logic       pd;
  logic [5:0] ofs;
  logic [8:0] n;
  logic       p;
  logic [5:0] d;

  capcode dut (.band(band), .trim(trim), .pd(pd), .ofs(ofs), .n(n), .p(p), .d(d));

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

  // The DAC lines' word for an offset code o in -32..31: its six-bit two's complement, bit by bit
  // (o + 64 for a negative o).
  function automatic logic [5:0] ref_dac_word(input int o);
    int u;
    logic [5:0] word;
    u = (o < 0) ? o + 64 : o;
    for (int k = 0; k < 6; k++)
      word[k] = ((u >> k) & 1) ? 1'b1 : 1'b0;
    return word;
  endfunction

  // The offset DAC's correction in steps for a word of lines: d5 removes the standing 32 units,
  // d4..d0 add 16, 8, 4, 2, 1; an X or Z bit adds nothing (it is counted apart).
  function automatic int dac_steps(input logic [5:0] word);
    int total;
    total = 0;
    if (word[5] === 1'b1) total -= 32;
    for (int k = 0; k < 5; k++)
      if (word[k] === 1'b1) total += 1 << k;
    return total;
  endfunction

  int mismatches = 0;
  int codes = 0;
  int mode_codes = 0;

  // Drive {band, trim} = code8 and {pd, ofs} = mode7, let the logic settle, check every output.
  task automatic check(input int code8, input int mode7);
    int b, t, o, count, total, steps;
    logic q;
    real x;
    logic [8:0] expected;
    logic [5:0] expected_d;
    string why, line;
    b = code8 >> 6;
    t = $signed(6'(code8));
    q = mode7[6];
    o = $signed(6'(mode7));
    {band, trim} = 8'(code8);
    {pd, ofs} = 7'(mode7);
    #1;
    x = unrounded(b, t);
    count = ref_count(b, t);
    expected = (count >= N_MIN && count <= N_MAX) ? ref_selects(count) : 9'b0;
    expected_d = ref_dac_word(o);
    total = group_sum(n);
    steps = dac_steps(d);
    why = "";
    if ($isunknown(n)) why = {why, " n-unknown"};
    if (x - $floor(x) > 0.5 - 1e-9 && x - $floor(x) < 0.5 + 1e-9) why = {why, " on-a-half"};
    if (count < N_MIN || count > N_MAX) why = {why, " N-out-of-range"};
    if (n !== expected) why = {why, " n-differs"};
    if (total != count) why = {why, " sum"};
    if ($isunknown(p)) why = {why, " p-unknown"};
    if (p !== q) why = {why, " p-differs"};
    if ($isunknown(d)) why = {why, " d-unknown"};
    if (d !== expected_d) why = {why, " d-differs"};
    if (steps != o) why = {why, " dac-steps"};
    if (why != "") begin
      mismatches++;
      line = $sformatf("MISMATCH band %02b (%0d kHz) t %0d pd %0b ofs %0d:", 2'(b), band_khz(b), t, q, o);
      line = {line, $sformatf(" n expected %09b (N %0d) got %09b (sum %0d),", expected, count, n, total)};
      line = {line, $sformatf(" p expected %0b got %0b,", q, p)};
      line = {line, $sformatf(" d expected %06b got %06b (steps %0d):%s", expected_d, d, steps, why)};
      $display("%s", line);
    end
  endtask

  initial begin
    // code sweep: every {band, trim}, with {pd, ofs} stepping through its 128 codes twice
    for (int k = 0; k < 256; k++) begin
      check(k, (77 * k + 45) % 128);
      codes++;
    end
    // mode sweep: every {pd, ofs}, with {band, trim} stepping through half its codes
    for (int k = 0; k < 128; k++) begin
      check((101 * k + 19) % 256, k);
      mode_codes++;
    end
    $display("mismatches = %0d", mismatches);
    $display("codes = %0d", codes);
    $display("mode_codes = %0d", mode_codes);
    $finish;
  end

endmodule
