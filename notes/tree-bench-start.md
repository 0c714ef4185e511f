# tree bench: dividers that never started, and a slow bias

Seen: in the first runs of the tree bench, the 2 GHz and 1 GHz CML dividers sat at 2 mV
of differential output for the whole run, so no line changed and the CMOS tree saw no
clock. With the supplies ramped from zero, the bias cell's vbn reached only 0.1 V at
4 ns, and the latch tails were off. Starting instead from a full-supply operating point
took 150 s of gmin stepping (dynamic stepping failed after the HBT self-heating limiter
took NaN) and then stopped with a time step too small in the 2 GHz divider.

Cause: a CML divider is exactly symmetric in simulation, and a balanced clock keeps a
balanced loop balanced. The bias cell filters vbn with 3.7 pF behind 1.9 kohm, which
100 uA charges in about 20 ns. With vbn at its full value while vcc was still ramping,
the clock instance of cml2cmos failed to converge at fast.

Fix: the bench ramps vcc, vdd and the reference together over 2 ns from zero. Its bias
is the bias cell's reference diode with 0.5 pF, fed 400 uA during the ramp and 100 uA
from 2.5 ns. A 100 uA current pulse into one side of each divider over its first
clock periods starts it. The divider's power-up state, and so the phase of the
quadrature 2 GHz, differs between corners, so each line is launched by a master-slave
pair, and the bench data change midway between the two candidate sampling edges.

Later: the bench starts from a held state with the reset asserted and no longer ramps
vcc or pulses the dividers (note "tree bench: a held start, and the solvers").
