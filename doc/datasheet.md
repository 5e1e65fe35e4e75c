# caudal-sar datasheet (draft)

caudal-sar is a 9-bit successive-approximation ADC hard macro on SKY130. It converts at
12.5 kS/s from a 200 kHz clock, 16 clock cycles a conversion, and serves the always-on
housekeeping domain of a power-management chip (battery, die temperature and rail monitors on a
1.8 V rail). The input is sampled on the top plate of a 20 pF binary-weighted MIM array. The
comparator is a StrongARM latch whose PMOS gating pair opens its supply only during a short
evaluation window, so it draws current only while it decides. A capacitive trim array on the
comparator's integration nodes removes its offset, and the trim word is set at production test
by the procedure described below.

Every figure in this draft names its source: the real-number model, a schematic simulation, or a
simulation of the extracted layout. The comparator with its trim array and bias mirror
(sar_core) is drawn; in the whole-ADC and front-end benches it is simulated from its extracted
layout, while the switch, the DAC and the window timer are simulated from their schematics.
In the whole-ADC correctness benches (`function`, `convert`) the controller runs as
its synthesised netlist in Icarus through d_cosim, driving the analog blocks through kit-cell
drivers; in the power benches (`power`, `pd_current`) it is simulated as kit-cell transistors,
each cell from its extracted layout. Figures not yet measured are marked so.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V; VDD and ground are also the DAC references |
| vin | in | single-ended input, 0 to VDD/2 |
| vref | in | 0.45 V comparator reference, decoupled on the macro by 2.1 pF |
| ibias | in | 50 nA into the bias mirror's diode |
| clk | in | 200 kHz, 50 % duty |
| start | in | examined at the end of cycle 15; held high gives one conversion every 80 us |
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
(2.29 kohm, schematic) the time constant is 0.29 us, so the input settles to far better than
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

## Linearity

The real-number model, with each corner's parameters from block simulations without mismatch,
gives a DNL within -0.25 to +0.15 LSB and an INL within -0.24 to +0.27 LSB at the three corners,
with no missing code (`make linearity`, model; doc/model_linearity.png). The same model's SNDR
for the 1019/2048 tone at the slow corner without mismatch is 54.7 dB (doc/model_spectrum.png).
These are model figures from a tree whose model was not yet committed; the specification's SNDR
row, on 10 mismatch samples, is not measured yet.

## Conversion timing

A conversion takes 16 clock cycles (80 us at 200 kHz). Cycles 0 to 3 sample the input with the
register at mid-code, bit 8 is decided in cycle 4 and bit 0 in cycle 12, the result is loaded
into code8..code0 with done = 1 in cycle 13, and cycles 14 and 15 are idle. Start is examined
at the clock edge that ends cycle 15, so start held high gives exactly one conversion every
80 us (12.5 kS/s). After pd falls the clock gate opens at the third rising clock edge; in the
`function` bench (typical, pd released at 0.2 us) the first conversion starts at 10.5 us and
converts code 341 correctly.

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
4. Measure the trip points of that word and the one below it by bisecting vin (20 uV
   resolution). They must lie on either side of vref and 0.5 to 2 nominal steps (2.43 mV)
   apart; otherwise the search is repeated once over the whole range.
5. Keep the word of the two whose trip point lies nearer vref, and report the word and the
   residual.

The script exits non-zero, and the die fails trim, when the residual exceeds 1 LSB
(1.76 mV at 1.8 V), when the search ends at -16 or +15 without the decision changing sign,
when the bracket check fails twice, or when a reading is missing or is not a decision.

### Trim figures

| Figure | Value | Source | Run |
|---|---|---|---|
| Largest step between adjacent words, typical | 2.52 mV (limit 2.5 mV, not met) | sar_core extracted, front end schematic | `signoff run` at e8746e4 |
| Shift reached at both ends, the smaller side, typical | 36.1 mV | sar_core extracted, front end schematic | `signoff run` at e8746e4 |
| Largest step at slow and fast | 2.11 to 3.05 mV | sar_core extracted, front end schematic | `signoff run` at e8746e4 |
| Untrimmed offset, sigma of 20 mismatch samples | 1.26 mV | sar_core extracted, front end schematic | `signoff run` at e8746e4 |
| Trimmed offset, worst of 20 samples at 1.8 V, 27 C | 0.72 LSB | sar_core extracted, front end schematic | `signoff run` at e8746e4 |
| Offset at word 0 without mismatch (the drawn core's systematic offset), typical | -4.69 mV | sar_core extracted, front end schematic | `signoff sim ... trim_sweep --corner typical --samples 0` at c79a6fc |
| Offset at word -2, the nominal trim word, without mismatch, typical | +0.08 mV | sar_core extracted, front end schematic | same |

The offset is the input's trip point minus vref. The drawn core trips 4.69 mV below vref at
word 0 with no mismatch, so the nominal die trims to word -2; the whole-ADC benches run at that
word. The offset against the trim word is plotted in doc/trim_sweep.png (`make plots`, from the
same run at c79a6fc; sources in doc/plots.md). The sweep there reads a largest step of 2.52 mV,
between words -9 and -8.

### Drift of the trim with temperature

The trim elements correct the offset in proportion to the input pair's Id/gm, which in weak
inversion grows with absolute temperature. A die trimmed at 27 C is therefore over-corrected
when hot and under-corrected when cold. At 70 C it is left with about 0.14 times its untrimmed
offset, of the opposite sign, and at 0 C with about 0.09 times, of the same sign (from the
ratio of absolute temperatures, 343 K and 273 K against 300 K). With the untrimmed sigma of 1.26 mV, a 3-sigma die (3.8 mV) drifts by about 0.5 mV
(0.3 LSB) at 70 C.

The `trim` bench trims each of 20 mismatch samples at 1.8 V and 27 C and then measures the
offset at the slow corner (1.62 V, 0 C) and the fast corner (1.98 V, 70 C). The largest offset
of those dies was 0.91 LSB, at the fast corner (sar_core extracted, front end schematic,
`signoff run` at e8746e4). This includes the process and supply shift of the trip point as well
as the temperature drift.

## Power

| Figure | Value | Source | Run |
|---|---|---|---|
| Average power at 12.5 kS/s, typical | 1.08 uW | whole ADC on transistors: sar_core extracted, controller as kit cells, other blocks schematic | `signoff run` at e8746e4 |
| Current in power-down with the clock running, I(vdd) + I(ibias pin), typical | 14.4 nA | same | `signoff run` at e8746e4 |
| Same, fast corner (1.98 V, 70 C) | 82.3 nA | same | `signoff run` at e8746e4 |
| Power split by block | not measured yet | model | |

Power is VDD times the mean of I(vdd) plus the ibias pin current, over one conversion after a
settling one, with start held high. In power-down the clock gate stops every register and the
window timer, the ibias pin is opened and nbias is pulled to ground, so the remaining current is
leakage; it rises about six-fold at the fast corner.

## Results

Every row of the specification, with its figure, source and run. "Extracted" means sar_core
simulated from its extracted layout; the switch, the DAC and the window timer stay schematics
in every bench, and the controller is simulated as described above. The runs are
`signoff run signoff/caudal_sar.toml` at commit e8746e4 and `signoff run signoff/sar_core.toml`
at commit 5e41ce7, both on 2026-12-25.

| Row | Limit | Value | Where | Source | Run |
|---|---|---|---|---|---|
| Whole ADC converts code 341 after pd release, typical | at most 1 LSB | 0 LSB | typical | transistors, sar_core extracted, controller in Icarus | e8746e4 |
| Eight DC conversions, codes 32 to 480, after trim | at most 2 LSB | 1 LSB | slow, code 32 | transistors, sar_core extracted, controller in Icarus | e8746e4 |
| Average power at 12.5 kS/s, typical | at most 3 uW | 1.08 uW | typical | transistors, sar_core extracted | e8746e4 |
| Average power, stretch | at most 1.5 uW | 1.08 uW | typical | transistors, sar_core extracted | e8746e4 |
| Comparator current with gating over the same comparator held on, typical | at most 0.5 | 0.194 | typical | sar_core extracted | e8746e4 |
| Comparator resolves 0.9 mV within the evaluation window (slack) | at least 0 ns | 400 ns | fast | sar_core extracted | e8746e4 |
| Comparator input-referred noise, .noise estimate | at most 600 uV | 142 uV | fast | sar_core extracted | e8746e4 |
| Comparator noise of the drawn core alone, .noise estimate | at most 600 uV | 143 uV | fast | extracted | 5e41ce7 |
| Largest trim step, typical | at most 2.5 mV | 2.52 mV (not met) | typical | sar_core extracted | e8746e4 |
| Trim range, the smaller side, typical | at least 35 mV | 36.1 mV | typical | sar_core extracted | e8746e4 |
| Trim step at slow and fast, printed | none | 2.11 to 3.05 mV | slow, fast | sar_core extracted | e8746e4 |
| Offset after trim, 20 samples at the trim condition | at most 1 LSB | 0.72 LSB | typical, sample 6 | sar_core extracted | e8746e4 |
| Offset after trim, stretch | at most 0.5 LSB | 0.72 LSB (not met) | typical, sample 6 | sar_core extracted | e8746e4 |
| Untrimmed offset sigma, 20 samples, printed | none | 1.26 mV | typical | sar_core extracted | e8746e4 |
| Offset at slow and fast of dies trimmed at 1.8 V, 27 C, printed | none | 0.91 LSB largest | fast | sar_core extracted | e8746e4 |
| SNDR, 1019/2048 tone, 2048 samples, slow, with mismatch | at least 49 dB | not measured yet | | model | |
| Model against transistors on the eight DC codes | at most 1 LSB | not measured yet | | model and transistors | |
| Controller's self-checking bench around the model: failures | 0 | not measured yet | | model | |
| Unknown outputs after reset, Icarus | 0 | not measured yet | | RTL | |
| Controller through the OpenROAD flow: routing violations | 0 | not measured yet | | routed layout | |
| Controller worst slack, slow library, 5 % derate | at least 0 ns | not measured yet | | routed layout | |
| Controller worst slack, fast library, 5 % derate | at least 0 ns | not measured yet | | routed layout | |

The project's own rows, from the same run:

| Row | Limit | Value | Where | Source |
|---|---|---|---|---|
| Sampling switch resistance over 0.045 to 0.855 V | at most 10 kohm | 2.29 kohm | slow | schematic |
| Sampling switch off-leakage onto the top plate | at most 150 pA | 5.4 pA | fast | schematic |
| Current in power-down with the clock running, typical | at most 20 nA | 14.4 nA | typical | sar_core extracted |
| Same, fast corner, printed | none | 82.3 nA | fast | sar_core extracted |

## Plots

`make plots` writes the datasheet's plots into doc/ and names the run behind each in
doc/plots.md.

| Plot | Content | Source |
|---|---|---|
| doc/trim_sweep.png | offset and step against trim word, typical | sar_core extracted, front end schematic |
| doc/model_linearity.png | transfer at the three corners and DNL against code | model |
| doc/model_spectrum.png | output spectrum of the SNDR record, slow corner without mismatch | model |
| doc/sar_core_layout.png | drawn core | layout |
| doc/sar_ctrl_layout.png | controller after the OpenROAD flow | routed layout (the flow's own plot) |

The power split by block is not plotted yet: the model prints only the total energy per
conversion.

## Layout

The drawn core (comparator, trim array and bias mirror) is shown in doc/sar_core_layout.png.
Its input pair is common-centroid with dummies, the trim elements are mirrored about the pair's
axis, and the bias diode stands among the ten tail units. The core passes the kit's DRC and
LVS (`signoff run signoff/sar_core.toml` at 5e41ce7, and `--only drc,lvs` on the tree at
c79a6fc).
