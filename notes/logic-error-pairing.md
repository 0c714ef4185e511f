# Logic and model: error samples paired with the wrong symbol (design review R7)

Seen: a trace of the slice's error path at typ (lane deck of commit d3b181c rerun to
6 ns with probes on the error slicer, mux, retime and decimating flip-flop, schematic)
showed that the flip-flop closes on the rising quadrature 2 GHz edge that also launches
line 0, 15 ps before summer E's next closing edge. It therefore takes the retimed
decision of the symbol that line 0 carries next: `lines[64 + k]` judged the symbol on
`lines[k + 1]`. The logic and the model paired it with `lines[k]`, so the LMS adapted
dLev and h1 on samples its pattern filter had not selected, and correlated each error
with data eight symbols from the tap it adapted. Neither the logic bench nor the lane
could show it: the model paired as the logic did, and the lane ran on codes trained on
the model.

Cause: the error path copies the data path up to its retime latch and then decimates on
line 0's launch edge, one 2 GHz period after the bit that line 0 launches on that edge.
The relation is fixed by the structure; the dividers' reset moves only the rotation.

Fix: the model's `word_of()` now puts on `lines[64 + k]` the error of line 0's next
symbol, as the slice does, and `rx_capture` moves each error bit one place on (bit 7 into
the next word through one register) so that it pairs with its symbol. On the parameters
of CI's run of commit 107552e, the logic before the fix, run on the corrected model,
ended training with clamp failures (status_failures 0x0480, h1 at -48 codes, dLev at 0)
and left 5,756 errors in 200,000 PRBS31 bits at typ (1,536 at slow). With the fix it
trains at every corner and rotation tried (0 and 5) in 137.5 to 142.0 us with 0 errors,
and the logic bench passes every case.
