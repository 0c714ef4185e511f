# Time steps of the params bench

The params bench runs four transients. The channel-only run uses 1 ps and the fast
settling run 0.5 ps, so neither needs a study. The other two were checked at typ with
`benches/params_step_study.py` (schematic, run folder of the params bench's typ
environment, 20 December).

| run | step | against | result |
|---|---|---|---|
| front-end PRBS, 96 bits, fitted tables at 16 phases, both summers | 2 ps | 1 ps | worst entry differs by 3.70 mV, 1.39 % of the 265.4 mV main cursor |
| tap code settling, 60 ns | 20 ps | 5 ps | settling 41274 against 41288 ps, step -29.442 mV in both |

The lane's rule (eye and cursors within 2 % of the eye height) holds for the front end
with room to spare, since the eye height is larger than the main cursor. The tap code
settles as a slow RC, so its reference is 5 ps rather than 1 ps: a 1 ps run of 60 ns
costs about 15 CPU minutes.
