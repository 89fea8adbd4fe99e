# bodring

bodring is a looped time-to-digital converter for the direct time-of-flight receiver of a LIDAR
chip on IHP SG13G2. A start edge launches a transition into a ring of six differential MCML
stages, and a stop edge samples the ring's phase. The converter gives one 18-bit code per shot,
counted in stage delays from start to stop. One LSB is the ring period over twelve.

The ring is differential, so the rising and falling crossings of a stage are the two halves of
one symmetric edge. Two MCML divide-by-4 prescalers count the rising and the falling crossings
of stage 3 and feed separate ripple counters. At stop the logic takes the lap count from the
prescaler whose crossing lies farther from the stop's fine index, so no count is read while it
changes. A lap is a whole period, a rising and a falling half-cycle, so any difference between
the two half-cycles averages out within every lap. A replica-bias loop sets
the swing of every MCML stage from a resistor and a bench current, so that the stage delay
follows neither the supply nor the temperature to first order.

This is the second build stage. The ring (closer and five stages) and the replica bias are
drawn by `layout/draw.py` with the kit's PCells, pass DRC and LVS in their own configurations,
and every bench that includes them simulates their extracted netlists. The other blocks are
hand-written transistor schematics with estimated wire loads, and the logic runs as RTL in
ngspice's d_cosim. Every ring phase carries one load cell (`spice/phase_load.sp`: the phase run,
a tap buffer and a fine sampler), and the ring benches run the converter's analog core without
its logic (`benches/ring_fixture.inc`), so they read the converter's own ring.

## Block diagram

```
 ibias ─► replica_bias ─ vbn, vbp ─► ring, tap buffers
                       └ vbn ─► mirror ─ vbna ─► clock drivers, prescalers, converters

 start ─► start_stop ─ run/runb ─► ring: closer + 5 mcml_stage ─ ph0..ph5 ─► 6 strongarm ─ fine[5:0] ──────┐
 stop  ─►   │  stop latch, sampler clock, retimed halt │ every phase: tap_buffer (real on ph2 and ph3)       │
            │                                          ├ ph3 tap ─► clk_driver A ─► prescaler A ─┬► 4 strongarm ─ s_stop ─┤
            │                                          │        └► clk_driver B ─► prescaler B ─┴► 4 mcml2cmos ─ s_live ─┤
            │◄─ halt_phase ◄─ mcml2cmos ◄─ ph2 tap ────┘                                                        │
            └──────────── stop_out, arm ◄──────────────────────────────────────────► tdc_logic ◄─ clk, rst_n
                                                                                       └─► code[17:0], valid, overflow, ready
```

## Drawn core

The ring is folded into two rows of three cells: the closer, stage 1 and stage 2 run left to
right on top, and stages 3 to 5 run right to left below, with the closer above stage 5. Every
phase net leaves one cell on Metal2, jogs once on Metal3 and enters the next, and the two
phases that cross between the rows go round the ring's outer end, so every phase route is
22.5 um long. Each cell has a full-width tail row, the interdigitated input pair with dummies,
and mirrored load halves between their rppd resistors. The replica bias has a common-centroid
OTA pair and mirror, the kit's MIM capacitors and its rppd resistors, with the 300 um tracking
resistor folded in 15 segments.

![ring](doc/layout/ring.png)

## Results

The table holds every row of the specification, then the rows that the project adds for its
own blocks. The figures come from the clean-clone `.ci/run` of commit `8a20c31` on 2026-12-23,
read from its run folders. The worst value over the listed corners is given, with the range
where there are several. *extracted* means that the drawn ring and replica bias are simulated
from their extracted netlists, with the other blocks as schematics with estimated wire loads.
signoff's own table (`build/signoff/bodring/spec/table.md`) says *met on the schematic* for
every row whose bench also holds blocks that are not drawn (samplers, taps, prescalers,
control, logic), even where the ring and replica bias in that bench are extracted, so the
source column below names what is extracted.

| row | limit | figure | corners | source | status |
|---|---|---|---|---|---|
| lsb | at most 35 ps | 32.89 ps (27.60 to 32.89) | tt, ss_cold, ss_hot, ff_cold | extracted | met |
| lsb_supply | at most 4 % | 2.70 % (2.19 to 2.70) | tt, ss_cold, ss_hot, ff_cold | extracted | met |
| lsb_slow (stretch) | at most 25 ps | 32.89 ps (31.99 to 32.89) | ss_cold, ss_hot | extracted | unmet, printed only |
| function_tt | at most 2 LSB | 0.72 LSB | tt | extracted | met |
| span_error | at most 2 LSB | 1.53 LSB at ss_cold (0.25 to 1.53) | tt, ss_cold, ss_hot, ff_cold | extracted | met |
| full_scale | at least 40 ns | 40.93 ns, no overflow | ff_cold | extracted | met |
| dnl | at most 0.5 LSB | 0.23 LSB, 20 mismatch samples | tt | extracted | met |
| power | at most 12 mW | 10.43 mW, logic not included, clean-clone CI of `c701647` | tt | extracted | met for the transistors |
| power with the logic (goal converter_power_mw) | at most 12 mW | 10.80 mW, 10.43 mW and power_logic's 0.376 mW, clean-clone CI of `c701647` | tt | extracted and flow | met, logic estimated |
| phase_margin | at least 55 deg | 84.8 deg (84.8 to 96.3) | tt, ss_cold, ss_hot, ff_cold | extracted | met |
| startup | at most 5 % | 1.25 % (0.14 to 1.25) | tt, ss_cold, ss_hot, ff_cold | extracted | met |
| model_agreement | at most 3 % | 0.42 % at ff_cold (0.02 to 0.42), CI of `6a08e67` | tt, ss_cold, ss_hot, ff_cold | model against the extracted ring | met |
| inl (stretch) | at most 1 LSB | 0.064 LSB at ff_cold (0.052 to 0.064), CI of `6a08e67` | tt, ss_cold, ss_hot, ff_cold | model | met |
| logic_bench | 0 failures | 0 | RTL | Icarus | met |
| logic_reset | 0 unknown outputs | 0 | RTL | Icarus | met |
| flow_violations | 0 | 0, sim | slow and fast libraries | flow | met |
| flow_slack_slow | at least 0 ns | 0.276 ns, hold, sim | slow library, 5 % derate | flow | met |
| flow_slack_fast | at least 0 ns | 0.087 ns, hold, sim | fast library, 5 % derate | flow | met |
| tail_margin | at least 0 V | 4.1 mV at ss_hot (4.1 mV to 0.32 V) | tt, ss_cold, ss_hot, ff_cold | extracted | met, thin at ss_hot |
| lsb_mismatch | at most 35 ps | 34.02 ps (32.31 to 34.02), 10 mismatch samples | ss_hot | extracted | met |
| dnl_ss_hot | at most 0.5 LSB | 0.19 LSB (0.11 to 0.19), 10 mismatch samples | ss_hot | extracted | met |
| span_error_mismatch | at most 2 LSB | 0.70 LSB (0.25 to 0.70), 5 mismatch samples | tt | extracted | met |
| period_shot_difference | at most 0.03 % | 0.0019 % at ss_cold (0.0009 to 0.0019) | tt, ss_cold, ss_hot, ff_cold | extracted | met |
| period_drift | at most 0.03 % | 0.0105 % at ss_cold (0.0065 to 0.0105), ss_hot from the clean-clone CI of `c701647`, the others from `signoff sim` runs of `bd336be` | tt, ss_cold, ss_hot, ff_cold | extracted | met |
| period_start_states | at least 2 | 2 | tt, ss_cold, ss_hot, ff_cold | extracted | met |
| flow_unconstrained | 0 | 0, sim | slow and fast libraries | flow | met |
| power_logic | at most 0.5 mW | 0.376 mW, sim, an estimate at a conversion's activity | typical library | flow | met |
| prescaler_counts | 0 missed | 0, `signoff sim` runs of `bd336be` | tt, ss_cold, ss_hot, ff_cold | extracted ring, schematic prescaler | met |
| prescaler_delay | 5.5 to 8.5 LSB | 6.80 to 6.93 LSB, `signoff sim` runs of `bd336be` | tt, ss_cold, ss_hot, ff_cold | extracted ring, schematic prescaler | met |
| idle_state_changes | 0 | 0, resting clock swing 386 to 478 mV, `signoff sim` runs of `bd336be` | tt, ss_cold, ss_hot, ff_cold | extracted ring, schematic prescaler | met |
| converter_duty_low, _high | 40 to 60 % | 52.5 to 54.3 % | tt, ss_cold, ss_hot, ff_cold | schematic | met |
| sampler_resolution | 0 wrong decisions | 0 | tt, ss_cold, ss_hot, ff_cold | schematic | met |
| start_stop_events | 0 | 0 | tt, ss_cold, ss_hot, ff_cold | schematic | met |
| close_stop_codes | 0 wrong codes | 0, clean-clone CI of `c701647` | tt, ss_hot, ff_cold | extracted | met |
| halt_crossings | at most 3 | 3 at ss_hot, 2 at the other corners | tt, ss_cold, ss_hot, ff_cold | extracted ring, schematic control | met, no margin at ss_hot |
| halt_runts | 0 | 0 | tt, ss_cold, ss_hot, ff_cold | extracted ring, schematic control | met |
| halt_partials | 0 | 0 | tt, ss_cold, ss_hot, ff_cold | extracted ring, schematic control | met |
| stage_delay (mcml_stage) | at most 35 ps | 33.58 ps (27.89 to 33.58) | tt, ss_hot, ff_cold | extracted | met |
| closer_delay_ratio (mcml_closer) | at most 1.15 | 1.128 (1.113 to 1.128) | tt, ss_hot, ff_cold | extracted | met |
| ring_lsb (ring) | at most 35 ps | 32.90 ps (27.61 to 32.90) | tt, ss_hot, ff_cold | extracted | met |
| replica_swing (replica_bias) | at most 2 % | 1.02 % (0.14 to 1.02) | tt, ss_hot, ff_cold | extracted | met |

The drawn blocks pass DRC and LVS in their own configurations, with 293 fF of extracted wiring
in the ring against a goal of at most 320 fF. The extracted ring was 17 to 21 % slower than
the schematic ring with the same phase runs in the earlier ring fixture (`signoff sim ring
--schematic` on commit `18e26b5`: 25.21, 26.97, 27.52 and 23.64 ps at tt, ss_cold, ss_hot and
ff_cold). The ring bench now probes the ring's tails by their extracted names, so it runs on
the extracted ring only.

The flow rows come from a `signoff sim` run of the flow bench on commit `7b18c19`, which
synthesises the logic, places and routes it with the kit's stock ORFS platform and times it
after routing at each library corner with a 5 % derate (the Logic flow section of the design
notes). The same run estimates the logic's power from the typical library at a conversion's
activity (clk at 200 MHz, the readout's clock gated off, the ticks at the fast corner's ring
rate). That estimate is the power_logic row, and a goal adds it to the power row's figure
against the specification's 12 mW.

The converter's offset (the 1 ns shot's code less 1 ns over the LSB) is -1.4 to -3.2 LSB over
the four corners in the span bench. The power row covers the analog core and its bias current.
The logic runs as RTL in the cosimulation, so its share is not in that figure but in
power_logic. `signoff/pending`
lists every open row with its reason, and also the parts that are not built yet.

## Ports

| port | direction | function |
|---|---|---|
| `vdda`, `vss` | supply | 1.08 to 1.32 V |
| `ibias` | input | 50 uA bias current into the pin |
| `start`, `stop` | input | CMOS edges; the first rising stop after a rising start ends the shot |
| `clk` | input | 200 MHz readout clock |
| `rst_n` | input | asynchronous reset, active low, released on clk through two registers; must stay low until 2 us after the supply and `ibias` are stable |
| `arm`, `ready` | output | high while the converter waits for a start |
| `code[17:0]` | output | stage delays from start to stop, held until the next `valid` |
| `valid` | output | high for one `clk` cycle when `code` is new |
| `overflow` | output | set with `valid` and a saturated code when no stop came before a counter wrapped |

The start and stop paths are built from the same cells, and the code carries a small constant
offset (`offset_lsb` in the span bench). The replica bias needs about 2 us to settle after
power-up, and `rst_n` must be held low for that time, because the logic registers the
prescalers' start states as it leaves reset.

A stop that comes with its start or any time after it ends the shot. Stops from 0 to 75 ps
after start read code 0 at tt and ff_cold and code 1 at ss_cold and ss_hot (close_stop bench),
because the code's offset is negative, and the codes rise with the stop from there. At ff_cold
such a stop clocks the samplers before the closer's first crossing, and the logic reads the
idle ring that they see as the lap before the first, so as code 0. A stop that is still high
when start comes, or one 1 ns before start, is ignored, and so is a start that is already high
when `arm` rises (start_stop bench). A stop edge shortly before start (within about 0.1 ns)
fails. It can be ignored, so that the shot runs on to overflow, or taken with a code that does
not follow the interval, so stop edges must come after start.

A shot that starts 80 ns after the end of another runs within 0.006 % of the first shot after
reset at every corner (`period_shot_difference`), because the fine samplers' tails are
precharged while their clock is low. Other spacings have not been run.

## Use

You need the machine's EDA set: ngspice 45 with its XSPICE code models, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and the sign-off command
`signoff`. The project judges itself only with `signoff`, and only its last line SIGNOFF PASS
means signed off.

Run one conversion at tt, which prints the two codes of a 1 ns and a 21 ns shot and the LSB:

    make demo

Run the tests, which CI runs as they are:

    make test

`make test` builds the logic for cosimulation, runs the unit tests of the measurement code and
the logic's directed test, draws the layout, prints `signoff/pending`, runs `signoff run` on
the configurations of the drawn blocks (`mcml_stage`, `mcml_closer`, `ring`, `replica_bias`)
and then on `signoff/bodring.toml`.

Draw the ring, the stage, the closer and the replica bias, which writes the GDS under
`build/layout` and the pictures under `doc/layout`:

    make layout

The script needs gdstk from PyPI and the kit's PCells through KLayout's Python module, so
the target makes a virtual environment under `build/venv` from `$PYTHON_EXE` with its system
packages.

Put the logic through the kit's OpenROAD flow and print its figures, which the flow bench
runs in CI (about two and a half minutes on two cores, products under `build/flow`):

    make -C flow figures

Two longer runs stay outside CI, and their results are recorded in `doc/design_notes.rst`:

    make crossings     # each block's shortest bench at the crossings of the supply, temperature and passive ranges, and one span case
    make sweep_stop    # the whole converter with the stop swept over one ring period in 7 ps steps, at tt and ss_hot

## Real-number model

`model/tdc_core_model.sv` is a SystemVerilog model of the analog core with the ports of
`tdc_core` that the logic sees (`start`, `stop`, `arm` in, `fine[5:0]`, `s_stop[3:0]`,
`s_live[3:0]`, `stop_out` out). It reads its timing from a parameter file, and the logic's
directed test runs the RTL around it at `model/typical.params`. Its equations, and what it
leaves out, are in the design notes (Real-number model).

The parameter file holds one `name value` line per figure in SI units, and `#` starts a
comment. A missing, repeated, unknown or garbled line stops the run, and so does a delay over
1 ns or an offset over 0.1 V, which would mean a file written in ps or mV.

| name | meaning |
|---|---|
| `delay_rise_K`, `delay_fall_K` | delay from the zero crossing of the input phase to the rising (falling) zero crossing of phase K. Position 0 is the closer (input phase 5), positions 1 to 5 the stages (input phase K-1) |
| `slope_rise_K`, `slope_fall_K` | slope of phase K's differential voltage at its rising (positive) and falling (negative) crossings, V/s |
| `sampler_offset_K` | input offset of fine sampler K before any calibration, V |
| `prescaler_delay` | d, from a stage-3 crossing to the prescaler state change that it causes |
| `start_delay` | from the start input's 50 % crossing to phase 0's first crossing |
| `stop_delay` | from the stop input's 50 % crossing to the samplers' clock edge |
| `halt_delay` | from the stop input's 50 % crossing to the ring's run input switching off |
| `ring_lsb` | the transistor ring's LSB, for the model bench alone; the model does not read it |

The model bench regenerates `model/typical.params` at tt. Until it does, the committed file is
a hand-made first version, which says so in its first line.

Run the model's INL sweep on a parameter file (paths relative to `model/`, or absolute):

    make -s -C model sweep PARAMS=typical.params OUT=../build/model

It takes about 10 s and prints these figures, and exits non-zero if any shot gives no code or
an overflow, or any file is missing or garbled:

| figure | meaning |
|---|---|
| `model_lsb_ps` | the model ring's period over twelve, timed over a 41 ns shot |
| `inl_lsb` | INL of the file's circuit, as defined below |
| `inl_mismatch_lsb` | the worst INL of ten sweeps whose fine-sampler offsets each add a normal draw of 12.45 mV sigma to the file's (seed 1) |

Each sweep runs shots through `rtl/tdc_logic.sv` around the model: fine windows of two ring
periods that start 0.1, 20 and 40.3 ns after start, stepped in quarter LSBs with every code step
bisected to 1/256 LSB, and coarse points every 0.5 ns from 0.5 to 41 ns. `model/inl.py` fits a
straight line by least squares to the code transition levels of the fine windows (the middle of
the last interval below a code and the first at or above it). The INL is the largest distance
of a transition level from that line, in LSB of the line, or, if larger, the distance by which
a point's interval lies outside the span that the line gives its code, for any point of the
sweep. A point that reads code 0 counts only above the line's first code. The 12.45 mV sigma is that of the 120
sampler offsets in the fine_dnl mismatch run (20 samples at tt) of the CI run of commit
`889daad`.

## Layout of the project

| folder | content |
|---|---|
| `spice/` | one hand-written subcircuit per block |
| `layout/` | the layout script and the benches of the drawn blocks' own configurations |
| `rtl/` | the logic in SystemVerilog and its d_cosim wrapper |
| `model/` | the real-number model of the core, its parameter files and its INL sweep |
| `flow/` | the logic's ORFS configuration, SDC, report script and figure parser |
| `benches/` | ngspice decks, one per bench, and their post-processing scripts |
| `tools/` | the measurement code and the sizing-table generator |
| `doc/tables/` | gm/ID, MCML delay and mismatch tables, generated by `tools/tables.py` |
| `doc/layout/` | pictures of the drawn blocks, generated by `layout/draw.py` |
| `benches/crossings/` | the configurations and scripts of `make crossings` and `make sweep_stop` |
| `tests/` | unit tests of the measurement code, tables and model, and the logic's directed test around the model |
| `signoff/` | the sign-off configurations, the locked limits and the open list |

`doc/design_review.rst` keeps the architecture review's findings and how each is covered, and
`doc/design_notes.rst` the design failures met so far.

## Bench run times

`make test` prints the time of each bench after the sign-off run, which ends with the line
`SIGNOFF OPEN bodring (not signed off)` while rows in `signoff/pending` stay open, and
`tools/bench_times.py` prints the sum last. The table below is from the clean-clone `.ci/run`
of commit `8a20c31` (empty HOME, 8 cores), which took 46.5 minutes and 331 run-minutes with
three other workers' jobs on the machine. The benches whose decks did not change since the run
of commit `889daad` (close_stop, halt, start_stop) ran 20 to 45 % longer than there, and that
run took 42.7 minutes and 302 run-minutes, so ci_budget stays open until a run on an idle
machine. The longest run was the drift bench at ff_cold, 28.6 minutes. signoff starts the
benches of the specification's rows first, so the drift bench, whose row is the project's,
starts after about 11 minutes and ends near the end of the run. Stage 3 adds the model bench
at four corners (at most 3 minutes each), its fault's reruns at every corner and the flow,
about 40 run-minutes by estimate. The flow bench took
150 s of wall time on two cores in its `signoff sim` run on commit `7b18c19`. The close_stop
bench has since gained a shot and a run at ff_cold, about 15 more run-minutes by estimate.
The clean-clone `.ci/run` of commit `c701647` on another machine of the same size took 98
minutes and 708 CPU minutes, with every unchanged bench about twice as slow per run, and it
stopped three drift runs and the four model runs at their time limits, which are now 60 and
15 minutes.

| bench | runs | minutes |
|---|---|---|
| drift | 4 | 88.4 |
| fine_dnl | 30 | 47.0 |
| period | 4 | 37.0 |
| span | 9 | 36.9 |
| close_stop | 2 | 23.7 |
| prescaler | 4 | 23.0 |
| halt | 4 | 21.7 |
| ring | 14 | 20.6 |
| ring_supply | 4 | 10.6 |
| shots | 1 | 8.0 |
| full_scale | 1 | 6.7 |
| start_stop | 4 | 5.5 |
| startup | 4 | 0.7 |
| logic | 1 | 0.5 |
| mcml2cmos | 4 | 0.5 |
| strongarm | 4 | 0.2 |
| replica_loop | 4 | 0.1 |
| total | 98 | 331.1 |
