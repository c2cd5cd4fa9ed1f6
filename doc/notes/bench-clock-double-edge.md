# Sequencer stepping twice a clock

In the first whole-converter run READY came 12.0 us after EN where the sequence needs about
21 us, and every burst slot lasted three clocks instead of six.

- Cause: the input bridge had separate low and high thresholds (0.3 and 0.7 of DVDD). Between
  them it passes an unknown level, so every clock edge reached the RTL as 0 to x and x to 1,
  and Verilog counts both as rising edges.
- Fix: one threshold at half of DVDD, so no unknown level is ever passed. A printout of the
  inputs inside the co-simulated model then showed one edge a clock.
