# term_cal comparator: no gain from an lv pair at 1.14 V, then hysteresis

The first comparator took `rep` and `ref` down one VBE with emitter followers and
compared them in an sg13_lv NMOS pair with a PMOS mirror load on vdd. At typ the pair
sat with 0.1 V from drain to source: the followers leave the gates near 0.96 V, and the
mirror's diode takes 0.68 V from vdd, so the pair ran in triode and the stage had a
gain near one. At vdd = 1.14 V there is no input level that keeps tail, pair and
mirror all in saturation.

We now compare in an npn13G2 pair on vcc with resistor loads at L1 levels and convert
with `cml2cmos`. One such stage was not enough: the converter's cross-coupled
inverters give it hysteresis, and with a pair gain of about 6 the trip moved by
4 mV with the sweep direction, half a code. A second L1 stage brings the
hysteresis to within 1 mV at the replica, against about 7 mV a code at typ.
