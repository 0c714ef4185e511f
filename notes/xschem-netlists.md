# xschem netlists of the leaf cells

Two behaviours of xschem 3.4.7 shaped `make netlists`.

- Netlisted as the top with `top_is_subckt`, a cell's `.subckt` line lost its
  parameters (`ief=0.5m`, `itail=1.2m`), which the levels above set per instance.
  xschem writes a subcircuit's parameters only below the top, from its symbol's
  template, so the build netlists each cell through a sheet that holds only its symbol.
  The sheet's own subcircuit is never instantiated.
- `spice_sym_def` on an instance did not stop xschem from writing the child's
  `.subckt` again when that child is another listed cell (slicer_front in slicer,
  cml2cmos in term_cal), which would define it twice. The two parents place a second
  symbol of the child (`slicer_front_ext.sym`, `cml2cmos_ext.sym`) whose own
  `spice_sym_def` is a comment; its pins must stay in the order of the child's symbol.

The kit's netgen setup drops `Nx` and `ng` before it compares, so each cell's note also
records a card-by-card comparison of the netlists.
