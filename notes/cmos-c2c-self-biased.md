# cml2cmos: self-biased complementary amplifier starved

A self-biased complementary differential amplifier (NMOS and PMOS pairs, both tails
gated from the bias inverter's output) was tried with its inputs at 0.42 of the
follower emitters (0.65 V common mode at typ). At typ it drew 54 uA, its PMOS tail sat
at 1.11 V to 1.19 V and its NMOS tail at 0.04 V to 0.19 V, and the delay from the
input crossing to the amplifier output was 265 to 320 ps. With vdd at 1.2 V the two
threshold voltages leave the tails almost no headroom, and at ss and -40 C they leave
less. It was dropped for the NMOS pair with a mirror load, tail from vbn.
