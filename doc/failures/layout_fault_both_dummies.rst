Layout fault that hit both mirror dummies
=========================================

The first version of tests/faults/layout_dummy_on_x.patch picked the dummy by its token, dummy:xm1, which both ends of the mirror row share. Both dummies went onto x, and LVS reported W = 13.44 um for M1, twelve units instead of the eleven that the fault describes. The patch now picks the dummy that follows an M1 piece, which is the right end one alone, and LVS reports W = 12.32 um against 11.2 um.
