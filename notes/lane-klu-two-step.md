# Lane: sparse operating point, KLU transient

KLU cuts the lane's transient by about a fifth with the same waveforms, but its own
operating point fails at slow. On ngspice 45, `option klu` given in the control block
after an `op` does switch the next analysis to KLU ("Using KLU as Direct Linear Solver"),
but the transient then solves its own initial point again from the junction start under
KLU (its log prints "Initial Transient Solution"), so the failure at slow remains. A
`tran ... uic` after the `op` starts from zero node voltages and not from the `op`.

What works is two runs of the same deck. The first has no `save` line and runs `op` with
the default solver (with `gminfactor=100`, as before) and writes every node voltage with
`print all > FILE`. The second holds the same deck plus one `.ic v(NODE)=VALUE` line for
each node of that file (device-internal and branch names, which hold `#` or `:`, are left
out), saves only the probes, and runs `option klu` before `tran`. Its initial point is
then solved with every external node held at the first run's value, which KLU converges
on at once, and the transient starts from the sparse solver's operating point.

The pulse deck (the front end alone) runs the same way.
