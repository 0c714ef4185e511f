# Termination centre raised from 1.7 V to 5/6 of vcc

With vtt at 1.7 V (typ) as a fixed fraction of vcc, the CTLE input pair works
out at about 1.5 V collector to emitter in the fast corner (vcc 2.625 V, -40 C) with no
signal at all: the output common mode is vcc - 0.3 V and the emitters sit only
one VBE (0.9 V) below vtt. A long run at the pad (0.4 V differential at the
input) adds the output swing and the emitter's drop and takes it near 1.8 V,
past the 1.5 V limit of npn13G2.

A DC sweep of the CTLE input at fast confirmed the trend at an intermediate
setting (vtt = 0.8 vcc): 1.50 V at 0.4 V differential input, 1.65 V at 0.6 V.

Fix: vtt = 5/6 vcc (2.08 V typ, 2.19 V fast, 1.98 V slow and cold, less 4 to
37 mV of base-current drop when the CTLE is connected). At fast the worst
collector to emitter voltage is now 1.42 V at 0.4 V differential input (DC
sweep) and 1.47 V under a 1 GHz, 0.8 Vppd square with 20 ps edges applied
straight to the CTLE pins. The input pair sees at most +0.34 V base to
collector at cold, which the HBT takes without saturating, and the tails keep
more than 0.6 V of drain at cold. The higher emitters would put the lv tail
drains at 1.4 V at fast, so each tail has a 100 ohm rppd between emitter and
drain that drops 0.2 V (the drain now peaks at 1.20 V).
