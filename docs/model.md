# The real-number model

`rx_model` (in `model/`) stands where the transistor slice stands and meets the logic at
the same pins (see Block interfaces, section "Logic and model"). It carries the slice from
the transmitter to the tree's 250 MHz words as a handful of equations, one evaluation a
symbol, so that a training run of 400 us and a PRBS31 run of a million bits take seconds
where the transistor lane would need more than a CPU-year. Every number in it comes from a parameter file, which the
model bench writes into its run folder after measuring the blocks on transistors at its
corner. The logic bench keeps a fixed file of its own in `tests/cases/`.

## Equations

We number the symbols `n = 0, 1, 2, ...` from the transmitter's first bit. Symbol `n`
has its reference instant at `n UI`; the even phase (E) decides the even symbols and the
odd phase (O) the odd ones. The sent symbols are `a[n] = +-1` and the aggressor's
`g[n] = +-1`; symbols before the first are 0.

The summer of phase P (E or O) at time `(n + j/16) UI`, for `j = 0 .. 15`, is

    y_P(n, j) = sum_k p_P[k](j) a[n-k] + sum_k x_P[k](j) g[n-k] - sum_{k=2..4} T_k(c_k) d[m-k] + o_P + w_P[n]

- `p_P[k](j)` is the victim pulse, `x_P[k](j)` the crosstalk pulse, both tabulated at 16
  phases a UI for every lag `k` (negative `k` are pre-cursors);
- `T_k(c)` is tail tap `k`'s step curve at signed code `c`, and `d[m-k] = +-1` are the
  decisions that feed it (a positive code subtracts `d`);
- `o_P` is the summer's offset and `w_P[n]` seeded Gaussian noise of rms `noise`, drawn
  once a symbol and summer.

While `mute` is set, the main pair is replaced by its dummy: the two pulse sums drop out
and `o_P` becomes the mute offset. The taps stay, as they do in the circuit.

A slicer samples `y_P` at the decision instant `(n + phase/16) UI`. The pulses there,
`p_P[k] = p_P[k](phase)`, are interpolated linearly between table phases (across into
lag `k + 1` above phase 15), so the decision is the same number that the waveform shows.
In phase P the two data slicers decide

    d[n] = 1  when  y_P(n, phase) > V(c_sel) + v_sel

where the other phase's previous decision `d[n-1]` selects the slicer: the `+h1` slicer
(code `thr_ep` or `thr_op`) after a one and the `-h1` slicer (`thr_en` or `thr_on`)
after a zero. `V(c)` is the measured code-to-threshold curve, one for every slicer since
every slicer front is the same cell, and `v_sel` the slicer's own offset. A wrong decision therefore selects the wrong slicer for the next symbol,
as in the circuit. The error slicer decides `y_E` against `V(thr_x) + v_x + s_x` on the
even symbols that HBT line 0 carries (one in eight), and the parked dummy front on summer O
decides nothing. Here `s_x` is the error slicer's shift, which applies while `mute` is
clear. On data the error slicer sits near the top of the eye and decides mostly zeros, so
its latch runs one side warmer and trips above its DC curve. With the summer muted, the
offset trim holds it at its trip, where it decides ones and zeros alike and the shift is
gone.

The tap inputs change once every two UI. For the waveform we hold the taps of phase P's
symbol `m` over the two UI that end at `(m + tap_edge/16) UI`; at the decision instant
they are exactly `d[m-2]`, `d[m-3]` and `d[m-4]`.

### Timing

A code write takes effect for the decisions made `settle` after it; the model keeps
every write with its time, so a write between two symbols affects the second only if it
came `settle` before its decision instant. A group of 64 decisions leaves on `lines` at
the first rising edge of `ck250` that comes `latency` or more after the decision instant
of the group's first symbol, and `lines` then hold for one period of `ck250` (64 UI).
The line order and the rotation `r` are those of Block interfaces, section "Logic and
model": the word holds the 64 consecutive symbols from `64 q - r`, and `lines[8b + k]`
holds its symbol `8k + (ORDER[b] + r) mod 8`. So HBT line 0 always carries the symbols
`8m` whatever `r` is, and the error line its symbol.

`term_cmp` is the transistor sweep of `term_cal` against code, read from a table `settle`
after the code changes.

### Assertions

The model stops the run with a message (`$fatal`) when:

| case | why |
|---|---|
| a sign bit set with a zero magnitude, on any threshold or tap code | the register protocol writes a zero as sign 0 |
| a data threshold (`thr_ep`, `thr_en`, `thr_op`, `thr_on`) above 100 codes | +-200 mV range of a data slicer |
| the error or dummy threshold above 200 codes | +-400 mV range of the error slicer |
| `boost` not the code the pulses were measured at | the pulses hold for one boost code only |

Tap magnitudes have six bits, so every tap code is within range. The parameter file's
threshold and tap curves must cover their DACs' whole ranges, so every code the logic can
write has a measured value. The checks run on every
write (the boost check from the first write after time zero, since the logic's reset sets
the boost), so a logic that clamps wrongly fails in the model bench and the logic bench
alike.

### What the model leaves out

- The pulses hold for the termination code and boost they were measured at; `term_code`
  only drives `term_cmp`.
- The sampling phase is fixed: no clock jitter, and one decision instant for both phases.
- A tap holds its value for two UI and switches at once; at the decision instant this is
  exact, between instants it shapes only the eye's edges.
- The slicers are ideal comparators after their threshold and offset: no metastability
  and no hysteresis. The error slicer's self-heating enters as one constant per corner,
  the shift measured under the front-end run's pattern; on transistors it follows the
  share of zeros over some 5 ns.

## Parameter file

A plain text file, one `key = values` line each. `#` starts a comment; blank lines are
ignored. The first line that is not a comment must be `korspec-model-parameters 1`.
Values are numbers separated by spaces, in mV and ps. Every key below is required; an
unknown key, a missing key, a wrong count of values
or a word where a number belongs stops the model with a message naming the line.

| key | values | meaning | measured by |
|---|---|---|---|
| `corner` | one word | the corner's name, printed | |
| `ui` | 1 | unit interval, ps | |
| `phase` | 1 | decision instant in sixteenths of a UI after the reference instant, `0 <= phase < 16` | the model bench, from the model's eye |
| `boost` | 1 | CTLE boost code of the pulses | committed register default |
| `pulse_even[k]` | 16 | summer E's response to `a[n-k] = +1` at phases `j = 0 .. 15`, mV, one line a lag | least squares over a PRBS run of the front end, aggressor on, on bits of its own (section "Fit bits and lane bits") |
| `pulse_odd[k]` | 16 | the same for summer O | as above |
| `crosstalk_even[k]` | 16 | summer E's response to `g[n-k] = +1`, mV | as above |
| `crosstalk_odd[k]` | 16 | the same for summer O | as above |
| `offset` | 2 | summer offsets `o_E o_O`, mV | same fit (its constant) |
| `mute_offset` | 2 | summer offsets while muted, `E O`, mV | DC run with `mute` set |
| `slicer_offset` | 5 | own offsets of slicers E+ E- O+ O- and the error slicer, mV | mismatch sample, 0 at nominal |
| `threshold_code` | list | signed codes of the threshold curve, increasing, from -200 to 200 | DC sweeps of `slicer_front`: a few codes over a wide input window, then every code over a narrow one |
| `threshold_mv` | list | threshold at each of those codes, mV at the slicer input | as above |
| `tap_code` | list | signed codes of the tap curves, increasing, from -63 to 63 | `summer` with a tap input held |
| `tap2_mv`, `tap3_mv`, `tap4_mv` | list | step of each tap at each of those codes, mV subtracted for `d = +1` | as above |
| `tap_edge` | 1 | end of a tap's two-UI hold, sixteenths of a UI; `phase < tap_edge <= phase + 32` | `summer` step response |
| `noise` | 1 | rms of `w`, mV, added at each summer's output | `.noise` of the front end at summer E's output (`v(sep,sen)`) from 10 MHz to 40 GHz, at its PRBS run's operating point |
| `settle` | 1 | DAC and `term_cal` settling after a code write, ps | slicer and summer steps, to 1 % |
| `latency` | 1 | first symbol's decision instant to its word's `ck250` edge, ps; at least 64 UI | the path latency deck, plus `r` UI (section "Path latency") |
| `error_shift` | 1 | `s_x`, the error slicer's trip on data less its DC curve, mV; optional, 0 when not given | the front-end run, error slicer at codes 136 to 144 (section "Error slicer shift") |
| `term_cmp` | 32 | `term_cal`'s comparator at codes 0 to 31, 0 or 1 | DC sweep of `term` and `term_cal` |
| `rotation` | 1 | `r`, 0 to 7 | where the word boundary falls on the lines, set by the path latency and the 8 GHz edge on which the dividers leave reset |

Lags run from -8 to 23; a lag that is not given is zero, and `pulse_even[k]` and
`pulse_odd[k]` may be given for different lags. A lag given twice is an error. The
curves are interpolated linearly between their points. Only `error_shift` may be left
out: the logic bench's own files carry no transistor latch, and the model then takes 0.

A short example (most keys left out):

    korspec-model-parameters 1
    corner = typ
    ui = 62.5
    phase = 8
    boost = 4
    pulse_even[0] = 180 196 210 222 232 238 242 244 244 242 238 232 222 210 196 180
    offset = 0.4 -0.3
    threshold_code = -200 0 200
    threshold_mv = -400 0 400
    term_cmp = 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0

## Run settings

What is not a property of the slice is given to the simulation as plusargs, so a run
folder's parameter file stays the same for every run at its corner.

| plusarg | meaning | default |
|---|---|---|
| `+params=FILE` | the parameter file | required |
| `+victim=prbs7`, `prbs31` or `file` | the transmitter | `prbs31` |
| `+victim_seed=N` | PRBS start state | all ones |
| `+victim_file=FILE` | bits 0 and 1, any spacing, repeated when they run out | |
| `+aggressor=prbs7`, `prbs9`, `prbs15`, `prbs31` or `off` | the aggressor | `prbs9` |
| `+aggressor_seed=N` | its start state | `0x1C3` |
| `+noise_seed=N` | seed of `w` | 1 |
| `+trace=FILE` | one line a symbol: index, sent bit, aggressor bit, summer output at the decision instant, selected threshold with its offset, decision | off |
| `+wave=FILE` | both summers at 16 phases a UI over a window of symbols | off |
| `+wave_bits=FILE`, `+wave_aggressor=FILE` | the sent and aggressor bits inside the window | the running PRBS |
| `+wave_from=N`, `+wave_count=N` | the window's first symbol and length | opened by the bench, length of `wave_bits` |
| `+wave_no_noise` | no noise inside the window | noise on |

The PRBS generators are those of `korspec.prbs` (`s[n] = s[n-L] xor s[n-a]`, the logic's
checker uses the same), so a Python bench can rebuild every sent bit from the seeds.

A line of the wave file holds the symbol number, its sent bit, its decision, the
thresholds of the `+h1` and `-h1` slicers of its phase (offsets included), then for
summer E and then summer O the 16 samples of `y` and the 16 samples of the taps' part.
`korspec.model.wave_eye` reads the eye from it with the project's eye routine, as the
lane reads the transistors: each bit against the threshold that the previous sent bit
selects. With the DFE off it adds the taps back and decides every bit against the middle
of the two thresholds, which is what the logic's DFE bypass does to the slice. The first
24 symbols of the window are left out, because they still carry ISI from bits before it.

## Running it with the logic

`model/tb_model.sv` puts `rx_ctrl` (from `rtl/`) on the model and acts as the host. It
releases reset, waits for `status_done` and prints `train_us`, the time from the release
to the frozen codes, and the codes as the slice sees them. The transmitter sends PRBS7
while the logic trains, since the logic's line alignment looks for PRBS7. The bench then
turns the transmitter to PRBS31 and sets the checker to PRBS31. A checker that takes its
pattern from the line alignment does not lock then, so the bench aligns the lines again
in checker-only mode, which keeps the codes. It clears the counter and runs the requested
number of bits. It prints two counts: `errors` and `bits` compare the
model's decisions with the sent bits directly, and `checker_flags` is the logic's own
counter (three flags for each wrong symbol). The run fails when the two disagree about
whether there were errors, when the checker has not locked, or when the codes are not
frozen within `+train_limit_us` (1000 us). A failure that the logic reports at freeze is a
result, not a fault of the run: the bench prints `train_failures` (the failure bits set),
skips the checker's realignment and its comparison, and counts the model's own errors on
the codes the logic left. Last, with `+wave=FILE`, it opens the eye window.

The model bench (`benches/model.py`) trains at every phase and keeps the trained phase
with the highest eye; when the logic fails at every phase it takes the pulse's peak.
It prints `trainings_failed`, the runs of the long run and the eight rotations whose
codes froze with a failure bit set (row `training_failures`), and `train_us` only when
that is zero. With the planted fault `threshold_sign_pair` (the slicer front's sign
switches on swapped gates) every training failed at typ (9 of 9) and the long run counted
17 errors in 1,000,696 bits (a dev run of the model bench at typ on a patched copy,
parameters from the schematic, figures from the model). CI aims that fault at the slicer
bench's row slicer_range_pos, which reads code +255 at -512.5 mV (typ) and -586.8 mV
(cold) with it (dev run of the slicer bench on a patched copy of commit 5bb1d45,
schematic), for seconds against the model bench's minutes.

`model/run.py PARAMS FOLDER` builds the plusargs, runs the binary, keeps its log in the
run folder and prints the figures. With `--eye` it reads the eye on the lane's bits
(336 bits of PRBS7 from 0x5A and the default aggressor, or the files given with
`--eye-bits` and `--eye-aggressor`), noise off in the window as the
transistors have none, and prints the eye of each summer with the DFE on and off
(`model_eye_mv`, `model_eye_ui` for the worse summer, `_nodfe` with the DFE off). With
`--jitter-ps J` it also prints `margin_ui`, the horizontal margin at a bit error rate of
1e-12: on the noiseless window, the span around the decision instant where every bit
stays q = 7.03 noise rms (the parameter file's `noise`, summer E's output from 10 MHz to
40 GHz) from its selected threshold, less q times the jitter rms `J` at each edge. Noise
and jitter add here as the worst case of the window's bits, which is a pessimistic
estimate for those patterns and says nothing of longer ones.

| make target | what it runs |
|---|---|
| `make model-codes` | builds the model on fixed codes (`model/tb_codes.sv`), which the tests use |
| `make model-bench` | builds the logic on the model; `RTL_DIR` (default `rtl`) holds `rx_ctrl` |
| `make model-train` | training only: `train_us` and the codes |
| `make model-prbs31` | training, then 10^6 PRBS31 bits: `errors`, `bits` |
| `make model-eye` | training, then the eye window: the model's eyes with the DFE on and off, and the margin at 1e-12 for `JITTER_PS` (0.5 ps rms, an assumption for the bench clock and the clock buffers, not a measurement) |

`PARAMS` picks the parameter file, by default the logic bench's own
(`tests/cases/model_params_typ.txt`, written by `model_params_typ.py` beside it from the
typical lane's records).

An error count from the model is an estimate for the noise it assumes: Gaussian noise of
rms `noise` at the summer output, no random jitter (the sampling phase is fixed), and
the pulses of one least-squares fit. A run of 10^6 bits without error shows a rate below
about 3e-6 at that noise, not a rate at 1e-12.

## The model and lane benches

The `model` bench (`benches/model.py`) measures the blocks on transistors at its corner
(`korspec/params.py`), writes the parameter file into its run folder, builds the logic on
the model there, and runs it. The fitted pulses count their lags from the transmitter's
bit, so the bench recentres every table on summer E's largest sample less half a UI
and keeps that delay as part of the path's. The peak then sits at phase 8. `term_cmp` comes from `term_cal`'s own sweep
on transistors, and the bench fails when that cell is missing (design review P2).

The sampling phase is picked from the model's eye. The logic trains on the model at each
of the 16 phases of the tables, and the bench keeps the phase whose eye (DFE on, worse
summer) is highest; a phase at which training ends in a failure is left out. At that
phase it trains again, runs 10^6 PRBS31 bits, reads the eyes with the DFE on and off and
the margin at 1e-12 for the front end's `.noise` at summer E's output from 10 MHz to
40 GHz and 0.5 ps rms of assumed
random jitter. The dividers' reset fixes the word boundary for one slice, but the path
latency and the 8 GHz edge on which the reset is released still place it anywhere, so
the lines may start in any rotation: the phase sweep and the long run use rotation 1, and the bench then trains at each of
the eight rotations and prints the longest `train_us`, or fails when any rotation fails.

The `lane` bench (`benches/model.py --lane`) does the same in its own run, with the
eye window on the lane's bits and aggressor pattern, and then runs the transistor lane
on the codes that the logic found, with the aggressor at the delay of the channel sweep
(design review L8). Its slicer clock is placed so that the sampling instant, the clock
buffer's delay and the slicer's aperture (both measured in the same script) included,
falls on the model's phase; the lane prints how far its real instants are from it. It
prints the model's eye against the lane's as absolute percentages.

### Fit bits and lane bits

The lane judges the model on bits that the pulse fit never saw. Both transmitters of the
parameter measurement (the channel run and the front-end run) start from states of their
own, and the lane, the model's eye window and the model bench's eye keep the lane's:

| run | victim | aggressor | aggressor delay |
|---|---|---|---|
| channel and front-end fit (`korspec/params.py`) | PRBS7 from 0x18 | PRBS9 from 0x14C | the channel run's worst phase |
| lane, and the model's eye on its bits | PRBS7 from 0x5A | PRBS9 from 0x1C3 | the same delay |

The fit's states are the lane's moved on by 64 and 256 bits. The lane sends 233 bits of
each pattern, and the fit at most 200, so the fit's aggressor bits lie 256 to 455 bits
into PRBS9's period of 511, clear of the lane's by more than the fit's 13 aggressor lags.
Every lane sample therefore has an aggressor history that no fitted sample had, and a
unit test checks this. A PRBS7 victim repeats every 127 bits, so its own histories cannot
be kept apart; its start moves by half a period. The aggressor's delay is not a history
but a condition of the circuit: the crosstalk tables hold for one delay, so the lane runs
at the delay that the parameter measurement found. Both benches print both pairs.

On these bits the lane bench read (dev runs, schematic, worse summer, DFE on):

| corner | run | model's eye | lane's eye | height off | width off |
|---|---|---|---|---|---|
| typ | commit f8e74e0 | 407.6 mVppd, 0.919 UI | 385.3 mVppd, 0.880 UI | 5.8 % | 4.4 % |
| slow | commit 8e13f80 | 376.1 mVppd, 0.903 UI | 352.8 mVppd, 0.887 UI | 6.6 % | 1.8 % |

### Error slicer shift

The front-end run drives the error slicer's code through 136, 138, 140, 142 and 144, each
held for four of its decisions and changed just after its closing edge. These codes lie
among the 134 to 149 that the logic trained at the four corners, so the slicer decides
mostly zeros as in the lane. The bench measures the slicers' aperture and clock buffer
delay with the lane's own aperture deck, reads summer E at each of the error slicer's
closing edges plus the aperture, and reads the slicer's decision at the end of its hold.
Each sample less the DC threshold of its code (the measured curve, interpolated as the
model interpolates it) is a margin. The trip of the margins is the threshold that
explains the most decisions, the middle of the span between the highest margin decided
zero and the lowest decided one, and it is `error_shift`. The summer's samples gather in
clusters, and one code alone left no sample near the trip at fast, while steps of four
codes spread the margins so thin that a gap of 17 mV opened around the trip at typ. The
bench fails with fewer than three ones or three zeros, when the best threshold lies
outside the margins, or when no margin lies within 12 mV of the trip on either side.

### Path latency

A deck of its own carries a decision from slicer pair E to the tree's word: the pair
behind the slice's clock buffers (with the latches of the other pair, the error path
and the tap delays as the buffers' loads), its retime, the HBT dividers under the lane's
reset, the even 1:4, line 0 and the 1 GHz clock into CMOS, and the tree's carried
branch with the logic's inputs on it. A source drives the pair through the summer's
160 ohm per side with PRBS7 levels of 2 UI, centred on the pair's decision instants
(closing edge plus aperture). Line 0's bits after the release place its launches among
the pair's decisions, which must fit one place only. The first rising `ck250` after the
release puts out a word whose q5 to q7 hold line 0's launches 0 to 2 (the lane's word
boundary), which the bench checks. The latency of q7's decision to that edge plus seven
line bits of 8 UI is the latency of q0, line 0's earliest bit in the word. The model
counts from the word's first symbol, which comes `r` symbols before line 0's, so the
bench writes `latency` as that figure plus `r` UI for each rotation it runs. The model's
words still leave at its own `ck250` edges, so a word can reach the logic up to one word
later than on transistors, never earlier.

The lane bench reads the same latency on its own run, from line 0's first compared word
to its rising `ck250`, and prints it (`lane_path_latency_ps`) beside the model's.

The deck's figures, and the error slicer's shift, in dev runs of the model bench on
commit 2e505d1 (schematic). At typ that run's gap around the trip was 9 mV, over the
bench's 8 mV then, so typ's shift comes from a dev run of the lane bench on commit f8e74e0,
whose parameter part is the same:

| corner | path latency | shift | gap around the trip | ones decided | samples not explained by the trip |
|---|---|---|---|---|---|
| typ | 6986.4 ps | 20.41 mV | 9.01 mV | 13 of 54 | 1 |
| slow | 7644.2 ps | 13.49 mV | 4.38 mV | 10 of 54 | 2 |
| fast | 6536.7 ps | 21.82 mV | 0.77 mV | 14 of 54 | 0 |
| cold | 7563.1 ps | 16.97 mV | 3.35 mV | 5 of 54 | 1 |

At typ the lane itself read 6982.4 ps in that run of the lane bench, 4 ps from the deck,
and at slow 7642.4 ps (dev run of the lane bench on commit 8e13f80), 1.8 ps from it.

## Cost

The model evaluates each symbol once: a sum over the lags in use, one Gaussian draw per
summer and two comparisons. On the logic bench's parameters, a training run stretched to
385 us by the `TRAIN` register (`model/run.py --train-windows 1700`), followed by 10^6
PRBS31 bits, took 3.3 CPU seconds in Verilator 5.046 on the shared machine, against the
plan's 3 CPU minutes; the build takes about 25 s more.

The model bench runs the model 25 times (16 phases, the long run and eight rotations).
It calls `model/run.py` in its own process, which saves a Python start of about 1.2 CPU s
per run. Its cost by part is in the table below, from the dev runs of the model bench
named in section "Path latency" (CPU s, schematic):

| part | typ | slow | fast | cold |
|---|---|---|---|---|
| channel run | 4.4 | 4.4 | 4.6 | 4.4 |
| termination and term_cal | 3.6 | 5.3 | 1.8 | 3.3 |
| front-end run | 28.0 | 34.3 | 32.1 | 32.4 |
| threshold curve | 0.7 | 1.5 | 1.2 | 1.5 |
| aperture, for the error slicer's shift | 2.9 | 5.6 | 3.4 | 3.5 |
| path latency deck | 38.4 | 41.6 | 50.4 | 50.1 |
| tap curve | 4.9 | 5.9 | 12.3 | 11.7 |
| settling runs | 5.0 | 5.3 | 5.9 | 4.8 |
| build of the logic on the model | 12.9 | 12.7 | 13.1 | 13.3 |
| 25 model runs | 12.2 | 12.0 | 12.2 | 11.5 |
| whole bench | 112.8 | 128.6 | 137.0 | 136.5 |

The path latency deck is the largest new part. The runs went one corner after the other
on a machine that other benches shared, and a rerun at typ on commit 8e13f80 read 159.7 s
with every part about a third slower, so CI, which runs its benches side by side, may
read more.

## Margin budget

`model/budget.py` (`make budget PARAMS=file`) reads a parameter file and sums, at the
sampling phase, what closes each summer's eye at its worst case. The channel's loss shows
as the main cursor that is left at the summer and the ISI around it. We count as ISI the
pre-cursors, the lags past h4, half a tap step on each tail tap and half a threshold step
on h1's speculation. Crosstalk is the aggressor pulse's peak distortion. The offset is the
specification's 6 mV residual after trim plus half a threshold step. Noise (the
parameter `noise`, the front end's `.noise` at summer E's output from 10 MHz to 40 GHz)
and random jitter are taken at 1e-12 (7.03 times their rms), the jitter through the sum
of the cursors' slopes at the phase. What is left of the main cursor is the margin per side.

On the parameters that CI's model bench measured at each corner on the schematic (run of
commit 2d1a8b7), with 0.5 ps rms of assumed jitter, the budget reads (mV per side, worse
summer):

| corner | h0 | ISI | crosstalk | offset | noise | jitter | margin |
|---|---|---|---|---|---|---|---|
| typ | 254.6 | 38.7 | 18.2 | 7.0 | 9.7 | 24.2 | 156.8 |
| slow | 237.2 | 37.6 | 18.1 | 7.0 | 9.9 | 24.8 | 139.7 |
| fast | 269.2 | 39.4 | 20.2 | 7.0 | 9.3 | 18.4 | 174.9 |
| cold | 274.5 | 41.5 | 20.2 | 7.1 | 9.4 | 25.0 | 171.3 |

Every term is a worst case added to the others, so the budget sits below the model's eye
(at slow 279.4 mVppd against the noiseless model eye of 378.3 mVppd with the DFE on, worse summer, in the same run).
