# term bench: operating points of the replica at every code

One operating point with 32 copies of `term_cal` (one a code) did not converge at
typ within ten minutes: gmin and source stepping both failed. The term bench now
sweeps one `term_cal` through the codes with a dc sweep, each code pin exactly 0 or
vdd at every step. At slow that sweep stalled after code 3 with a singular matrix
on the internal nodes of the replica's rppd chains, and the 32 terminations of the
ac deck gave a singular first iteration at cold. Both decks now set `rshunt` to
1 G, which is far above every resistance in the cells. The slow sweep still needs
gmin steps at some codes, and costs about 20 CPU seconds of the bench's 29.
