Sequencer ran at twice the clock rate
=====================================

With the input adc_bridge thresholds at 0.3 and 0.7 of vdd, every state of the sequencer lasted half its length in the cosim bench at tt (schematic): hold_clk was 50, clear_clk 5 and test_hold_clk 150. The bridge drives x while its input lies between in_low and in_high, and Icarus counts both 0 to x and x to 1 as rising edges, so each clock edge advanced the sequencer twice. The bridge now has a single threshold at half of vdd (in_low equal to in_high), which gives 100, 10 and 300 clocks.
