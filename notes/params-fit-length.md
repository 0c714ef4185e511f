# How many PRBS bits the front end's fit needs

The front end's pulse tables come from a least-squares fit over a PRBS7 run with the
aggressor switching (design review L13): per phase, 12 victim lags, 13 aggressor lags
and an offset, 26 unknowns. The run used to be 240 bits with the first 24 left out, and
it cost three quarters of the parameter measurement. The summers see a bit 12.5 UI after
it is sent, so the last 14 bits of a run never reach a sampling instant before the run
ends; 120 bits with the first 12 left out still give 94 samples per fit, 3.6 per unknown.

We fitted the first 120 and 104 bits of the 240-bit runs of CI's run of commit 2d1a8b7
at every corner (schematic) with `benches/params_step_study.py shorter`, and compared
every entry of the tables (16 phases, every lag) with the whole run's:

| corner | residual, 240 bits | 120 bits: worst victim, crosstalk entry, residual | 104 bits: the same |
|---|---|---|---|
| typ | 6.58 mV | 0.92, 1.82, 6.55 mV | 1.06, 1.93, 6.82 mV |
| slow | 5.48 | 0.72, 1.55, 5.54 | 0.95, 1.77, 5.74 |
| fast | 9.83 | 1.57, 1.71, 9.14 | 1.60, 2.26, 9.43 |
| cold | 7.32 | 0.96, 2.73, 6.86 | 1.35, 2.92, 6.97 |

The residual does not grow as the run shortens, so the fit stays well conditioned; the
largest change, 2.73 mV at cold, is 0.6 % of that corner's 447 mV model eye, against the
2 % that the lane's rule allows. We kept 120 bits rather than 104: a whole PRBS7 period
with every victim pattern in it, at 1 ns more run than 104 bits.
