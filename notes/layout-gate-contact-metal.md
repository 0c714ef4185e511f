# Tail gate contact outside its Metal1

The first drawing of `latch_pair` failed Cnt.h, M1.c and M1.c1 at the three
tail nMOS, once each, at the right-hand end of the gate bar. We had placed
seven gate contacts from 0.6 um at a 0.45 um pitch, so the last one ended at
3.38 um, while the Metal1 bar over them stopped at 3.35 um.

The contacts now start at 0.56 um and the Metal1 bar runs from 0.43 to
3.39 um, which gives every contact its 0.05 um endcap in Metal1 and keeps the
GatPoly enclosure. DRC has been clean there since.
