# Trim procedure test inputs

Hand-written measurement files (`frequency,gain_dB`, Hz and dB) that the trim procedure must reject, each with
its own message. tests/test_trim.py reads them; the good files are synthesised at test time
(tests/trim_synth.py) and written to a temporary folder.

| File | Fault | Part of the message |
|---|---|---|
| garbled.csv | a letter O in a frequency (78O00) | cannot parse line |
| missing_tone.csv | no 78 kHz row | missing tone |
| doubled_tone.csv | two 78 kHz rows | doubled tone |
| nan_value.csv | 78 kHz gain is nan | not a finite number |
| inf_value.csv | 1 kHz gain is inf | not a finite number |
| reference_6db_off.csv | 1 kHz reference at -6 dB | outside the +-0.3 dB window |
| above_reference.csv | 78 kHz gain above the reference | is not below the 1 kHz reference |
| unknown_tone.csv | an extra 52 kHz row | unknown tone |
| empty.csv | zero bytes | no measurement rows |
| out_of_range.csv | 78 kHz at -60 dB (a probe off): unrounded t far below -24 | outside the trim range |
