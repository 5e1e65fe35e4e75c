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
| sar_cmp | spice/sar_cmp.spice (trim array by tools/gen_cmp_trim.py) | StrongARM with PMOS gating pair, rst_n reset, starved output buffers, kit latch on le, 31-element steered trim array |
| sar_bias | spice/sar_bias.spice | 50 nA diode, pd pin switch and nbias clamp |
| sar_delay | spice/sar_delay.spice | current-starved precharge and window timers on nbias, hold delay |
| sar_logic | rtl/sar_ctrl.sv, synthesised by the Makefile | 16-cycle sequencer, SAR register, kit clock gate at the clock root |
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
No sign-off run recorded yet.
<!-- end of results -->

### Run times

<!-- run times: written by tools/results_table.py -->
No sign-off run recorded yet.
<!-- end of run times -->

## Status

Every analog block is a first cut in transistors, and the logic runs as kit-cell transistors.
The whole ADC converts code 341 at typical after power-down release (function_typical), and
the power, comparator and switch rows are met on the schematic. Still open, with their
figures and reasons in `signoff/pending`:

- dc_codes: some conversions, most at the fast corner, take wrong decisions that the kit
  latches' lost state explains, and the input pair's capacitance on X bends the low end;
- offset_trimmed: dies trimmed at 1.8 V and 27 C move too far at the slow and fast corners;
- trim_step: one step of 3.83 mV at the -16 end of the sweep;
- not built yet: the real-number model (sndr, model_agree), the logic bench and flow, the
  drawn comparator and bias, the planted faults and the datasheet.

One whole-ADC conversion (a `function` or `convert` run, 77 us simulated) costs several times
the plan's 3 CPU-minutes; the run-time table above gives the measured figure. The kit cells'
internal nodes force Gear integration, reltol 1e-4 and a 50 ns step limit on these decks
(docs/failures/logic-flops-transistor-level.md).

## Running it

The project needs the `signoff` command (the sign-off tool installed on the design machines),
ngspice 45 with libngspice, Yosys with read_slang, Python 3 with pytest, and the sky130A kit under
`PDK_ROOT`. The main job and the tests are:

    make signoff    # builds the logic netlist, then `signoff run` on every configuration in signoff/
    make test       # builds, checks the generated netlists, runs the Python tests

`make check` runs both, and is what CI (`.ci/run`) calls. Only a run whose last line is
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`, which CI prints before the run.

One bench at one corner, while designing:

    signoff sim signoff/caudal_sar.toml function --corner typical

The production trim of one die on a tester goes through `tools/trim.py`. The `trim` bench runs
the same procedure on the front end in ngspice (`tools/trim_bench.py`).

## Documents

- `docs/review.md`: the design review table and the run that shows each finding closed
- `docs/failures/`: one note for each design failure met, with its cause and fix
- `signoff/pending`: every row not met yet and every part not built yet, with its reason
