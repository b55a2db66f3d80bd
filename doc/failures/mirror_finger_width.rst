Tail copies at twice their reference current
============================================

Seen
   In the first operating point of stage 3 alone at tt (schematic) the input tails carried 195 uA
   against the 100 uA that their width ratio to the stage reference diode
   promised. The input pair sat in triode and the outputs fell to 37 mV.

Cause
   The reference diode is four separate w=5u, l=2u instances, while each
   tail was one w=100u instance. At 1 uA/um and L = 2 um the kit's NMOS
   carries 0.99, 1.24, 1.58 and 2.43 uA/um for widths of 5, 10, 20 and
   100 um at the same Vgs (standalone operating point of the kit's device at tt), so a width
   ratio is not a current ratio.

Fix
   Every mirror device is built from fingers of its reference's own width
   (``ng`` set so that w/ng equals the unit). A w=100u, ng=10 device matched
   a w=10u device to the digit in the same run.
