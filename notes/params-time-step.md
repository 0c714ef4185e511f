# Time steps of the params bench

The params bench runs four transients. The channel-only run uses 1 ps, so it needs no
study. The other three were checked at typ with `benches/params_step_study.py`
(schematic, 20 December, the bench's decks as committed with this note).

| run | step | against | result |
|---|---|---|---|
| front-end PRBS, 120 bits, tables at 16 phases, both summers | 2 ps | 1 ps | worst entry differs by 4.83 mV, 1.84 % of the 262.1 mV main cursor |
| the same | 3 ps | 1 ps | 12.6 mV, 4.8 % of the main cursor, so not used (128 bits, same sources) |
| tap input and threshold code steps, 0.5 ns after each | 1 ps | 0.5 ps | settling 85.1 and 156.5 ps against 85.3 and 157.3 ps, steps within 0.001 mV |
| tap code settling, 60 ns | 50 ps | 5 ps | settling 5042 against 5056 ps, step -31.313 mV in both |
| the same | 100 ps | 5 ps | 4990 ps, not used |

The lane's rule (eye and cursors within 2 % of the eye height) holds for the front end:
the model's eye at typ is 419.4 mV (CI's run of commit 2d1a8b7), so the worst entry is
1.15 % of it. With breakpoint-free sources every step is the 2 ps step; in the earlier
bench, whose PWL sources added a step at each corner of their waves, the same comparison
over 96 bits gave 3.70 mV. The tap code settles as a slow RC with a creeping tail, so its
reference is 5 ps rather than 1 ps, which costs about 15 CPU minutes over 60 ns; its
window stays 60 ns, because the creep moves the last 1 % crossing (the settling read
over a 40 ns window is 9 to 12 % shorter at the four corners).
