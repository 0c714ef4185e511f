Design review
=============

The plan was reviewed before any circuit was drawn, by reading the
specification, the locked limits and the plan and working concrete cases
through them. A second reading of the plan followed, again without simulation.
Each finding below held for the plan. The fix is in the design, and the last
column names the bench or run that shows it. The status of each test is in
the review table of the documentation (Review status).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - With single-latch slicers and unclocked muxes, the even mux lost its
       select (the odd decision n-1) when the odd slicers went transparent.
     - serious
     - A retime latch after each h1 mux, open while its own slicers hold. Each
       mux is selected by the other phase's retime output.
     - ``benches/spec_pair.sp`` prints the h1 loop delay against 1 UI; the
       lane carries a worst-case h1 pattern after its PRBS7 bits.
   * - R2
     - With the summer muted, the partner slicer fixed the mux select, so the
       slicer under trim could be invisible.
     - serious
     - The other phase's slicers are parked at full scale during trim, and a
       code is accepted only if the count moved with it.
     - ``latch`` bench through the muxes and logic bench cases (not built yet).
   * - R3
     - trim + dLev + h1 ran past the error slicer's +-200 mV range.
     - serious
     - The error slicer has a +-400 mV range. Its step is 2 mV, the same as
       the data slicers' (case S2 below).
     - logic bench and model assertion (not built yet).
   * - R4
     - Current injected at a bare latch input moves the threshold as
       2VT atanh(I/Itail), so the threshold steps were not linear.
     - serious
     - A degenerated preamp, linear over +-400 mV at -40 C, with the threshold
       DAC at its output and the latch deciding about zero.
     - ``benches/slicer.sp`` prints threshold against code and the slope
       error.
   * - R5
     - The current table left out most latches and the clock tree.
     - serious
     - A current table by instance and clock class; energy measured by block
       group on the typical lane.
     - The lane prints energy per bit and per block group.
   * - R6
     - At fast, data and clock into the CMOS tree were launched on one 2 GHz
       edge and the capture clock fanned out to nine branches.
     - serious
     - Lines are launched on one 2 GHz edge and the 1 GHz capture clock is
       placed mid-bit, with insertion delay budgeted.
     - The lane prints set-up and hold at the first CMOS 1:2 of its carried
       branch; the tree bench prints them for all nine branches at every
       corner, each latch read at its own closing edge (rows tree_setup and
       tree_hold).
   * - R7
     - Error samples were paired with the wrong data bits.
     - serious
     - The error path copies the data path (a mux and a retime latch) before
       its decimating flip-flop, which is clocked with data line 0.
     - The lane checks each error sample, on the bit 8 after line 0's, against
       summer E at the sampling instant and the trained error threshold (row
       lane_error_line).
   * - R8
     - Unipolar taps pinned at a clamp on a negative post-cursor, and unused
       tap current moved the summer's common mode.
     - serious
     - Signed taps, and unused DAC current split equally into both loads.
     - ``benches/summer.sp`` prints the output common mode against tap codes.
   * - R9
     - Model eyes sampled on a 1/16 UI grid could not meet 20 % on width.
     - serious
     - One eye routine for model and transistors, with edges interpolated.
     - ``tests/test_eye.py`` on analytic eyes whose edges fall between
       samples.
   * - R10
     - The odd summer had a lighter load than the even one and ran on its
       codes.
     - serious
     - A parked dummy slicer on the odd summer; the eye rows take the worse
       summer.
     - The lane prints both summers' eyes.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The lane compared only the HBT demultiplexer outputs, so late capture
       in the CMOS tree at cold could corrupt words while every row passed.
     - serious
     - The lane also compares the carried CMOS branch's eight outputs with the
       sent bits and prints set-up and hold at its first 1:2. The lane showed the
       case: hold was 14 ps at cold and 2 ps at slow, so the 1 GHz capture clock
       now comes from the in-phase 2 GHz, 125 ps earlier. The tree bench is to be
       driven through the real HBT launch latches, dividers and level converters.
     - Lane figures ``cmos_errors`` and ``cmos_bits``, held by the project row
       ``lane_cmos_errors`` (0 errors in 24 bits at typ); the tree bench is not
       built yet.
   * - S2
     - h1 was learned on the error slicer in 3 mV steps and applied to the data
       slicers in 2 mV steps, so a 60 mV h1 was applied as 40 mV.
     - serious
     - Every slicer has 2 mV a code. The error slicer's +-400 mV is +-200
       codes, which fits ``thr[8:0]``.
     - ``benches/slicer.sp`` measures the step in both ranges.
   * - S3
     - The hand-off from the tree to the routed logic had no timing budget.
     - serious
     - The logic captures the tree outputs on the opposite 250 MHz edge; the
       flow constrains them with a committed input window, and the tree bench
       holds its measured delays inside it at each corner.
     - Rows tree_delay_min and tree_delay_max; flow rows.
   * - S4
     - LMS could use error samples taken before the threshold changed, and
       push h1 to its clamp.
     - serious
     - After every threshold, tap or mute change the logic discards words for
       the DAC settling time plus the path latency; the model holds both
       delays.
     - Logic bench and model (not built yet).

Review of the first lane
------------------------

The first lane on transistors was read whole (cells, levels, benches, the
measurement code and the waveforms at four corners), and each finding below
was backed by a short run at one corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - The ring bench's late inputs crossed zero while the slicer was still
       transparent, so clock-to-Q read negative and the loop looked 61 ps
       faster than it is at slow.
     - serious
     - The loop is judged by its slack: the select's arrival is moved until the
       retime latch captures a wrong bit, with the retime outputs loaded as in
       the slice.
     - The loop bench prints the slack at every corner (project row, at least
       10 ps).
   * - L2
     - The eye took the best offset over +-0.75 UI, so a clock 0.4 UI late or a
       threshold above every one gave the same figure.
     - serious
     - The eye is read at the slicer's own sampling instant against the
       threshold that the mux selects.
     - ``tests/test_eye.py`` with a shifted instant and an offset threshold;
       lane and model eyes.
   * - L3
     - TSPC stacks and output overshoot put up to 1.47 V across thin-oxide
       devices in the CMOS branch.
     - serious
     - Static latches or clamped nodes where a dynamic node overshoots.
     - The tree bench prints the worst terminal difference over every sg13_lv
       device (project row at every corner).
   * - L4
     - The carried-branch comparison left its latency and rotation free, so a
       stuck output or a branch on the wrong line could pass.
     - serious
     - The latency is pinned to line 0's HBT alignment; only the word rotation
       is free.
     - ``tests/test_bits.py`` with a stuck output and a wrong line; the tree
       bench compares 127 or more bits per line.
   * - L5
     - Set-up and hold in the lane were read at pin crossings rather than at
       the capture latches' own closing edge.
     - serious
     - Each latch is read at its own closing edge.
     - Lane and tree benches.
   * - L6
     - A capacitor on a net that a later change removed stopped the branch
       bench.
     - serious
     - The stray element goes and the bench is configured.
     - A configured tree bench.
   * - L7
     - The lane cost 6.4 CPU seconds per UI, mostly static DAC logic.
     - serious for CI
     - One sign pair per DAC and binary units, KLU after a default-solver
       operating point, breakpoint-free bench sources, probes only.
     - The lane prints CPU seconds per simulated bit.
   * - L8
     - The aggressor switched at a kind phase, understating crosstalk by 19 %.
     - moderate
     - The aggressor runs at the worst phase of a channel-only sweep.
     - The model bench's sweep; the lane prints the phase.
   * - L9
     - The CTLE equalised away the first post-cursor, so the speculative h1
       carried nothing.
     - moderate
     - The boost is a committed register default from model sweeps, above the
       floor code that keeps 6 dB at slow.
     - Lane eye against zero beside the eye against +-h1; model eye with the
       DFE off and on.
   * - L10
     - The threshold step fell 13 % off typ and block benches biased 7 % high.
     - moderate
     - Block benches bias through the bias cell; the model takes the measured
       curve per corner.
     - Latch and model benches.
   * - L11
     - Summer cascodes ran with their base-collector junctions forward by up
       to 0.49 V at slow.
     - moderate
     - More drop in the cascode bias string.
     - ``benches/summer.sp`` prints VCE and VBC at slow and cold.
   * - L12
     - Wire loads between blocks, the logic's input load and the reference
       current were left out.
     - moderate
     - Estimated wire loads at every level; the logic's load on the tree; the
       reference in the energy.
     - Lane figures.
   * - L13
     - A single pulse missed the lane's large-signal tail, so zero-forced taps
       added ISI at h3 and h4.
     - serious
     - Pulses and codes come from a least-squares fit over a PRBS run with the
       aggressor on.
     - The lane prints residual ISI from h-1 to h8; model against lane eyes.

Review of the updated plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - A per-corner boost chosen at run time could fall below 6 dB at slow
       while the CTLE bench kept measuring another code.
     - serious
     - The boost is a committed register default; the CTLE bench measures that
       code.
     - CTLE bench at the committed code; the lane prints the code.
   * - P2
     - The model had no ``term_cal``, so the search ran to a clamp.
     - serious
     - The termination and its replica are swept on transistors, and the model
       drives the comparator from that sweep.
     - Termination row at every corner; logic bench case.
   * - P3
     - The flow and the eye read figures that other benches printed.
     - serious
     - The tree's output window is committed and held by a project row; the
       aperture is measured inside the lane script.
     - Tree rows; lane figures.
   * - P4
     - Benches as planned did not fit CI on two cores.
     - serious
     - A CPU budget for every bench.
     - CPU minutes and wall time of each CI run.
   * - P5
     - The parked dummy's latch cost energy and matched nothing.
     - moderate
     - The dummy is a bare slicer front.
     - Lane energy at typ.

Review of logic, model and corners
----------------------------------

The slice that trains itself on its model was read by its netlists, benches
and notes, with one short run, a CI rerun in a fresh clone, and one stimulus
the project had never run (another victim start state and a PRBS15 aggressor)
at typ.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - The latch residual was the trim rule applied to a straight line through
       one trip, so it could not exceed one step, and the trip was the mean of
       a rising and a falling ramp, which hides a latch's memory.
     - serious
     - The logic's offset rule runs on the circuit on a held input, and the
       trip at the stop code is read by a ramp up and a ramp down, the worse of
       the two against the held level.
     - Rows ``latch_offset_trimmed`` and ``latch_offset_raw`` in CI at four
       corners, eight samples; a test where a latch with memory raises the
       figure.
   * - M2
     - The pulse fit and the lane shared their victim and aggressor histories,
       so the model's eye was compared on its own fitting data; the path
       latency and the error slicer's trip were assumed.
     - serious
     - The fit and the lane run on independent start states; latency and the
       error slicer's trip under the lane's pattern are measured at the
       corner.
     - Rows ``model_eye_height`` and ``model_eye_width`` on bits the fit never
       saw.
   * - M3
     - The speculative slicers of a phase almost never disagreed in the lane,
       so a swapped or self-fed select would still read no error.
     - serious
     - The lane counts the bits on which the two slicers disagreed and checks
       on those that the retime output follows the selected slicer.
     - Row ``lane_select_errors``; row ``pair_errors`` of the drawn pair.
   * - M4
     - No corner combined fast devices, 105 C and high supplies, where the
       follower sinks sat within 1 mV of the thin-oxide limit.
     - serious
     - The crossing is added, and the sinks get margin.
     - Stress figures at the new crossing.
   * - M5
     - The tree's rows ran in no CI configuration.
     - serious
     - The tree bench fits CI: a PRBS7 period on every input, bench-clocked
       launch, held operating point, KLU and a studied step limit.
     - Tree rows in CI at every corner.
   * - M6
     - The error line's check fitted a free threshold within 40 mV of the
       trained one, so a stuck line or a far-off DAC passed.
     - moderate
     - The line is judged against the trained threshold within noise and one
       step, with at least eight ones and eight zeros.
     - Row ``lane_error_line``.
