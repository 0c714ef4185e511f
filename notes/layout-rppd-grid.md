# Load resistor lengths off the drawing grid

The kit's rppd PCell draws the resistor body exactly as long as its `l`. The
schematic's loads are 0.667 um (latches) and 1.593 um (mux) long, so the
PolyRes, GatPoly, SalBlock, EXTBlock, pSD, Cont and Metal1 edges of all six
resistors came out off the 5 nm grid, and DRC reported them under each
layer's Offgrid rule.

We draw the nearest lengths on the grid instead, 0.665 um and 1.595 um. LVS
accepts them, because both are within its 1 % size tolerance, and the
schematic keeps its values. The extracted netlist carries the drawn lengths,
so the latch loads there are 0.3 % lower and the mux loads 0.1 % higher than
in the schematic, which moves the swing by well under a millivolt.

The schematic has since taken the drawn lengths, so the two now agree.
