# cap_cmim reader test inputs

Hand-written SPICE files for cells/cap_cmim.py (tests/test_cap_cmim.py): one op-amp subcircuit whose
Miller capacitor XCc is 40 x 25 um (a known answer: 1.5 fF/um2 x 1000 um2 + 40 aF/um x 130 um = 1.5052 pF),
typed on one line and on a continuation line, and files that the reader must refuse: the line missing, a
size that is no number, w given twice, a device of another kind under the name, an unclosed subcircuit.
