Bit count cleared and read on the same cs_n edge
================================================

Seen
   A first version of ppf_trim cleared the frame's bit count
   asynchronously with cs_n and took the word on the rising edge of cs_n,
   which reads the same count.

Cause
   Clear and capture race on one edge, so the word could be taken from a
   count already cleared.

Fix
   A frame_start flop is held set while cs_n is high or reset is asserted,
   and the first sclk edge of a frame loads the count with one. The count
   is only cleared by sclk, which is idle while cs_n is high, so it is
   settled when cs_n rises.
