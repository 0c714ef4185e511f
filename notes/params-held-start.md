# Front-end run: a held start that cost 80 CPU seconds at slow

Seen: the front-end run solves its operating point with the default solver and runs the
transient under KLU from it, as the lane does (notes/lane-klu-two-step.md), with one
`.ic` line per node of the operating point. At slow the transient's initial point alone
then took 82.5 CPU s (a 10 ps run of the deck), against 5.7 s at typ. KLU's own
operating point passed at slow in one deck and, in the same circuit with one zero-volt
source more, printed "singular matrix" twice before gmin stepping, which the bench's
ngspice runner fails. The default solver throughout cost about half as much again as
KLU over the whole run at typ.

Cause: not found. We suspect the holds on the bench parts: inductors and 0.05 ohm
resistors of the channel and the coupling join nodes that `print all` gives to seven
digits, so neighbouring holds disagree. The slice's own nodes still take longer to
settle at slow than at typ.

Fix: the bench parts' nodes (transmitters, channel, far-end terminations, the clock's
source and coupling) are left free and only the slice's nodes are held. The initial
point then took 34.5 CPU s at slow and 3.1 s at typ (10 ps runs, the same decks), and
the tables at typ and slow stay within 2 mV of the earlier bench's
(notes/params-cpu.md). KLU's own operating point is not used.

Cause, found later: each `.ic` line makes ngspice look up the held node's row in every
column of the matrix at every iteration of the initial point (ZeroNoncurRow in its
cktload.c), and under KLU that search is slow. With the 850 holds of the slice's nodes
the initial point of the present decks took 233 iterations and 30 s of loading, 0.13 s
per iteration against 7 ms per iteration of the transient, at typ as at slow (ngspice's
`rusage`, 10 ps runs of the model bench's decks, 20 December); holding every node made
the search longer still.

Fix: the transient solves its own initial point under KLU with no holds, 6.9 CPU s at
typ and 12 at slow in the same 10 ps runs. At slow KLU prints "singular matrix" on its
way before gmin stepping converges, so the runner lets that phrase pass in this run
only, and the bench then checks that the transient's first sample of each summer output
equals the default solver's point within 0.1 mV. When it does not, or the run fails, the
transient runs again from the held start. In the model bench's dev runs at the four
corners the first samples agreed and the held start was not needed (notes/params-cpu.md).
The lane's transient (benches/lane.py) holds every node of the slice the same way; its
cost there was not measured.
