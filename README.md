# caudal-sar

caudal-sar is a 9-bit successive-approximation ADC hard macro on SKY130 for the always-on
housekeeping domain of a power-management chip. It converts at 12.5 kS/s from a 200 kHz clock,
16 cycles a conversion, and its power target is under 3 uW. The comparator is a StrongARM latch
whose PMOS gating pair cuts its supply outside a short evaluation window, so it draws current
only while it decides. A capacitive trim array on the comparator's integration nodes removes the
offset, and `tools/trim.py` is the production tester's procedure that sets it.

The input range is 0 to VDD/2 (single-ended, top-plate sampling on a 20 pF array), and the
transfer is

    code = floor((vin - vref + VDD/4) * 1024 / VDD)

with vref = 0.45 V from the host. The zero therefore moves with the supply: 0 V at 1.8 V,
+45 mV at 1.62 V and -45 mV at 1.98 V.

## Block diagram

```
 vin --[rsrc]--[sar_switch]--+-- X ------------------+
                   ^ smp     |                   inp |   +-- vref (0.45 V) --[C_ref 2.1 pF]
                   |     [sar_dac]                   v   v inn
                   |     511+1 Cu binary array    +-----------+  dec
                   |     + 502 Cu shunt           |  sar_cmp  |------+----[buf]--> cmp_out
                   |     inverters on d8..d0      |  StrongARM|      |
                   |          ^                   |  + gating |      |
                   |          |                   |  + trim   |<-- trim4..trim0
                   |          |                   +-----------+      |
                   |          |              gate_n, rst_n, le ^  ^ nbias
 clk ---+     +----+----------+------+          +----------+  |  |
 start -+---->| sar_logic             |-- gclk ->| sar_delay|--+  |
 pd ----+---->| (kit cells)           |-- en --->|          |     |
              | code8..0, done        |<--- dec -+----------+     |
              +-----------------------+        ^ nbias            |
                                          [sar_bias 1:10] <-- ibias (50 nA), pd
```

| block | file | contents |
|---|---|---|
| sar_switch | spice/sar_switch.spice | transmission gate, NMOS W/L 67, low-Vt PMOS, own inverter |
| sar_dac | spice/sar_dac.spice (tools/gen_dac.py) | 3 x 3 um cap_mim_m3_1 units, 2^i per bit, dummy, 502-unit shunt (512 with the parasitic on X), one inverter a bit |
| sar_cmp | spice/sar_cmp.spice (trim array by tools/gen_cmp_trim.py) | StrongARM with PMOS gating pair, rst_n reset, starved output buffers, le-gated set/reset latch of kit NAND2 cells, 31-element steered trim array |
| sar_bias | spice/sar_bias.spice | 50 nA diode, pd pin switch and nbias clamp |
| sar_core | spice/sar_core.spice, layout/sar_core.tcl | sar_cmp and sar_bias drawn as one block in Magic: common-centroid input pair with dummies, the bias diode among the ten tail units, halves mirrored about the pair's axis, guard rings (doc/sar_core_layout.png) |
| sar_delay | spice/sar_delay.spice | current-starved precharge and window timers on nbias, hold delay |
| sar_logic | rtl/sar_ctrl.sv, synthesised by the Makefile | 16-cycle sequencer, SAR register, kit clock gate at the clock root; kit-cell transistors in `power` and `pd_current`, the synthesised netlist in Icarus through d_cosim in `function` and `convert` |
| caudal_sar | spice/caudal_sar.spice | top level, C_ref and wire estimates |

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | in | input, 0 to VDD/2 |
| vref | in | 0.45 V comparator reference, decoupled on the macro |
| ibias | in | 50 nA into the bias diode |
| clk | in | 200 kHz, 50 % duty |
| start | in | examined at the end of cycle 15; held high gives one conversion every 80 us |
| pd | in | 1 = power-down and reset (asynchronous); clock gated, ibias pin opened |
| trim4..trim0 | in | two's-complement offset trim word, -16 to +15 |
| code8..code0 | out | result, valid while done = 1 |
| done | out | rises at cycle 13, falls at the next sampling |
| cmp_out | out | latched comparator decision (test pin) |

## Results

<!-- results: written by tools/results_table.py -->
From `signoff run signoff/caudal_sar.toml` at commit 3f26ae6, 2026-12-25: verdict SIGNOFF OPEN. Every transistor figure is from the schematic; no block is drawn yet. Rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole ADC on transistors converts one DC input (code 341) after power-down release, typical | at most 1 | 0 | LSB | typical | 0 | 0 | met on the schematic |
| Eight DC conversions, whole ADC on transistors after trim, codes 32 to 480 | at most 2 |  | LSB |  |  |  | not measured |
| Whole-ADC average power at 12.5 kS/s on transistors, typical | at most 3 | 0.69364 | uW | typical | 0.69364 | 0.69364 | met on the schematic |
| Whole-ADC average power, stretch | at most 1.5 | 0.69364 | uW | typical | 0.69364 | 0.69364 | met on the schematic (stretch) |
| Comparator average current with gating over the same comparator held on, typical, extracted | at most 0.5 | 0.11218 |  | typical | 0.11218 | 0.11218 | met on the schematic |
| Comparator resolves 0.9 mV beyond its trip point within the evaluation window, extracted | at least 0 | 795.89 | ns | fast | 795.89 | 946.26 | met on the schematic |
| Comparator input-referred noise, .noise estimate, extracted | at most 600 | 150.8 | uV | fast | 107.8 | 150.8 | met on the schematic |
| Largest offset step between adjacent trim words, at the trim condition | at most 2.5 | 3.8344 | mV | typical | 3.8344 | 3.8344 | missed on the schematic |
| Offset shift reached by the trim words at both ends, the smaller side, at the trim condition | at least 35 | 36.319 | mV | typical | 36.319 | 36.319 | met on the schematic |
| Trim step at the slow and fast corners, printed | no limit | 4.1813 | mV | slow | 3 | 4.1813 | measured on the schematic (stretch) |
| Offset after trim, 20 fixed-seed mismatch runs at the trim condition, extracted | at most 1 | 1.2267 | LSB | typical sample 19 | 0.053333 | 1.2267 | missed on the schematic |
| Offset after trim, stretch | at most 0.5 | 1.2267 | LSB | typical sample 19 | 0.053333 | 1.2267 | missed on the schematic (stretch) |
| Untrimmed offset, sigma of 20 mismatch runs, printed | no limit | 2.5841 | mV | typical, sigma of 20 samples | 2.5841 | 2.5841 | measured on the schematic (stretch) |
| Offset at the slow and fast corners of dies trimmed at 1.8 V and 27 C, printed | no limit | 0.41481 | LSB | slow sample 1 | 0.048485 | 15.704 | measured on the schematic (stretch) |
| SNDR, coherent 1019/2048 tone on a 2048-sample record, slow corner, model with mismatch | at least 49 |  | dB |  |  |  | not measured |
| Model against transistors on the eight DC conversion codes | at most 1 |  | LSB |  |  |  | not measured |
| Self-checking bench of the conversion control around the model: failures | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Controller through the kit's stock OpenROAD flow: routing violations | at most 0 |  |  |  |  |  | not measured |
| Controller worst setup and hold slack at the slow library corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller worst setup and hold slack at the fast library corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sampling switch resistance over the input range of the SNDR tone (0.045 to 0.855 V), schematic | at most 10 | 2.2902 | kohm | slow | 2.2902 | 2.2902 | met on the schematic |
| Sampling switch off-leakage onto the DAC top plate, schematic | at most 150 | 5.4097 | pA | fast | 5.4097 | 5.4097 | met on the schematic |
<!-- end of results -->

### Run times

<!-- run times: written by tools/results_table.py -->
Wall time of each run in the same signoff run (commit 3f26ae6, 2026-12-25), eight runs at
once on eight cores. ngspice runs on one thread, so this is each run's CPU time. One
whole-ADC conversion is a `function` or `convert` run.

| bench | runs | minutes a run, mean | longest | CPU-minutes in all |
|---|---|---|---|---|
| cmp_current | 1 | 3.7 | 3.7 | 4 |
| cmp_noise | 3 | 0.4 | 0.4 | 1 |
| cmp_resolve | 3 | 4.5 | 5.4 | 14 |
| convert | 24 | 8.8 | 10.1 | 211 |
| function | 1 | 8.1 | 8.1 | 8 |
| power | 1 | 16.2 | 16.2 | 16 |
| switch | 2 | 0.6 | 0.7 | 1 |
| trim | 60 | 3.2 | 5.4 | 191 |
| trim_sweep | 3 | 27.8 | 29.5 | 84 |

In all 530 CPU-minutes of simulation.
<!-- end of run times -->

## Status

Every analog block is a first cut in transistors, and the logic runs as kit-cell transistors.
The whole ADC converts code 341 at typical after power-down release (function_typical), and
the power, comparator and switch rows are met on the schematic. Still open, with their
figures and reasons in `signoff/pending`:

- dc_codes: some conversions, most at the fast corner, take wrong decisions that the kit
  latches' lost state explains, and the input pair's capacitance on X bends the low end;
- offset_trimmed: up to 1.23 LSB at typical and far more at the slow and fast corners;
- trim_step: one step of 3.83 mV at the -16 end of the sweep;
- not built yet: the real-number model (sndr, model_agree), the logic bench and flow, the
  drawn comparator and bias, the planted faults and the datasheet.

One whole-ADC conversion (a `function` or `convert` run, 77 us simulated) costs several times
the plan's 3 CPU-minutes; the run-time table above gives the measured figure. The kit cells'
internal nodes force Gear integration, reltol 1e-4 and a 50 ns step limit on these decks
(doc/failures/logic-flops-transistor-level.md).

## Running it

The project needs the `signoff` command (the sign-off tool installed on the design machines),
ngspice 45 with libngspice and its Icarus bridge (d_cosim), Yosys with read_slang, Icarus Verilog,
Magic and KLayout, Python 3 with pytest, and the sky130A kit under `PDK_ROOT`. The main job and
the tests are:

    make signoff    # builds the logic, the core's layout, then `signoff run` on every configuration in signoff/
    make test       # builds, checks the generated netlists and the kit-cell list, runs the Python tests

`make check` runs both, and is what CI (`.ci/run`) calls. Only a run whose last line is
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`, which CI prints before the run.

One bench at one corner, while designing:

    signoff sim signoff/caudal_sar.toml function --corner typical

Longer runs outside CI, each writing a committed record:

    make reference  # whole-ADC codes at a 2 ns step limit, every corner (doc/reference_codes.md)
    make crossings  # each block's shortest bench at the crossings of the ranges (doc/crossings.md)
    make layout     # the core's GDS in build/layout; make doc/sar_core_layout.png redraws the plot

The production trim of one die on a tester goes through `tools/trim.py`. The `trim` bench runs
the same procedure on the front end in ngspice (`tools/trim_bench.py`).

## Documents

- `doc/design_review.rst`: the design review table and the run that shows each finding closed
- `doc/failures/`: one note for each design failure met, with its cause and fix
- `doc/reference_codes.md`, `doc/crossings.md`: the short-step reference and the crossings
- `signoff/pending`: every row not met yet and every part not built yet, with its reason
