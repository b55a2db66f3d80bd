Every sclk edge counted twice in the mixed-signal bench
=======================================================

Seen
   In the first trim_write runs, ppf_trim under d_cosim ignored every
   frame: the register saw ten bits in a five-bit frame and held the reset
   code.

Cause
   The input bridges had separate low and high thresholds. Between them the
   bridge output is x, and Verilog counts both 0 to x and x to 1 as rising
   edges, so each real sclk edge clocked the shift register twice.

Fix
   The input bridges use one threshold at half the supply, so an edge goes
   from 0 to 1 directly. The bench reads the code back from the trim
   outputs after the write (row trim_write_code).
