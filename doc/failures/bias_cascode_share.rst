Bias core's PMOS cascode and mirror short of room at rest
=========================================================

Seen
   The headroom bench (``signoff sim design/crossings.toml headroom
   --schematic``, every block on its schematic, reset code) at ff_hot put the
   core's PMOS cascode XMP3 0.7 mV above its Vdsat, with XMP7 at 8/4 um. The
   rule is 10 mV for every device of the bias outside the trim switches and
   the start-up devices. At ss_cold's top code the wide side's cascode XMN1
   read 6.1 mV (XMP7 at 8.6 um, the new trim string at code 31).

Cause
   XMP1 and its cascode XMP3 form a low-voltage cascode diode, so their two
   margins add up to Vsg - Vdsat(XMP1) - Vdsat(XMP3), and XMP7 only shares
   that room. The sum is about 60 mV at ff_hot and about 290 mV at ss_cold,
   and the long XMP7 (l = 4 um, strong inversion) does not follow the short
   cascode over the corners: at ss_cold it gives XMP3 280 mV and leaves XMP1
   under 12 mV, at ff_hot it gives XMP1 59 mV and XMP3 under 1 mV.

Attempts
   All from the headroom bench on the schematic, reset code unless named.

   1. XMP7 16/4 um: XMP3 took the whole share and the PMOS mirror units fell
      to -56.8 mV at ff_hot and -54.0 mV at ss_cold.
   2. XMP7 9.5/4 um: XMP3 33.2 mV and XMP1 28.3 mV at ff_hot, but XMP1
      -5.6 mV and the output units XMP11 to XMP18 -4.0 mV at ss_cold.
   3. XMP7 8.6/4 um: XMP3 14.6 mV at ff_hot, XMP1 4.2 mV at ss_cold; at
      ss_cold code 31 XMN1 6.1 mV.

   Each 0.1 um of XMP7 moves about 2.3 mV from XMP1 to XMP3 at ff_hot and
   1.2 mV at ss_cold, so no width gives both 10 mV at both corners.

   4. XMP7 8.3/4 um balanced the two corners at 7.8 mV each (XMP1 at
      ss_cold, XMP3 at ff_hot), still short.
   5. XMP7 at the same W/L and shorter: 4.15/2 um read 12.6 and 6.6 mV,
      2.1/1 um 18.9 and 6.9 mV (XMP3 at ff_hot, XMP1 at ss_cold), so the
      share tracks better the closer XMP7's length comes to the cascode's.

Fix
   XMP7 is 1.1/0.5 um, at the cascode's length, so its Vsg follows the
   cascodes' over the corners. At 1.05 um the start-up transient at
   ss_cold stopped on a time step too small at the string's foot, so the
   width keeps a little away from that case. The least margin of the bias
   at rest now reads (mV, device):

   ========================  ==========  ==========  =========  ==========
   Case                      PMOS units  PMOS casc.  gm units   XMN1
   ========================  ==========  ==========  =========  ==========
   tt                        24.1 XMP1   151 XMP3    115 XMN2   227
   ss_cold                   12.1 XMP1   277 XMP3    213 XMN2   62.9
   ss_cold code 27           16.8 XMP1   274 XMP3    214 XMN2   25.5
   ss_cold code 31           19.1 XMP1   272 XMP3    214 XMN2   6.7
   ff_hot                    35.2 XMP1   26.0 XMP3   25.8 XMN2  377
   ff, 85 C, 1.08 V, bcs     23.2 XMP1   38.4 XMP3   14.0 XMN2  148
   ff_wcs                    16.6 XMP1   42.7 XMP3   12.3 XMN2  212
   ss_bcs                    16.9 XMP1   274 XMP3    214 XMN2   24.9
   ========================  ==========  ==========  =========  ==========

   The cascode bias (XMP7, XMN12) and the NMOS diode and replica keep at
   least 69 mV in every case.

Still open
   XMN1 at ss_cold code 31 (6.7 mV) is short of 10 mV, where 30 mV is
   wanted at the top codes. It wants the replica cascode's bias moved
   against the gm units, which keep 12.3 mV at ff_wcs, so the two need a
   replica that follows the core over the corners as XMP7 now does.
