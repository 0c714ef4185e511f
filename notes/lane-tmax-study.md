# Lane: time step convergence at typ

TMAX sets the lane's time step, so it is the accuracy control. We ran the same typical lane
(239.4 UI, pulse deck and PRBS run, everything else equal) at TMAX = 1, 2 and 3 ps and held
each against the 1 ps run. The acceptance rule is that the eye and every cursor stay within
2 % of the eye height (6.8 mV here).

| figure | 1 ps | 2 ps | 3 ps |
|---|---|---|---|
| eye height, summer E (mVppd) | 339.6 | 335.6 | 325.0 |
| eye height, summer O (mVppd) | 347.9 | 344.2 | 334.7 |
| eye width, summer E / O (UI) | 0.828 / 0.853 | 0.827 / 0.848 | 0.826 / 0.843 |
| hpre / h0 / h1 (mV) | 14.88 / 232.58 / 4.34 | 16.40 / 231.72 / 3.82 | 18.22 / 228.83 / 3.75 |
| h2 / h3 / h4 (mV) | -6.73 / -4.30 / -4.52 | -6.78 / -4.28 / -4.51 | -6.72 / -4.33 / -4.55 |
| largest move against 1 ps (mV) | | 4.0 (eye E) | 14.6 (eye E) |
| transient CPU (s) | 838 | 477 | 416 |

At 2 ps every figure is within 4.0 mV of the 1 ps run (1.2 % of the eye height). At 3 ps
the eye closes by 14.6 mV (4.3 %), so 3 ps fails the rule, and it would have saved only 13 % of
the transient's CPU. The lane stays at TMAX = 2 ps. The set-up time into the first CMOS 1:2 moves most
with the step (271, 276 and 183 ps).

These runs raised the CMOS supplies at 2.1 to 2.4 ns (a trial described in the note on the
lane's CMOS words). That changes the tree's start and not the accuracy of the step.
