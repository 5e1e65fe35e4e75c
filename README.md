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
| sar_switch | spice/sar_switch.spice, layout/sar_switch.tcl | transmission gate, NMOS W/L 67, low-Vt PMOS in two fingers, own inverter; drawn with X on metal4 at the edge facing the DAC (doc/sar_switch_layout.png) |
| sar_dac | spice/sar_dac.spice (tools/gen_dac.py), layout/sar_dac.tcl | 3 x 3 um cap_mim_m3_1 units, 2^i per bit and a dummy in a 32 x 16 common-centroid core, a ring of 100 unit dummies and 52 shunt strips (502.1 units with X's extracted wiring), one inverter a bit at the edge (doc/sar_dac_layout.png) |
| sar_cmp | spice/sar_cmp.spice (trim array by tools/gen_cmp_trim.py) | StrongARM with PMOS gating pair, rst_n reset, starved output buffers, le-gated set/reset latch of kit NAND2 cells, 31-element steered trim array |
| sar_bias | spice/sar_bias.spice | 50 nA diode, pd pin switch and nbias clamp |
| sar_core | spice/sar_core.spice, layout/sar_core.tcl | sar_cmp and sar_bias drawn as one block in Magic: common-centroid input pair with dummies, the bias diode among the ten tail units, halves mirrored about the pair's axis, guard rings (doc/sar_core_layout.png) |
| sar_delay | spice/sar_delay.spice | current-starved precharge and window timers on nbias, hold delay |
| sar_logic | rtl/sar_ctrl.sv, synthesised by the Makefile | 16-cycle sequencer, SAR register, start synchroniser, kit clock gate at the clock root; kit-cell transistors in `power` and `pd_current`, the synthesised netlist in Icarus through d_cosim in `function` and `convert` |
| caudal_sar | spice/caudal_sar.spice | top level, C_ref and wire estimates |
| model | model/caudal_sar.sv | real-number model of the whole ADC around the RTL controller, parameters from block simulations |
| layout of sar_logic | flow/ | the controller through the stock OpenROAD flow (doc/sar_ctrl_layout.png) |

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | in | input, 0 to VDD/2 |
| vref | in | 0.45 V comparator reference, decoupled on the macro |
| ibias | in | 50 nA into the bias diode |
| clk | in | 200 kHz, 50 % duty |
| start | in | through two flip-flops on the gated clock; its level at the edge that opens cycle 14 decides at the wrap; held high gives one conversion every 80 us |
| pd | in | 1 = power-down and reset (asynchronous); clock gated, ibias pin opened |
| trim4..trim0 | in | two's-complement offset trim word, -16 to +15 |
| code8..code0 | out | result, valid while done = 1 |
| done | out | rises at cycle 13, falls at the next sampling |
| cmp_out | out | latched comparator decision (test pin) |

## Results

<!-- results: written by tools/results_table.py -->
From `signoff run signoff/caudal_sar.toml` at commit d30788f, 2026-12-26: verdict SIGNOFF PASS. sar_core (the comparator with its trim array and the bias mirror), sar_dac (the capacitor array with its drivers) and sar_switch are simulated from their extracted layouts in every bench; the window timer, the logic and the wires between blocks from their schematics and estimates, and every kit cell from its own extracted layout. The SNDR rows are figures of the real-number model, whose parameters come from block simulations of those netlists in the same run; the logic rows come from Icarus and the flow rows from the routed controller. signoff's status reads 'on the schematic' for a bench in which any block is a schematic. Rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole ADC on transistors converts one DC input (code 341) after power-down release, typical | at most 1 | 0 | LSB | typical | 0 | 0 | met |
| Eight DC conversions, whole ADC on transistors after trim, codes 32 to 480 | at most 2 | 1 | LSB | slow code=32 | 0 | 1 | met |
| Whole-ADC average power at 12.5 kS/s on transistors, typical | at most 3 | 1.1303 | uW | typical | 1.1303 | 1.1303 | met |
| Whole-ADC average power, stretch | at most 1.5 | 1.1303 | uW | typical | 1.1303 | 1.1303 | met (stretch) |
| Comparator average current with gating over the same comparator held on, typical, extracted | at most 0.5 | 0.19317 |  | typical | 0.19317 | 0.19317 | met |
| Comparator resolves 0.9 mV beyond its trip point within the evaluation window, extracted | at least 0 | 397.44 | ns | fast | 397.44 | 593.39 | met |
| Comparator input-referred noise, .noise estimate, extracted | at most 600 | 142.54 | uV | fast | 93.112 | 142.54 | met |
| Largest offset step between adjacent trim words, at the trim condition | at most 2.5 | 2.4863 | mV | typical | 2.4863 | 2.4863 | met |
| Offset shift reached by the trim words at both ends, the smaller side, at the trim condition | at least 35 | 36.244 | mV | typical | 36.244 | 36.244 | met |
| Trim step at the slow and fast corners, printed | no limit | 2.0737 | mV | slow | 2.0737 | 2.9362 | measured (stretch) |
| Offset after trim, 20 fixed-seed mismatch runs at the trim condition, extracted | at most 1 | 0.74667 | LSB | typical sample 18 | 0.036978 | 0.74667 | met |
| Offset after trim, stretch | at most 0.5 | 0.74667 | LSB | typical sample 18 | 0.036978 | 0.74667 | missed (stretch) |
| Untrimmed offset, sigma of 20 mismatch runs, printed | no limit | 1.9538 | mV | typical, sigma of 20 samples | 1.9538 | 1.9538 | measured (stretch) |
| Offset at the slow and fast corners of dies trimmed at 1.8 V and 27 C, printed | no limit | 0.19793 | LSB | slow sample 1 | 0.010667 | 0.81941 | measured (stretch) |
| SNDR, coherent 1019/2048 tone on a 2048-sample record, slow corner, model with mismatch | at least 49 | 53.343 | dB | slow sample 4 | 53.343 | 53.731 | met |
| Model against transistors on the eight DC conversion codes | at most 1 | 1 | LSB | slow code=128 | 0 | 1 | met |
| Self-checking bench of the conversion control around the model: failures | at most 0 | 0 |  | typical | 0 | 0 | met |
| Unknown outputs after reset, Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Controller through the kit's stock OpenROAD flow: routing violations | at most 0 | 0 |  | typical | 0 | 0 | met |
| Controller worst setup and hold slack at the slow library corner, 5% derate | at least 0 | 0.5933 | ns | typical | 0.5933 | 0.5933 | met |
| Controller worst setup and hold slack at the fast library corner, 5% derate | at least 0 | 0.1076 | ns | typical | 0.1076 | 0.1076 | met |
| Current into the macro in power-down with the clock running, I(vdd) + I(ibias pin), typical | at most 20 | 14.447 | nA | typical | 14.447 | 14.447 | met |
| Current into the macro in power-down with the clock running, fast corner, printed | no limit | 82.639 | nA | fast | 82.639 | 82.639 | measured (stretch) |
| Whole-ADC DC codes equal to the committed 2 ns reference, controller under d_cosim | at most 0 | 0 | LSB | typical code=32 | 0 | 0 | met |
| Code 341 after power-down release equal to the committed 2 ns reference, typical | at most 0 | 0 | LSB | typical | 0 | 0 | met |
| Power deck's two conversions of code 255 equal to the committed 2 ns reference, typical | at most 0 | 0 | LSB | typical | 0 | 0 | met |
| SNDR, coherent 1019/2048 tone on a 2048-sample record, typical, model without mismatch | at least 49 | 53.569 | dB | typical | 53.569 | 53.569 | met |
| Trim word picked for the nominal die against the whole-ADC decks' word, at the trim condition | at most 0 | 0 |  | typical | 0 | 0 | met |

From `signoff run signoff/sar_dac.toml` at commit d30788f, 2026-12-26: verdict SIGNOFF PASS. DRC, LVS and extraction of the drawn DAC; its row is measured on the extracted array.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DNL from the bit weights of the extracted array, 20 mismatch samples | at most 0.75 | 0.2513 | LSB | typical sample 19 | 0.1462 | 0.2513 | met |

From `signoff run signoff/sar_switch.toml` at commit d30788f, 2026-12-26: verdict SIGNOFF PASS. DRC, LVS and extraction of the drawn switch; its rows are measured on the extracted switch loaded by the DAC's schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sampling switch resistance over the input range of the SNDR tone (0.045 to 0.855 V), extracted | at most 10 | 2.3476 | kohm | slow | 2.3476 | 2.3476 | met |
| Sampling switch off-leakage onto the DAC top plate, extracted | at most 150 | 5.5171 | pA | fast | 5.5171 | 5.5171 | met |

From `signoff run signoff/sar_core.toml` at commit d30788f, 2026-12-26: verdict SIGNOFF PASS. DRC, LVS and extraction of the drawn core.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Comparator input-referred noise of the drawn core, .noise estimate, extracted | at most 600 | 142.54 | uV | fast | 93.112 | 142.54 | met |
<!-- end of results -->

### Run times

<!-- run times: written by tools/results_table.py -->
From the signoff runs of commit d30788f, 2026-12-26: every configuration started at once on 8 cores (tools/signoff_all.sh), 53.6 minutes of wall time in all.

| configuration | wall minutes, faults included |
|---|---|
| caudal_sar | 53.6 |
| sar_dac | 0.9 |
| sar_switch | 1.1 |
| sar_core | 1.9 |

CPU time of each run is its processes' own (user and system time, from the kernel's accounting, printed by tools/run_cpu.py at the end of the run). The wall time of a run is longer wherever more runs than cores were going at once.

| configuration | bench | runs | CPU-minutes a run, mean | longest | CPU-minutes in all |
|---|---|---|---|---|---|
| caudal_sar | cmp_current | 1 | 6.8 | 6.8 | 7 |
| caudal_sar | cmp_noise | 3 | 0.5 | 0.5 | 1 |
| caudal_sar | cmp_resolve | 3 | 9.8 | 11.1 | 29 |
| caudal_sar | convert | 24 | 7.6 | 7.8 | 182 |
| caudal_sar | flow | 1 | 2.5 | 2.5 | 3 |
| caudal_sar | function | 1 | 5.9 | 5.9 | 6 |
| caudal_sar | logic | 1 | 0.1 | 0.1 | 0 |
| caudal_sar | model | 11 | 2.1 | 2.3 | 23 |
| caudal_sar | pd_current | 2 | 1.3 | 1.4 | 3 |
| caudal_sar | power | 1 | 28.2 | 28.2 | 28 |
| caudal_sar | trim | 61 | 1.3 | 2.2 | 79 |
| caudal_sar | trim_sweep | 3 | 11.2 | 12.5 | 34 |
| sar_dac | dac_weights | 20 | 0.0 | 0.1 | 1 |
| sar_switch | switch | 2 | 0.3 | 0.3 | 1 |
| sar_core | cmp_noise | 3 | 0.5 | 0.5 | 1 |

In all 399 CPU-minutes of simulation. The longest chain is in caudal_sar: the extraction of sar_core (0.0 minutes of wall time), which every whole-ADC bench waits for, then its slowest run, power typical (28.3 minutes of wall time).
<!-- end of run times -->

## Status

The front end is drawn: the DAC and the sampling switch have their own Magic scripts and
configurations, and with sar_core they are simulated from their extracted layouts in every
bench. The clean-clone `.ci/run` of d30788f with an empty HOME passed (exit 0, 364 tests,
54.4 minutes): all four configurations ended SIGNOFF PASS, every row of the specification met
and every planted fault caught. The whole ADC converts within 1 LSB at every corner on the
drawn front end and equals the 2 ns reference made on it, it draws 1.13 uW at typical with the
controller as kit cells, the DAC's DNL is 0.25 LSB worst of 20 samples, the trim step is
2.49 mV with 36.2 mV of range, the trimmed offset is 0.75 LSB worst of 20 samples, and the
model reads an SNDR of 53.34 dB or more at slow and agrees with the transistors within 1 LSB
on every DC code and within 0.25 LSB at four code transitions (doc/transitions.md).

Still open, with the figures in `signoff/pending`: CI's time, 54 minutes against its 30
(doc/failures/ci-time-30-minutes.md); one crossing at which the 20 ns function deck read 335
for 341 and the 2 ns deck read right (doc/failures/whole-adc-output-latch-hold-flip.md); a
conversion's CPU time against review D6; and the steps of the drawn macro not built yet (the
routed controller in the benches, the core redrawn by intent, the window timer drawn, the top
level). Not met, and printed only: the trimmed-offset stretch row (0.5 LSB), which a mean step
of at least 2.334 mV (15 steps reaching 35 mV) rules out.

## Running it

The project needs the `signoff` command (the sign-off tool installed on the design machines),
ngspice 45 with libngspice and its Icarus bridge (d_cosim), Yosys with read_slang, Icarus Verilog,
Magic, KLayout, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with pytest and
NumPy, and the sky130A kit under `PDK_ROOT`. The main job and
the tests are:

    make signoff    # builds the logic and the layouts, then `signoff run` on every configuration in signoff/ at once
    make test       # builds, checks the generated netlists and the kit-cell list, runs the Python tests

`make check` runs both, and is what CI (`.ci/run`) calls. `make signoff` starts the four
configurations at once, the models configuration first (tools/signoff_all.sh), and prints each
run's log in turn (build/ci/NAME.log) with the wall times. Only a run whose last line is
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`, which CI prints before the runs.

One bench at one corner, while designing:

    signoff sim signoff/caudal_sar.toml function --corner typical

Longer runs outside CI, each writing a committed record:

    make reference  # whole-ADC codes at a 2 ns step limit, every corner (doc/reference_codes.md)
    make transitions  # four code transitions bisected on the transistors and on the model (doc/transitions.md)
    make crossings  # each block's shortest bench at the crossings of the ranges (doc/crossings.md)
    make linearity  # the model's INL and DNL at each corner (doc/model_linearity.md)
    make plots      # the datasheet's plots in doc/, with their runs in doc/plots.md
    make layout     # the drawn blocks' GDS in build/layout; make doc/sar_core_layout.png (sar_dac, sar_switch) redraws a plot
    make flow       # the controller through the stock OpenROAD flow in build/flow
    make logic-bench  # the controller's reset test and its self-checking bench around the model

The production trim of one die on a tester goes through `tools/trim.py`. The `trim` bench runs
the same procedure on the front end in ngspice (`tools/trim_bench.py`).

The real-number model (model/caudal_sar.sv) runs the RTL controller in Icarus around the
analog blocks' equations. It reads its parameters from a file that `tools/model_params.py`
writes from block simulations at the run's corner and mismatch sample; the `model` bench
(SNDR) and the `convert` bench (model_err_lsb) make their own parameters in every run.

## Documents

- `doc/design_review.rst`: the design review table and the run that shows each finding closed
- `doc/failures/`: one note for each design failure met, with its cause and fix
- `doc/datasheet.md`: the IP's datasheet, every figure with its source and run
- `doc/reference_codes.md`, `doc/transitions.md`, `doc/crossings.md`, `doc/model_linearity.md`,
  `doc/plots.md`: the short-step reference, the four code transitions, the crossings, the
  model's linearity and the plots' runs. The reference runs were made on the drawn front end
  (at 09bf8ea and 4e44d37, whose inputs differ from the record's commit only in
  signoff/caudal_sar.toml) and read the same 27 codes as the earlier record on the schematic
  front end. The crossings are from the drawn front end as well; one of their 20 figures,
  function at ff_1v98_70c_passives_high, missed at the 20 ns step limit and read right at 2 ns
  (doc/failures/whole-adc-output-latch-hold-flip.md)
- `signoff/pending`: every row not met yet and every part not built yet, with its reason
