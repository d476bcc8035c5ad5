// logic_reset_tb: reset test of the code logic (rtl/capcode.sv) in Icarus.
//
// capcode has no clock and no reset pin: its pins are static, and its reset state is the pins' power-up
// state, every input 0 (band = 00, trim = 0, pd = 0, ofs = 0), held from time zero (Maulden architecture,
// "Logic (third step): capcode" and "Modes").  The pins are driven to that state by their declarations,
// so no unknown reaches the logic from the bench; an unknown on an output can only come from the logic
// itself (an output left undriven or read from a variable that nothing sets, a latch, a table row that
// yields X).
//
// The outputs n[8:0], p and d[5:0] (16 bits) are sampled at time zero after the first delta (#0, after
// time zero's active events, where the continuous assignments are first evaluated), and at 1, 10, 100
// and 1000 ns.  unknown_bits is the count of distinct output bits that were X or Z at any sample (the
// OR of the unknown bits over the samples), so a bit that is X at one time and another bit that is X at
// another count two.  At the last sample (settled), the outputs must equal the reset state's word:
//   n: the table's word for 22 kHz, t = 0: N = round((116 + 17) * 52 / 22 - 17) + 0 = 297, so n[8] = 1
//      and n[7:0] = 297 - 137 = 160, 9'b110100000
//   p: 0 (pd = 0, the filter runs)
//   d: 6'b000000 (ofs = 0, no offset correction; the same word as the level shifters' power-up state)
// reset_wrong_bits counts the known output bits that differ from it there (an unknown bit is counted in
// unknown_bits only).
// Each sample prints a SAMPLE line; the end prints `unknown_bits = K` and `reset_wrong_bits = K`.

`timescale 1ns / 1ps

module logic_reset_tb;

  logic [1:0] band = 2'b00;    // reset state of the pins, from time zero
  logic [5:0] trim = 6'b000000;
  logic       pd = 1'b0;
  logic [5:0] ofs = 6'b000000;
  logic [8:0] n;
  logic       p;
  logic [5:0] d;

  capcode dut (.band(band), .trim(trim), .pd(pd), .ofs(ofs), .n(n), .p(p), .d(d));

  localparam logic [8:0] RESET_N = 9'b110100000;   // 22 kHz, t = 0, N = 297 (see above)
  localparam logic RESET_P = 1'b0;                 // running
  localparam logic [5:0] RESET_D = 6'b000000;      // ofs = 0

  logic [15:0] ever_unknown = '0;   // bit k set once output bit k of {n, p, d} was X or Z at a sample

  task automatic sample();
    logic [15:0] word;
    word = {n, p, d};
    for (int k = 0; k < 16; k++)
      if ($isunknown(word[k])) ever_unknown[k] = 1'b1;
    $display("SAMPLE time %0d ns n %09b p %0b d %06b", $time, n, p, d);
  endtask

  initial begin
    int wrong;
    logic [15:0] word, want;
    #0 sample();
    #1 sample();
    #9 sample();
    #90 sample();
    #900 sample();
    word = {n, p, d};
    want = {RESET_N, RESET_P, RESET_D};
    wrong = 0;
    for (int k = 0; k < 16; k++)
      if (!$isunknown(word[k]) && word[k] !== want[k]) wrong++;
    $display("unknown_bits = %0d", $countones(ever_unknown));
    $display("reset_wrong_bits = %0d", wrong);
    $finish;
  end

endmodule
