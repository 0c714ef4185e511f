# PWL from a file in ngspice 45

A voltage source written as `V2 b 0 PWL file="pts.txt"` stops ngspice 45 with
"parameter value out of range or the wrong type" (seen on a two-source test deck
without the kit). The XSPICE `filesource` model reads the same points, but only in
plain exponent form (`1e-9`, not `1n`), and as a code model it does not place time
breakpoints at the PWL corners.

The transmitter is therefore written inline: `korspec.pwl.spice_pwl` gives the
`PWL(...)` text with continuation lines, and `write_subckt` puts a differential pair
of such sources into a subcircuit to `.include`. `write_points` still writes a
filesource table for long patterns.
