# Trim procedure test inputs: the DC step (offset code)

Hand-written DC files (`ofs_code,out_minus_in_mV`: integer offset code, out - in in mV) that the trim
procedure's DC step must reject, each with its own message. tests/test_trim_dc.py reads them; the good files
are synthesised at test time and written to a temporary folder. The good pair the faults start from is
out - in = +7.3 mV at code 0 and -15.1 mV at code -32 (step 0.7 mV per code, ofs = -10).

| File | Fault | Part of the message |
|---|---|---|
| garbled.csv | a letter l in place of a 1 in a reading (-15.l) | cannot parse line 3 |
| code_not_integer.csv | the code written 0.0, not an integer | cannot parse line 2 (is not an integer offset code) |
| empty.csv | zero bytes | no DC readings |
| header_only.csv | the header line and a blank line, no rows | no DC readings |
| missing_zero.csv | no row at code 0 | missing reading at offset code 0 |
| no_end.csv | only the row at code 0 | no end reading |
| doubled_zero.csv | two rows at code 0 | doubled reading |
| doubled_end.csv | the end written twice, as +31 and as 31 | doubled reading |
| nan_reading.csv | the reading at code 0 is nan | not a finite number |
| inf_reading.csv | the reading at code -32 is -inf | not a finite number |
| unknown_code.csv | an extra row at code 16 | unexpected offset code |
| both_ends.csv | rows at -32 and at +31 | both ends read |
| zero_step.csv | the same reading at 0 and -32 (a dead DAC) | has the wrong sign |
| negative_step.csv | the output rises as the code falls (step -0.7 mV) | has the wrong sign |
| swapped_end.csv | the good pair's -32 reading written at +31 | has the wrong sign |
| step_too_small.csv | step 0.3 mV per code (code 0 and +31) | outside the step window |
| step_too_large.csv | step 1.4 mV per code, twice the good pair's | outside the step window |
| code_out_of_range.csv | +40 mV at code 0, step 0.7 mV: ofs = -57 | outside the offset range |
