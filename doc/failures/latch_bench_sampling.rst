Latch bench counted good levels as errors
=========================================

The first latch bench compared sampled outputs in the control language with "let high = sample > supply/2". In a control line ">" redirects the output to a file, so the vector was never made and the run gave no value. With that fixed, the bench cleared each sample to -1 before its meas and counted any negative sample as a failed measure, but an output at vss sits a few microvolts below zero, and tt and ss_cold reported 4 errors on a correct sequence. The bench now linearizes the transient and reads each check from the vector at its time index, with the comparison written as gt, so there is no stale value and no meas to fail.
