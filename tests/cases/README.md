# Test cases

| file | what it is |
|---|---|
| rc_ladder.sp | a two-section RC ladder (1 kohm, 1 pF) whose f-3dB is 59.57 MHz; the tests run it in ngspice and read its tables |
| char_example.csv | a characterisation table of round, hand-chosen figures near the unit's, for the design tests |
