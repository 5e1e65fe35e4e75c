# Logic at transistor level: flip-flops lost their state

The synthesised controller, simulated as kit-cell transistors in ngspice, was correct in Icarus
(gate level) but not in the whole-ADC transient (schematic, `function` at typical):

- with the default trapezoidal method, the cycle counter's set flip-flops (dfstp) did not take
  their power-down state, the counter never left the sampling cycles, and done never rose;
- with trtol = 1, the counter skipped states;
- with Gear integration and the default reltol, the sequence was right, but a SAR register bit
  (d2) cleared in the middle of a clock-low phase, in one long time step across the window
  timer's edge, and the code read 352 for 341.

Cause: the kit's cell netlists carry no junction areas or wiring capacitance, so the flip-flops'
internal nodes have almost no capacitance, and the keeper loops are nearly algebraic. A long
step across a fast edge elsewhere in the circuit then lets Newton settle on the other state.
A logic-only run with a pulsed dec input showed the same counter fault with the trapezoidal
method and none with Gear integration or with reltol = 1e-4.

Fix: the whole-ADC decks run with Gear and `reltol=1e-4` (benches/adc_fixture.cir). The
same whole-ADC run then kept every register bit between clock edges and converted in sequence.
That run took 9.5 CPU-minutes for 90 us (the logic alone about 3); KLU later took a third off.

With reltol = 1e-4 alone, the comparator's output latch (also a kit cell) still flipped from 0
to 1 about 90 ns after le fell, inside one 26 ns step, at typical code 32 (it read 128), and
the slow corner showed several such codes. A 0.1 fF shunt from every node to ground (ngspice
`cshunt=1e-16`) gives the keeper nodes a little capacitance; with it the same run kept dec at
0 and the gross code errors were gone. The whole-ADC decks run with both.

Later, with the kit cells from their extracted layouts, the same settings lost states again
(design review D2). Fix: `function` and `convert` run the controller as its synthesised netlist
in Icarus through d_cosim (benches/adc_cosim.cir), its outputs driving the blocks through kit
buffers. `power` and `pd_current` keep the kit-cell controller with reltol 1e-4 and the shunt,
and `power` withholds avg_uw unless both conversions read the right code 80 us apart; at
typical both read 255, 80.000 us apart (schematic blocks, extracted kit cells).
