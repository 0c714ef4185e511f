# PRBS run's operating point: the codes now start as the pulse run's

Seen: in the last full run (CI's command on a fresh clone) the lane's PRBS run spent
about 50 minutes in gmin and source stepping at typ and slow and stopped with no
operating point, while the pulse run before it converged at every corner. Fast and
cold converged and carried 0 errors in 144 bits.

Cause: the two runs differ at t = 0 only in their codes (the pulse run has the taps
off and the thresholds at zero; the PRBS run the codes computed from the pulse
response). With tap codes set, gmin stepping meets the fold in the summer's taps
(notes/lane-op-convergence.md, W2); seeding it with every node of the pulse run's
operating point as a nodeset did not help at typ and slow.

Fix: the PRBS run's code sources start at the pulse run's codes and step to the
computed codes at 0.6 ns, with 20 ps edges, as the logic writes its codes after
power-up. Its circuit at t = 0 is then the pulse run's (the transmitter, aggressor
and clock sources all start at 0 V behind their coupling capacitors), so its
operating point is the one that already converged; no nodeset is given. The 2.4 ns
from the step to the first compared bit cover the DACs' settling (under 60 ps in
the summer bench).

Seen next: after the bias diode was widened (notes/spec-bias-density.md) the pulse run's
own operating point failed at slow ("Transient op failed ... xrx.xctle.xq1"), while typ,
fast and cold converged. Fix: the lane decks step gmin by a factor of 100
(`.options gminfactor=100`), which steps over the fold W1 of notes/lane-op-convergence.md.
Op-only copies of the pulse deck (dev decks, not committed) then converged at every
corner (typ 32 s, fast 18 s, cold 19 s of CPU; slow within 2.5 minutes), and failed at slow with factors of 10 and 30.
