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

Still open
   XMP7 8.3/4 um balances the two corners, and the least margin of the bias
   at rest reads (mV, device):

   ========================  ==========  ==========  =========  ==========
   Case                      PMOS units  PMOS casc.  gm units   XMN1
   ========================  ==========  ==========  =========  ==========
   tt                        28.4 XMP1   146 XMP3    114 XMN2   227
   ss_cold                   7.8 XMP1    282 XMP3    213 XMN2   62.5
   ss_cold code 27           13.8 XMP1   277 XMP3    214 XMN2   25.2
   ss_cold code 31           16.9 XMP1   274 XMP3    214 XMN2   6.5
   ff_hot                    52.5 XMP1   7.8 XMP3    25.2 XMN2  378
   ff, 85 C, 1.08 V, bcs     39.0 XMP1   21.9 XMP3   13.4 XMN2  149
   ff_wcs                    28.5 XMP1   30.2 XMP3   11.8 XMN2  213
   ss_bcs                    13.9 XMP1   277 XMP3    214 XMN2   24.6
   ========================  ==========  ==========  =========  ==========

   A cascode bias that follows the cascode and the unit over the corners
   (XMP7 at the mirror unit's length, or a self-cascode pair of a unit and a
   cascode), or PMOS units at a higher density at the same gate area, which
   widens the room itself, is the next step. XMN1 at ss_cold code 31 wants
   the replica cascode's bias moved against the gm units, which keep
   11.8 mV at ff_wcs.
