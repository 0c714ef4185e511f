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
     - The lane checks each error sample against its data bit.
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
