# Kit-cell controller at a 2 ns step limit: the cycle counter sticks at 1

`function_kit` (benches/function_kit.sp: code 341, typical, the controller as kit cells, Gear,
reltol 1e-4, 0.1 fF shunt, KLU, 2 ns step limit; blocks from their schematics) never raised
done, and le never fell. In a rerun with the controller's nodes saved, gclk ran from 10.5 us,
the counter went from 15 to 0 and to 1 at 15.5 us, and then stayed at 1 (cycle0 high, cycle1
to cycle3 low) at every later gclk edge, so smp stayed high and no window opened. The same
netlist and settings with a 50 ns limit (`power`, typical) converted twice to 255, 80 us apart.

Cause: a shorter step does not make the kit flip-flops behave; their state depends on the step
sequence both ways. The cells inside sar_logic reach the run as the kit's cell netlists, with no
junction areas or wiring capacitance: each run's cells.spice marks as "extracted by Magic" only
the kit cells that the deck instantiates itself (buf_1, buf_2, inv_1), although every cell has
a `parasitics = "c"` entry. Their internal nodes are nearly algebraic, as in
logic-flops-transistor-level.md.

Fix: none for the kit-cell controller. `function` and `convert` run it in Icarus through
d_cosim; `power` keeps the kit cells and withholds avg_uw unless both codes and the 80 us period
are right. Simulating the cells inside blocks from their extracted layouts is the next step.

Later finding: the kit cells came from the kit's plain netlist because sar_logic was listed as a
cell of the configuration, and a listed parent hides its children's layouts. With sar_logic an
included level instead, every kit cell of the controller reaches the run "extracted by Magic"
(`pd_current` at typical, cells.spice). sar_delay is still a listed block with kit cells inside
(signoff/pending, kit_cells_extracted).
With its cells extracted, the same kit-cell conversion at a 2 ns step limit read 341 with no
wrong decision (doc/reference_codes.md), and `power` at a 50 ns limit read 255 in both
conversions, 80 us apart (`signoff sim`, typical, 1.08 uW); with the plain cells that bench had
read 255 and 256 at 50 ns, 239 and 255 at 20 ns, and converted once at 10 ns.
