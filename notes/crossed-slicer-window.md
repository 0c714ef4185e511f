# Slicer bench: full scale beyond the sweep at cold and fast_cold_rcwide

Seen: `signoff sim benches/crossed.toml slicer` stopped at the locked cold corner and at
the crossing fast_cold_rcwide with `measure t255, tm255 found nothing` (schematic, 20
December). Every other code was read at both.

Cause: the deck sweeps the input from -0.28 to 0.28 V per side, so it reaches thresholds
of 560 mV at most. The threshold step grows at cold and with high-sheet rppd, and code 255
lands beyond that window. A copy of the deck swept over 0.36 V per side (run by hand
through a scratch configuration that includes `benches/crossed.toml`) read:

| corner | step (mV per code) | full scale, codes +255 / -255 (mV) | slope error (%) |
|---|---|---|---|
| cold | 2.290 | +586.7 / -586.7 | 4.58 |
| fast_cold_rcwide | 2.339 | +599.1 / -599.1 | 1.57 |

So the slicer works at both, and the figure that fails is the bench's window. The model
bench's threshold sweep met the same limit at cold and was widened for it (note
"Parameters: the threshold sweep misses the full-scale codes at cold").

Fix for the bench's owner: sweep to at least 0.32 V per side, which covers 640 mV.
