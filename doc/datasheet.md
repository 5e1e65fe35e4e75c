# caudal-sar datasheet

caudal-sar is a 9-bit successive-approximation ADC hard macro on SKY130. It converts at
12.5 kS/s from a 200 kHz clock, 16 clock cycles a conversion, and serves the always-on
housekeeping domain of a power-management chip (battery, die temperature and rail monitors on a
1.8 V rail). The input is sampled on the top plate of a 20 pF binary-weighted MIM array. The
comparator is a StrongARM latch whose PMOS gating pair opens its supply only during a short
evaluation window, so it draws current only while it decides. A capacitive trim array on the
comparator's integration nodes removes its offset, and the trim word is set at production test
by the procedure described below.

Every figure names its source (the real-number model, a schematic simulation, or a simulation
of the extracted layout) and the run that made it. Unless a line says otherwise, the run is
`signoff run` on the four configurations in signoff/ of the clean-clone CI run at commit
d30788f (2026-12-26), in which all four ended SIGNOFF PASS. Three blocks are drawn and every
bench simulates them from their extracted layouts: the comparator with its trim array and bias mirror (sar_core), the
capacitor array with its drivers (sar_dac) and the sampling switch (sar_switch). The window
timer and the controller are simulated from their schematics with every kit cell from its own
extracted layout, and the wires between blocks are estimates. In the whole-ADC correctness
benches (`function`, `convert`) the controller runs as its synthesised netlist in Icarus through
d_cosim, driving the analog blocks through kit-cell drivers; in the power benches (`power`,
`pd_current`) it is simulated as kit-cell transistors.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V; VDD and ground are also the DAC references |
| vin | in | single-ended input, 0 to VDD/2 |
| vref | in | 0.45 V comparator reference, decoupled on the macro by 2.1 pF |
| ibias | in | 50 nA into the bias mirror's diode |
| clk | in | 200 kHz, 50 % duty |
| start | in | asynchronous; through two flip-flops on the gated clock, its level at the edge that opens cycle 14 decides at the wrap; held high gives one conversion every 80 us |
| pd | in | 1 = power-down and controller reset (asynchronous); the clock is gated and the ibias pin opened |
| trim4..trim0 | in | two's-complement offset trim word, -16 to +15, held by the host |
| code8..code0 | out | conversion result, valid while done = 1 |
| done | out | rises in cycle 13, falls at the next sampling |
| cmp_out | out | latched comparator decision (test pin), valid from the end of a window to the next window |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Clock frequency | | 200 | | kHz |
| Bias current into ibias | | 50 | | nA |
| Comparator reference vref | | 0.45 | | V |
| Input range | 0 | | VDD/2 | V |
| Source impedance at vin and vref (characterisation) | | 10 | | kohm |

The source's impedance and the 20 pF array set the sampling time constant. Sampling lasts four
clock cycles (20 us); with 10 kohm and the switch's largest resistance at the slow corner
(2.35 kohm, extracted) the time constant is 0.29 us, so the input settles to far better than
1 LSB.

## Transfer

The array and its shunt sample the input together (1024 units in all with the parasitic on the
top plate), and the bit drivers switch the bottom plates between VDD and ground, so one code is
VDD/1024 and the full scale is VDD/2. The code is

    code = floor((vin - vref + VDD/4) * 1024 / VDD)

The zero of the transfer sits at vin = vref - VDD/4, so it moves with the supply:

| vdd (V) | LSB (mV) | Zero, vin at the 0-to-1 edge (mV) | Zero in LSB |
|---|---|---|---|
| 1.62 | 1.582 | +45 | +28.4 |
| 1.80 | 1.758 | 0 | 0 |
| 1.98 | 1.934 | -45 | -23.3 |

The zero moves by -0.25 V per volt of supply (-250 mV/V), and the gain follows the supply,
so a reading in volts needs the supply's value. Codes 32 to 480 lie inside 0 to VDD/2 at every
supply.

## Linearity and dynamic range

The specification's SNDR row is judged on the real-number model (model/caudal_sar.sv), whose
parameters come from block simulations made by the `model` bench itself at the corner and
mismatch sample being judged: the switch's Ron against input level, each bit's weight on the
top plate, the front end's trip point at the trim word, the comparator's noise from .noise,
its decision time and the blocks' energies. Comparator noise in the model is a .noise estimate,
drawn afresh for each decision from a seeded Gaussian.

| Figure | Value | Source |
|---|---|---|
| SNDR, coherent 1019/2048 tone, 2048 samples, slow, 10 mismatch samples | 53.34 to 53.73 dB (at least 49) | model, run at d30788f |
| SNDR at slow without mismatch (`make linearity`) | 53.52 dB | model |
| SNDR at typical without mismatch | 53.57 dB | model, run at d30788f |
| Model against transistors on the eight DC codes at every corner | at most 1 LSB | model and transistors |
| Bit weights at typical, bit 8 to bit 0 | 256.37, 128.04, 64.12, ... LSB (tests/cases/dac_weights_run.log) | extracted DAC, `dac_weights` bench without mismatch |
| Comparator noise in the model at typical | 110 uV rms (.noise estimate) | sar_core extracted |

The model's INL and DNL over every code at each corner, without mismatch (`make linearity`,
doc/model_linearity.md), have no missing code. The model's INL includes the measured bit
weights of the extracted DAC, the switch's resistance and charge injection against input level,
the comparator's trip point at the nominal trim word, its decision time and kickback, and the
bend of the comparator input's charge on X, each from block simulations at that corner; it
leaves out capacitor mismatch and the comparator's noise.

| Corner | DNL (LSB) | INL (LSB) | Source |
|---|---|---|---|
| typical | -0.35 to +0.20 | -0.05 to +0.89 | model |
| slow | -0.30 to +0.20 | -0.06 to +0.68 | model |
| fast | -0.20 to +0.20 | -0.02 to +0.72 | model |

Most of the INL is the input charge's bend: with the same parameters and no bend, the typical
INL is -0.09 to +0.44 LSB. The model is checked against the transistors at four code
transitions, found by bisection on the whole ADC at typical (`make transitions`,
doc/transitions.md):

| Transition | Transistors (LSB) | Model (LSB) | Difference (LSB) |
|---|---|---|---|
| 32 to 33 | 32.656 | 32.539 | +0.117 |
| 127 to 128 | 127.906 | 127.992 | -0.086 |
| 255 to 256 | 256.031 | 256.273 | -0.242 |
| 480 to 481 | 480.656 | 480.852 | -0.195 |

Inputs are counted in LSB from the transfer's zero, where the ideal transition from code c to
c + 1 lies at c + 1. The transistors' four transitions are within 0.35 LSB of the ideal ones.

The transfer and DNL are plotted in doc/model_linearity.png and the SNDR record's spectrum at
slow without mismatch (54.34 dB) in doc/model_spectrum.png; doc/plots.md names the runs.

## Conversion timing

A conversion takes 16 clock cycles (80 us at 200 kHz). Cycles 0 to 3 sample the input with the
register at mid-code, bit 8 is decided in cycle 4 and bit 0 in cycle 12, the result is loaded
into code8..code0 with done = 1 in cycle 13, and cycles 14 and 15 are idle. The start pin is
asynchronous: it passes two flip-flops on the gated clock, which pd clears, and the counter,
the register, smp and done all take the synchronised level. Its level at the edge that opens
cycle 14 decides at the wrap, so start held high gives exactly one conversion every 80 us
(12.5 kS/s); the `power` bench read 80 us between two conversions.

| Start timing | Value | Source |
|---|---|---|
| start rising to the sampling edge (smp rising), idle controller | more than 2 and at most 3 clock periods (10 to 15 us) | RTL bench, 48 rises at seeded phases |
| start rising to the end of sampling (smp falling) | 6 to 7 clock periods | same |
| shortest start pulse | 1 clock period | design |
| pd falling to the first sampling edge, start held high | 4 to 5 clock periods (20 to 25 us), by pd's phase against clk: the clock gate opens at the third rising edge after pd falls and the synchroniser takes two more | design |

The `function` bench releases pd 0.3 us before a rising clock edge, so at its own phase the
first sampling edge comes 20.3 us after pd falls.

The logic bench drives start at seeded random phases against clk, a third of its rises within
1 ns after a rising edge and a third within 1 ns before one, and checks every conversion's code
and done (0 failures in 936 codes); the same bench fails the controller without the
synchroniser 84 times.

Each decision's window opens on the clock's fall: the comparator's supply is switched on for a
precharge, then it evaluates until the window timer ends the window, at least 300 ns before the
next rising edge. The comparator resolves 0.9 mV beyond its trip point with at least 392 ns of
the window to spare at every corner (fast is the least, sar_core extracted).

## Offset trim

The trim word moves the comparator's trip point in 32 steps. It is decoded in the macro into 31
graded capacitive elements, each steered between the two integration nodes so that the load on
them does not change with the word. The word is not stored in the macro: the host drives
trim4..trim0 from its own fuses or registers.

### Trim procedure

The tester runs `tools/trim.py` on every die at 1.8 V and 27 C. The script talks to the die
through a small device interface (set the trim pins, set vin, read the test pin), which the
tester's own driver implements; `--ngspice DECK` runs the same procedure on a simulated front
end.

1. Power the die at 1.8 V and 27 C with clk, ibias and vref applied and pd low.
2. Hold start high. Every conversion makes its first decision at mid-code with the DAC
   unswitched, so the first decision compares vin itself with vref plus the offset; cmp_out is
   read after that decision.
3. With vin = vref, search the word: each word's decision is the majority of three reads, and
   the search finds the lowest word whose decision is 1.
4. Measure the trip points of that word and the one below it by bisecting vin. Both ends of
   each bracket are read, the two trip points must lie on either side of vref, and they must be
   0.5 to 2 nominal steps apart; otherwise the search is repeated once over the whole range.
5. Keep the word of the two whose trip point lies nearer vref, and report the word and the
   residual.

The script exits non-zero, and the die fails trim, when the residual exceeds 1 LSB
(1.76 mV at 1.8 V), when the search ends at -16 or +15 without the decision changing sign,
when the bracket check fails twice, or when a reading is missing or is not a decision.

The reads carry the comparator's noise, so the bisection stops at a resolution and reads one
guard point on either side of the final interval, which must agree with it. The script's
defaults are sized for a noisy die:

| Setting | Default | Option |
|---|---|---|
| bisection resolution | 50 uV | `--resolution` |
| read noise assumed | 150 uV rms (the drawn core's .noise estimate is 93 to 143 uV over the corners) | `--noise` |
| guard outside the final interval | 3 x read noise = 450 uV, at least two resolutions | set by `--noise` |
| reads a decision | majority of 3 | `--reads` |

With these defaults, 200 seeded simulated dies a noise level (offsets uniform within +-6 mV,
tests/test_trim.py, in every CI run) give:

| Read noise | Good dies failing trim | Passing one word off | Passing more than one word off |
|---|---|---|---|
| 0 uV rms | 0 | 0 | 0 |
| 110 uV rms | 0 | 2 | 0 |
| 150 uV rms | 0 | 3 | 0 |

A die that passes one word off is one whose two best words' trip points lie within the noise
of equal distance from vref; every die's true residual stayed within 1 LSB (1.26 mV worst in
the same test). The earlier defaults, a
20 uV resolution and a 40 uV guard, failed 137 and 140 of the same 200 dies at 110 and 150 uV.

### Trim figures

| Figure | Value | Source |
|---|---|---|
| Largest step between adjacent words, typical | 2.486 mV (at most 2.5) | core, DAC and switch extracted, run at d30788f |
| Shift reached at both ends, the smaller side, typical | 36.24 mV (at least 35) | same |
| Largest step at slow and fast, printed | 2.07 to 2.94 mV | same |
| Untrimmed offset, sigma of 20 mismatch samples | 1.95 mV | same |
| Trimmed offset, worst of 20 samples at 1.8 V and 27 C | 0.75 LSB (at most 1) | same |
| Offset at word 0 without mismatch (the drawn core's systematic offset), typical | -4.75 mV | same (doc/plots.md) |
| Offset at word -2, the nominal trim word, without mismatch, typical | +0.02 mV | same (doc/plots.md) |
| Word that the procedure picks for the nominal die | -2, equal to the whole-ADC benches' | same |

The offset is the input's trip point minus vref. The drawn core trips 4.75 mV below vref at
word 0 with no mismatch, so the nominal die trims to word -2. The offset against the trim word
is plotted in doc/trim_sweep.png.

### Drift of the trim with temperature

The trim elements correct the offset in proportion to the input pair's Id/gm, which in weak
inversion grows with absolute temperature. A die trimmed at 27 C is therefore over-corrected
when hot and under-corrected when cold. At 70 C it is left with about 0.14 times its untrimmed
offset, of the opposite sign, and at 0 C with about 0.09 times, of the same sign (from the
ratio of absolute temperatures, 343 K and 273 K against 300 K). With the untrimmed sigma of
1.95 mV, a 3-sigma die (5.9 mV) drifts by about 0.82 mV (0.47 LSB) at 70 C.

The `trim` bench trims each of 20 mismatch samples at 1.8 V and 27 C and then measures the
offset at the slow corner (1.62 V, 0 C) and the fast corner (1.98 V, 70 C). The largest offset
of those dies was 0.82 LSB, at the slow corner (core, DAC and switch extracted, run at d30788f). It
includes the process and supply shift of the trip point as well as the temperature drift.

## Power

| Figure | Value | Source |
|---|---|---|
| Average power at 12.5 kS/s, typical | 1.13 uW (at most 3; stretch 1.5) | whole ADC on transistors: sar_core, sar_dac and sar_switch extracted, controller as kit cells, window timer schematic (CI run at d30788f) |
| Comparator average current gated, over the same comparator held on, typical | 0.193 | sar_core extracted |
| Analog blocks' energy per conversion, typical (bias, comparator and window, DAC drivers) | 43.9 pJ | model, from block simulations |
| Current in power-down with the clock running, I(vdd) + I(ibias pin), typical | 14.4 nA (at most 20) | whole ADC on transistors, front end and core extracted |
| Same, fast corner (1.98 V, 70 C) | 82.6 nA | same |

Power is VDD times the mean of I(vdd) plus the ibias pin current, over one conversion after a
settling one, with start held high. In power-down the clock gate stops every register and the
window timer, the ibias pin is opened and nbias is pulled to ground, so the remaining current is
leakage; it rises about six-fold at the fast corner.

The power deck runs on a copy of the top level whose blocks draw their supply through their
own branches (tools/split_supplies.py) and prints each block's share. In the CI run at d30788f
(sar_core, sar_dac and sar_switch extracted, the window timer schematic, the controller as kit
cells, every kit cell from its extracted layout) it read 1.1303 uW in all, both codes 255:

| Block | Power at 12.5 kS/s | Source |
|---|---|---|
| DAC drivers | 437 nW | transistors, sar_dac extracted |
| Controller | 344 nW | transistors, kit cells from their extracted layouts |
| Comparator core with its bias mirror | 155 nW | transistors, sar_core extracted |
| Window timer | 103 nW | transistors, schematic with its kit cells extracted |
| Bias pin (vdd times its current) | 90 nW | transistors |
| Test-pin buffer | 0.5 nW | transistors, kit cell from its extracted layout |
| Sampling switch | 0.6 nW | transistors, sar_switch extracted |

Against 1.0815 uW at 015a38e, with the DAC and the switch still schematics, the DAC drivers
draw 21 nW more and the controller 28 nW more; these runs do not show which capacitance or
edge accounts for either.

The analog blocks' share, split by block from the model's block simulations at typical
(doc/power_split.png, `make linearity` and `make plots` on the drawn front end, doc/plots.md),
is 563 nW:

| Block | Energy per conversion | Power at 12.5 kS/s | Source |
|---|---|---|---|
| DAC drivers (mean over the SNDR record's conversions) | 22.8 pJ | 285 nW | model |
| Comparator and window timer (9 decisions) | 14.4 pJ | 180 nW | model |
| Bias pin (vdd times the nominal 50 nA) | 7.2 pJ | 90 nW | model |
| Static, other | 0.7 pJ | 9 nW | model |

The model's DAC figure is taken from the plate edges of its block simulation; the DAC's
supply branch on transistors (CI run at d30788f) reads 152 nW more, which these runs do not
split further.

## Controller

The conversion control (rtl/sar_ctrl.sv) is synthesised onto sky130_fd_sc_hd by the Makefile.

| Figure | Value | Source |
|---|---|---|
| Self-checking bench around the model: failures (ramp, seeded random inputs, 80 us period with start held high, pd and start mid-conversion) | 0 | RTL in Icarus with the model |
| Unknown outputs after pd, from an unknown start with the clock running | 0 | synthesised netlist with the kit's cell models in Icarus |
| Routing violations after the stock OpenROAD flow | 0 | routed layout |
| Worst setup and hold slack, slow library (ss, 1.60 V, -40 C), 5 % derate | 0.593 ns | routed layout, extracted parasitics |
| Worst setup and hold slack, fast library (ff, 1.95 V, -40 C), 5 % derate | 0.106 ns | same |

The kit's libraries stop at 1.60 V (slow) and 1.95 V (fast), so the flow's corners lie just
outside the specification's 1.62 V and inside its 1.98 V. The routed controller is 60 x 60 um
(doc/sar_ctrl_layout.png). The flow synthesises the RTL itself and adds clock, port and hold
buffers; the transistor benches simulate the Makefile's own synthesis.

Simulated as kit-cell transistors in ngspice, the controller needs reltol 1e-4 or tighter, as
the project's decks set it. At ngspice's default of 1e-3 it fails at the fast corner: its
flip-flops pass data in one clock edge and the cycle counter skips states, so sampling is cut
short and the codes come out wrong.

## Results

Every row of the specification, with its figure and source, from the run named at the top.
"Extracted" means sar_core, sar_dac and sar_switch simulated from their extracted layouts; the
window timer and the controller stay schematics.

| Row | Limit | Value | Where | Source |
|---|---|---|---|---|
| Whole ADC converts code 341 after pd release, typical | at most 1 LSB | 0 LSB | typical | transistors, extracted, controller in Icarus |
| Eight DC conversions, codes 32 to 480, after trim | at most 2 LSB | 1 LSB | slow, code 32 | transistors, extracted, controller in Icarus |
| Average power at 12.5 kS/s, typical | at most 3 uW (stretch 1.5) | 1.13 uW | typical | transistors, extracted, controller as kit cells |
| Comparator current with gating over the same comparator held on, typical | at most 0.5 | 0.193 | typical | extracted |
| Comparator resolves 0.9 mV within the evaluation window (slack) | at least 0 ns | 397 ns | fast | extracted |
| Comparator input-referred noise, .noise estimate | at most 600 uV | 143 uV | fast | extracted |
| Comparator noise of the drawn core alone, .noise estimate | at most 600 uV | 143 uV | fast | extracted (`signoff run signoff/sar_core.toml`) |
| Largest trim step, typical | at most 2.5 mV | 2.486 mV | typical | extracted |
| Trim range, the smaller side, typical | at least 35 mV | 36.24 mV | typical | extracted |
| Trim step at slow and fast, printed | none | 2.07 to 2.94 mV | slow, fast | extracted |
| Offset after trim, 20 samples at the trim condition | at most 1 LSB | 0.75 LSB | typical, sample 18 | extracted |
| Offset after trim, stretch | at most 0.5 LSB | 0.75 LSB (not met) | typical, sample 18 | extracted |
| Untrimmed offset sigma, 20 samples, printed | none | 1.95 mV | typical | extracted |
| Offset at slow and fast of dies trimmed at 1.8 V, 27 C, printed | none | 0.82 LSB largest | slow | extracted |
| SNDR, 1019/2048 tone, 2048 samples, slow, with mismatch | at least 49 dB | 53.34 dB | slow, sample 4 | model |
| Model against transistors on the eight DC codes | at most 1 LSB | 1 LSB | slow, code 128 | model and transistors |
| Controller's self-checking bench around the model: failures | 0 | 0 | | RTL and model |
| Unknown outputs after reset, Icarus | 0 | 0 | | synthesised netlist |
| Controller through the OpenROAD flow: routing violations | 0 | 0 | | routed layout |
| Controller worst slack, slow library, 5 % derate | at least 0 ns | 0.593 ns | | routed layout |
| Controller worst slack, fast library, 5 % derate | at least 0 ns | 0.108 ns | | routed layout |

The stretch trimmed-offset row is not met: 15 steps must reach 35 mV, so the mean step is at
least 2.334 mV, and a die can be left about half a step (1.17 mV, 0.66 LSB) from vref.

The project's own rows, from the same runs:

| Row | Limit | Value | Where | Source |
|---|---|---|---|---|
| DAC's DNL from the bit weights, 20 mismatch samples | within 0.75 LSB | 0.25 LSB | typical, sample 19 | extracted DAC (`signoff run signoff/sar_dac.toml`) |
| Sampling switch resistance over 0.045 to 0.855 V | at most 10 kohm | 2.35 kohm | slow | extracted switch (`signoff run signoff/sar_switch.toml`) |
| Sampling switch off-leakage onto the top plate | at most 150 pA | 5.5 pA | fast | same |
| Current in power-down with the clock running, typical | at most 20 nA | 14.4 nA | typical | transistors, extracted |
| Same, fast corner, printed | none | 82.6 nA | fast | transistors, extracted |
| Codes equal to the 2 ns reference (doc/reference_codes.md) | 0 LSB | 0 LSB | every corner | transistors, extracted |
| Power deck's two codes equal to the reference | 0 LSB | 0 LSB | typical | transistors, extracted, controller as kit cells |
| SNDR at typical without mismatch | at least 49 dB | 53.57 dB | typical | model |
| Nominal die's trim word against the whole-ADC benches' word | 0 | 0 | typical | extracted |

## Plots

`make plots` writes the datasheet's plots into doc/ and names the run behind each in
doc/plots.md.

| Plot | Content | Source |
|---|---|---|
| doc/trim_sweep.png | offset and step against trim word, typical | core, DAC and switch extracted |
| doc/model_linearity.png | transfer at the three corners and DNL against code | model |
| doc/model_spectrum.png | output spectrum of the SNDR record, slow corner without mismatch | model |
| doc/power_split.png | energy per conversion of the analog blocks, typical | model, from block simulations |
| doc/sar_core_layout.png | drawn core | layout |
| doc/sar_dac_layout.png | drawn capacitor array with its drivers | layout |
| doc/sar_switch_layout.png | drawn sampling switch | layout |
| doc/sar_ctrl_layout.png | controller after the OpenROAD flow | routed layout |

## Layout

Three blocks are drawn, each by a short Magic script in layout/ that places its devices by
coordinates and draws each net by name, and each passes the kit's DRC (Magic and KLayout),
matches its schematic in LVS and is simulated from its extraction in every bench.

| Block | Size | Drawing | Plot |
|---|---|---|---|
| sar_core (comparator, trim array, bias mirror) | 10,259 um2 | input pair common-centroid with dummies, trim elements mirrored about the pair's axis, the bias diode among the ten tail units | doc/sar_core_layout.png |
| sar_dac (array, shunt, drivers) | 164.6 x 153.6 um | 32 x 16 units of 3 x 3 um, each bit's units point-symmetric about the core's centre with bit 0 and the dummy at it; one ring of unit dummies; 52 shunt strips above; each unit's top plate contacted at its edge onto a metal4 strap in the column gap, no metal4 over any MIM; X on one metal4 spine from the left edge (switch) to the right (comparator); bit lines on metal2 under the columns; the nine inverters in a row at the bottom edge | doc/sar_dac_layout.png |
| sar_switch | 7.5 x 19.5 um | NMOS (one 10 um finger) and low-Vt PMOS (two 5 um fingers) in one column, X on metal4 at the west edge facing the DAC's spine | doc/sar_switch_layout.png |

X's extracted wiring in the DAC is 249.5 fF: 133.9 fF to vss (mostly the straps' fringe) and
115.7 fF from each unit's contact and strap to its own bottom plate (0.226 fF a unit), which
steps with the unit and so belongs to its weight. The shunt is sized on the extracted array
so that the gain is where the schematic's was (doc/failures/dac-shunt-refit.md). The DAC's
own row, the DNL from the bit weights measured on the extracted array over 20 seeded mismatch
samples, is in the results below.
