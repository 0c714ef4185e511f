# Slicer bench: full scale beyond the sweep at cold and fast_cold_rcwide

Seen: `signoff sim benches/crossed.toml slicer` stopped at the locked cold corner and at
the crossing fast_cold_rcwide with `measure t255, tm255 found nothing` (schematic, 20
December). Every other code was read at both.

Cause: the deck swept the input from -0.28 to 0.28 V per side, so it reached thresholds
of 560 mV at most. The threshold step grows at cold and with high-sheet rppd, and code 255
lands beyond that window: 586.8 mV at cold and 598.9 mV at fast_cold_rcwide (note "Slicer
DAC: bit switches past 1.32 V when hot at the high supply" holds every corner's figures).
The model bench's threshold sweep met the same limit at cold and was widened for it (note
"Parameters: the threshold sweep misses the full-scale codes at cold").

Fix: the deck now sweeps +-0.36 V per side, which reaches thresholds of 720 mV, and reads
code 255 at all four locked corners and all eight crossings. The figure still fails where
the DAC is wrong. With a scratch copy of the cell whose bit 7 has half its units, the bench
read a full scale of +-384.7 mV at typ and rows slicer_range_pos and slicer_range_neg
missed; with the sign switches' gates swapped it read +512.5 mV at code -255 and -512.5 mV
at code +255, and both rows missed (`signoff sim benches/crossed.toml slicer --corner typ`,
schematic, 20 December; the copies were not committed). A threshold beyond 720 mV finds no
crossing, and the bench then stops with the measure that found nothing.

The deck also prints the sign pair's largest VCE, which project row slicer_sign_vce holds
under the plan's 1.5 V. With a scratch copy of the cell whose sign base diodes were
shorted, the row missed at fast with 1.687 V.
