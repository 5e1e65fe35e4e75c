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
From `signoff run signoff/caudal_sar.toml` at commit e8746e4, 2026-12-25: verdict SIGNOFF FAIL. sar_core (the comparator with its trim array and the bias mirror) is simulated from its extracted layout in every bench; the switch, the DAC, the window timer and the logic from their schematics. signoff's status reads 'on the schematic' for a bench in which any block is a schematic. Rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole ADC on transistors converts one DC input (code 341) after power-down release, typical | at most 1 | 0 | LSB | typical | 0 | 0 | met on the schematic |
| Eight DC conversions, whole ADC on transistors after trim, codes 32 to 480 | at most 2 | 1 | LSB | slow code=32 | 0 | 1 | met on the schematic |
| Whole-ADC average power at 12.5 kS/s on transistors, typical | at most 3 | 1.0821 | uW | typical | 1.0821 | 1.0821 | met on the schematic |
| Whole-ADC average power, stretch | at most 1.5 | 1.0821 | uW | typical | 1.0821 | 1.0821 | met on the schematic (stretch) |
| Comparator average current with gating over the same comparator held on, typical, extracted | at most 0.5 | 0.19363 |  | typical | 0.19363 | 0.19363 | met on the schematic |
| Comparator resolves 0.9 mV beyond its trip point within the evaluation window, extracted | at least 0 | 400.23 | ns | fast | 400.23 | 595.43 | met on the schematic |
| Comparator input-referred noise, .noise estimate, extracted | at most 600 | 141.62 | uV | fast | 93.191 | 141.62 | met on the schematic |
| Largest offset step between adjacent trim words, at the trim condition | at most 2.5 | 2.5238 | mV | typical | 2.5238 | 2.5238 | missed on the schematic |
| Offset shift reached by the trim words at both ends, the smaller side, at the trim condition | at least 35 | 36.131 | mV | typical | 36.131 | 36.131 | met on the schematic |
| Trim step at the slow and fast corners, printed | no limit | 2.1113 | mV | slow | 2.1113 | 3.0488 | measured on the schematic (stretch) |
| Offset after trim, 20 fixed-seed mismatch runs at the trim condition, extracted | at most 1 | 0.71964 | LSB | typical sample 6 | 0.034133 | 0.71964 | met on the schematic |
| Offset after trim, stretch | at most 0.5 | 0.71964 | LSB | typical sample 6 | 0.034133 | 0.71964 | missed on the schematic (stretch) |
| Untrimmed offset, sigma of 20 mismatch runs, printed | no limit | 1.2554 | mV | typical, sigma of 20 samples | 1.2554 | 1.2554 | measured on the schematic (stretch) |
| Offset at the slow and fast corners of dies trimmed at 1.8 V and 27 C, printed | no limit | 0.39941 | LSB | slow sample 1 | 0.0035556 | 0.90861 | measured on the schematic (stretch) |
| SNDR, coherent 1019/2048 tone on a 2048-sample record, slow corner, model with mismatch | at least 49 |  | dB |  |  |  | not measured |
| Model against transistors on the eight DC conversion codes | at most 1 |  | LSB |  |  |  | not measured |
| Self-checking bench of the conversion control around the model: failures | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Controller through the kit's stock OpenROAD flow: routing violations | at most 0 |  |  |  |  |  | not measured |
| Controller worst setup and hold slack at the slow library corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller worst setup and hold slack at the fast library corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sampling switch resistance over the input range of the SNDR tone (0.045 to 0.855 V), schematic | at most 10 | 2.2902 | kohm | slow | 2.2902 | 2.2902 | met on the schematic |
| Sampling switch off-leakage onto the DAC top plate, schematic | at most 150 | 5.4097 | pA | fast | 5.4097 | 5.4097 | met on the schematic |
| Current into the macro in power-down with the clock running, I(vdd) + I(ibias pin), typical | at most 20 | 14.394 | nA | typical | 14.394 | 14.394 | met on the schematic |
| Current into the macro in power-down with the clock running, fast corner, printed | no limit | 82.305 | nA | fast | 82.305 | 82.305 | measured on the schematic (stretch) |
| Whole-ADC DC codes equal to the committed 2 ns reference, controller under d_cosim | at most 0 | 5.6843e-14 | LSB | fast code=480 | 0 | 5.6843e-14 | missed on the schematic |
| Code 341 after power-down release equal to the committed 2 ns reference, typical | at most 0 | 0 | LSB | typical | 0 | 0 | met on the schematic |

From `signoff run signoff/sar_core.toml` at commit 5e41ce7, 2026-12-25: verdict SIGNOFF PASS, with DRC, LVS and extraction of the drawn core.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Comparator input-referred noise of the drawn core, .noise estimate, extracted | at most 600 | 142.54 | uV | fast | 93.112 | 142.54 | met |
<!-- end of results -->

### Run times

<!-- run times: written by tools/results_table.py -->
Wall time of each run in the same signoff run (commit e8746e4, 2026-12-25), eight runs at
once on eight cores. ngspice runs on one thread, so this is each run's CPU time. One
whole-ADC conversion is a `function` or `convert` run.

| bench | runs | minutes a run, mean | longest | CPU-minutes in all |
|---|---|---|---|---|
| cmp_current | 1 | 4.5 | 4.5 | 5 |
| cmp_noise | 3 | 0.3 | 0.4 | 1 |
| cmp_resolve | 3 | 10.4 | 10.5 | 31 |
| convert | 24 | 13.5 | 25.8 | 324 |
| function | 1 | 6.3 | 6.3 | 6 |
| pd_current | 2 | 1.1 | 1.1 | 2 |
| power | 1 | 13.9 | 13.9 | 14 |
| switch | 2 | 0.3 | 0.3 | 1 |
| trim | 60 | 0.8 | 1.6 | 49 |
| trim_sweep | 3 | 6.2 | 6.5 | 19 |

In all 451 CPU-minutes of simulation.
<!-- end of run times -->

## Status

The comparator and its bias are drawn (sar_core) and every bench simulates them from the
extracted layout; the other blocks are schematics. In the signoff run named above, the whole ADC
converts within 1 LSB at every corner (dc_codes), power is 1.08 uW at typical, the comparator
rows and the trimmed offset (0.72 LSB worst of 20 samples at typical, 0.91 LSB at fast) are
met, and the drawn core passes DRC, LVS and its noise row. That run ended SIGNOFF FAIL on one
row outside signoff/pending: reference_convert printed 5.7e-14 LSB for four codes that equal
the reference, because the recorded code came through parameter arithmetic. The deck now rounds
it (commit 5e41ce7); the codes themselves are unchanged. The whole run took 36.4 minutes on
eight cores.

Still open, with their figures and reasons in `signoff/pending`:

- trim_step: 2.52 mV on the extracted core against 2.5 mV (range met at 36.1 mV);
- a whole-ADC conversion costs about as much CPU time as before, because the comparator's
  set/reset latch needs a 2 ns step limit while sar_delay's kit cells are simulated from the
  kit's plain netlist; CI takes 36 minutes against the 30 planned;
- not built yet: the real-number model (sndr, model_agree), the logic bench and flow, the
  planted faults and the datasheet.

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
- `doc/reference_codes.md`, `doc/crossings.md`: the short-step reference and the crossings.
  The reference's corner runs were made at 7e1ee7b and its kit-cell run at e8746e4, whose inputs
  differ only in the controller's [[cell]] entry, which the d_cosim decks do not use; since then
  only the rounding of reference_diff in benches/adc_convert.cir has changed
- `signoff/pending`: every row not met yet and every part not built yet, with its reason
