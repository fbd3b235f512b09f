No room for the reset riser beside the delay rows
=================================================

The first floorplan of medhold_latch placed the slow inverters' rows beside the logic rows in the same bands. Rows in one band share track heights, so the reset tracks of the delay rows could reach a riser only by crossing armb's tracks in the logic rows, and the drawing stopped with "no room for the riser of reset". Each band now holds one row, with the reset delay xd1 to xd3 at the start of the arm rows and the arm delay xad1 and xad2 at the start of the peak rows, which also keeps the four rows at about the same length.
