// logic_reset_tb: reset test of the code logic (rtl/capcode.sv) in Icarus.
//
// capcode has no clock and no reset pin: its pins are static, and its reset state is the pins' power-up
// state, band = 00 and trim = 0, held from time zero (Maulden architecture, "Logic (third step): capcode").
// The pins are driven to that state by their declarations, so no unknown reaches the logic from the
// bench; an unknown on n can only come from the logic itself (an output left undriven or read from a
// variable that nothing sets, a latch, a table row that yields X).
//
// n is sampled at time zero after the first delta (#0, after time zero's active events, where the
// continuous assignments are first evaluated), and at 1, 10, 100 and 1000 ns.  unknown_bits is the
// count of distinct bits of n that were X or Z at any sample (the OR of the unknown bits over the
// samples), so a bit that is X at one time and another bit that is X at another count two.  At the last
// sample (settled), n must equal the table's word of the reset state, 22 kHz, t = 0:
// N = round((116 + 17) * 52 / 22 - 17) + 0 = 297, so n[8] = 1 and n[7:0] = 297 - 137 = 160, 9'b110100000;
// reset_wrong_bits counts the known bits of n that differ from it there (an unknown bit is counted in
// unknown_bits only).
// Each sample prints a SAMPLE line; the end prints `unknown_bits = K` and `reset_wrong_bits = K`.

`timescale 1ns / 1ps

module logic_reset_tb;

  logic [1:0] band = 2'b00;    // reset state of the pins, from time zero
  logic [5:0] trim = 6'b000000;
  logic [8:0] n;

  capcode dut (.band(band), .trim(trim), .n(n));

  localparam logic [8:0] RESET_WORD = 9'b110100000;   // 22 kHz, t = 0, N = 297 (see above)

  logic [8:0] ever_unknown = '0;   // bit k set once n[k] was X or Z at a sample

  task automatic sample();
    for (int k = 0; k < 9; k++)
      if ($isunknown(n[k])) ever_unknown[k] = 1'b1;
    $display("SAMPLE time %0d ns n %09b", $time, n);
  endtask

  initial begin
    int wrong;
    #0 sample();
    #1 sample();
    #9 sample();
    #90 sample();
    #900 sample();
    wrong = 0;
    for (int k = 0; k < 9; k++)
      if (!$isunknown(n[k]) && n[k] !== RESET_WORD[k]) wrong++;
    $display("unknown_bits = %0d", $countones(ever_unknown));
    $display("reset_wrong_bits = %0d", wrong);
    $finish;
  end

endmodule
