# Model bench: a failed training stopped the bench

Seen: with the planted fault `threshold_sign_pair` (the slicer front's sign switches on
swapped gates) the logic reported offset and clamp failures at every phase, and the model
bench stopped with "the logic trained at no phase". Signoff counted that as an error of
row training_time, not as a row going from pass to fail, so the fault was no catch (CI's
run of commit ad17de5).

Cause: `tb_model` ended the run with `$fatal` when the logic reported a failure at
freeze, so every phase and rotation looked like a broken run rather than a failed
training, and the bench had no figure to print.

Fix: a failure that the logic reports is a result. `tb_model` prints `train_failures`
and goes on to count the model's own errors on the codes the logic left (without the
checker's realignment, which needs a trained slice). The bench keeps only trained phases,
takes the pulse's peak when none trained, and prints `trainings_failed` over the long run
and the eight rotations (row training_failures); `train_us` only when none failed. A
phase that does not run at all is still a bench error. In CI's run of commit 6b3fd19 the
fault was caught at that row.
