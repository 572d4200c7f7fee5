# hubshunt

hubshunt is a 1.8 V power-rail ESD clamp for the gated LNA and mixer domains of
a SKY130 radio. It holds the rail at or below 5 V under a 1.33 A HBM pulse, stays
off on slow ramps at the tt, ss and ff corners and on supply ripple, and
releases on its own after a 10 ns wake of its domain. It uses no poly resistor
or MIM capacitor. The detector is the modified-RC network: a subthreshold PMOS
resistor biased from a current reference charges a small MOS capacitor. It is
written as hand-made SPICE on nfet_01v8 and pfet_01v8.

```
 VDD ─┬──────────────┬───────────────────┬─────────────────┬──────────────┬─────────
      │              │                   │                 │              │
  ┌───┴────┐  nbias ┌┴───────────┐ trig ┌┴───────────┐ onb┌┴───────┐ gate┌┴───────┐
  │  bias  ├──┬────►│ detector   ├─────►│   delay    ├───►│ driver ├────►│ array  │
  │        │  │     │ RC, edge   │ clk  │ level,     │    │ 3 inv  │     │3000 um │
  │        │  │     │ threshold  ├─────►│ latch,     │    │        │     │        │
  │        │  │     │            │◄─────┤ hold       │    │        │     │        │
  │        │  │     │            │oncopy│            │    │        │     │        │
  │        ├─┐│     └┬───────────┘      └▲──▲────┬───┘    └┬───────┘     └┬───────┘
  └───┬────┘ ││      │         nbias     │  │    │         │              │
      │      │└──────┼───────────────────┘  │    │         │              │
      │      └───────┼────── pbias ─────────┘    │         │              │
 VSS ─┴──────────────┴───────────────────────────┴─────────┴──────────────┴─────────
```

clk sits at the rail in normal operation. A fast rail edge leaves it behind,
and trig rises once the rail stands an NMOS and a PMOS threshold above clk,
from a dead rail or a powered one. trig sets the latch only through a set stack
gated by a rail-level detector with hysteresis, whose static onset lies above
any wake of the domain, so on the HBM edge the latch sets at about 3 V and the
driver lifts the array gate to the rail. When clk has caught up, trig falls,
and a mirror of the reference current, sampled before the event, charges the
latch's hold node until the latch resets. The hold thus ends at a sagged rail
too, though at a 0.8 V rail it takes 16 us to 39 us at the cold corners, and a
fire with the supply on lets go within a few microseconds.

## Results

The table below gives the drawn clamp against the specification. Every figure
comes from `signoff run signoff/hubshunt.toml --release` on the netlist that
Magic extracts from the layout (capacitance only), at tt, ss_cold, ss_hot,
ff_cold and ff_hot and in the 40-sample runs, except the RC row, which comes
from `signoff run signoff/hubshunt_layout.toml`. The model row compares the
Verilog-A model with that extracted netlist. Rows marked own are the
project's. The datasheet (`doc/datasheet.rst`) gives min, typ and max of every
row, and *hubshunt recorded runs* the first generation's figures beside the
schematic ones.

| Row                                          | Limit      | Extracted | Where                   |
|----------------------------------------------|------------|-----------|-------------------------|
| HBM peak rail, first 1 us                    | 5.0 V max  | 4.584 V   | ss_cold                 |
| Same, RC extraction (analog configuration)   | 5.0 V max  | 4.187 V   | ff_cold (tt, ss_hot and ff_cold only) |
| HBM clamp share, 10 ns to 400 ns             | 90 % min   | 96.92 %   | ff_hot                  |
| Gate peak, 100 us ramp to 1.98 V             | 0.3 V max  | 0.207 V   | ss_cold                 |
| Same, 40 mismatch samples                    | 0.3 V max  | 0.096 V   | ff_hot, sample 11       |
| Release after a 10 ns wake                   | 20 us max  | 0.619 us  | ff_cold, 1.98 V         |
| Same, 40 mismatch samples                    | 20 us max  | 0.031 us  | ss_cold, sample 35      |
| Bias start-up after a 10 ns wake             | 20 us max  | 9.47 us   | ss_hot, 1.62 V          |
| Gate peak under PRBS9 ripple                 | 0.3 V max  | 0.052 V   | ss_hot                  |
| Standby current                              | 250 nA max | 169.0 nA  | tt                      |
| Standby current at ff_hot, reported          | none       | 668.7 nA  | ff_hot, 1.98 V, 85 C    |
| Release at tt (stretch)                      | 5 us max   | 0.367 us  | tt, 1.8 V               |
| Area, reported                               | none       | 8578 um2  | 60.2 um x 142.5 um      |
| Model against transistors (model)            | 5 % max    | 2.54 %; ff_hot not measured, missed | tt |
| Gate peak, 20 us ramp (own)                  | 0.3 V max  | 0.230 V   | ss_cold                 |
| Gate peak, 100 us ramp, 40 samples (own)     | 0.3 V max  | 0.212 V   | ss_cold, sample 19      |
| Release, second wake after 2 us (own)        | 20 us max  | 0.251 us  | ff_hot, 1.62 V          |
| Release, second wake after 10 ms (own)       | 20 us max  | 0.358 us  | ff_hot, 1.62 V          |
| ONB undecided, 10 ns wake (own)              | 20 ns max  | 3.85 ns   | ss_cold, 1.62 V         |
| Same, 40 samples at 1.98 V (own)             | 20 ns max  | 3.56 ns   | ss_cold, sample 8       |
| ONB undecided, second wakes (own)            | 20 ns max  | 3.59 ns   | ss_cold, 1.62 V, 10 ms  |
| Bias start-up, 40 samples, both supplies (own) | 20 us max | 15.45 us | ss_cold, 1.62 V, sample 2 |
| Standby current at ff_hot (own)              | 1 uA max   | 668.7 nA  | ff_hot                  |
| HBM peak rail at 2.0 A (own)                 | 5.0 V max  | 4.401 V   | ss_cold                 |
| HBM clamp share at 2.0 A (own)               | 90 % min   | 96.40 %   | ss_hot                  |
| Rail series resistance, VDD and VSS (own)    | 0.1 ohm max | 0.0226 ohm | VDD                  |
| Rail current density, met1 and met2 (own)    | 25 mA/um max | 9.74 mA/um | VDD                 |
| Rail current density, met3 and met4 (own)    | 50 mA/um max | 31.8 mA/um | VDD                 |
| Gate feed spread between units (own)         | 10 % max   | 0.19 %    |                         |
| Gate feed time constant, farthest finger (own) | 0.1 ns max | 0.050 ns |                        |
| Powered 1.33 A, peak rail (own)              | 5.0 V max  | 4.594 V   | ss_cold, 1.98 V         |
| Powered 1.33 A, clamp peak current (own)     | 0.5 A min  | 2.8 mA, missed | ss_cold, 1.62 V (2.60 A to 4.11 A elsewhere) |
| Powered 1.33 A, release (own)                | 20 us max  | 3.92 us   | ss_hot, 1.98 V          |
| Powered 2.67 A at 1.98 V, peak rail (own)    | 5.0 V max  | 4.861 V   | ss_cold                 |
| Static onset, gate peak after a wake to 2.35 V (own) | 0.3 V max | 0 V | every corner and 40 samples at ff_hot |
| ONB undecided, 40 samples at ff_hot, 1.98 V (own) | 20 ns max | 1.78 ns | sample 26           |
| Set rail, unpowered HBM, margin (own)        | 2.8 V max  | 3.845 V, missed | ss_cold           |
| HBM peak rail, margin (own)                  | 3.5 V max  | 4.584 V, missed | ss_cold           |
| Same, RC extraction, margin (own)            | 3.5 V max  | 4.187 V, missed | ff_cold           |

The blocks draw the standby current as below, from
`benches/blocks/run.sh all` (schematic with the extracted wiring loads).

| Block    | tt (nA) | ff_hot (nA) |
|----------|---------|-------------|
| bias     | 93.87   | 145.5       |
| detector | 27.15   | 44.18       |
| delay    | 30.39   | 162.6       |
| driver   | 0.063   | 25.28       |
| array    | 3.568   | 263.4       |
| total    | 155.0   | 640.9       |

The nfet_01v8 model is characterised up to 1.95 V. Every HBM figure between
2 V and 5 V extrapolates it and includes no snapback or breakdown. The clamp
fires on a pulse into a powered rail at every corner but ss_cold, where at
1.33 A the extracted wiring lifts clk, trig never rises and the 2 ohm header
alone holds the rail at 4.59 V at most (*hubshunt design failures*, section
10.1). At 2.67 A into the domain at 1.98 V it fires at every corner. The hold
at a sagged rail, the set level at ss_cold and the model's rate dependence
also stand open in `signoff/pending`. A slow power-up was seen to fire the
clamp at the sf corner and in some mismatch samples at tt. The clamp then sets
at a low rail before the reference has started, and holds the rail down
through the header until the backstop ends the hold, after the ramp.
Per-corner figures, the crossings and the runs outside CI are in *hubshunt
recorded runs*.

## Layout

The whole clamp is one Magic cell, hubshunt, drawn by `layout/hubshunt.tcl`
from the kit's device generators. The 60 array units (10 fingers of 5 um at
L = 0.15) sit in an 8 by 8 grid whose four centre slots are empty, so that a
met2 H-tree feeds every unit through the same path. Drains and sources are
strapped on met3 and met4 fingers to VDD and VSS buses on the left and right
edges, whose labels are the pins. The control strip above the array holds the
bias, detector, delay and driver blocks in their own tap rings, with the
reference pair in a common-centroid row and the PMOS mirrors in one row. Its
wiring is drawn from explicit track and trunk tables.

![layout](doc/hubshunt_layout.png)

## Model

`model/hubshunt.va` is a Verilog-A model of the clamp between VDD and VSS for
full-chip ESD and power-up simulations: the array's I-V against gate and rail,
clk charged by the reference current and the reset pull-up, the two-threshold
edge sense with its lag, the level detector with hysteresis, the latch as a
continuous bistable state that sense and level set together and hold resets,
hold charged by the sampled bias, and the driver as three threshold stages
with first-order lags. It is continuous in time, so it compiles in OpenVAF
(`make model`) and loads in ngspice with `osdi`. The model bench
(`measure/model.py`) fits its parameters at each corner from block runs on
the extracted transistors and compares it with them under the HBM pulse. Its
peak rail is within 0.04 % to 2.54 % of the extracted transistors' at 1.33 A
at four corners in the release run. At ff_hot that run gave no figure, and
`signoff sim signoff/hubshunt.toml model --corner ff_hot` on the final bench
gave 5.18 % low, which misses the 5 % limit (`signoff/pending`).
This agreement holds for the HBM pulse that the datasheet names in section 3.
Under the pulse of a series RLC HBM network the model reads high, and at
ff_cold it misses the 5 % limit. The model follows the set level only at the
1.33 A edge of the named pulse, so at other pulse levels and on a powered rail
it is expected to read low. `model/cards/` holds one card a corner but ff_hot.

## Use

```
make hbm     # main job: builds the layout and the model, then the HBM pulse at tt
make test    # short tests of the measurement, fit, stimulus and rails scripts
```

`make layout` builds `build/layout/hubshunt.gds` and its LEF abstract
`build/layout/hubshunt.lef` with Magic, `make model`
compiles the model with OpenVAF, `make rails` runs the rails bench, `make
signoff` runs both sign-off configurations, and `make blocks` the block
testbenches at their corners. `make curves` remakes the datasheet's plots from
fresh `signoff sim` runs (it needs matplotlib), and `make tables` its tables
from the last release run. `make cards` writes the model cards in
`model/cards/`, one `.include`-able subcircuit a corner, from the model bench's
fitted parameters in the same run. `.ci/run` installs what it needs, runs the tests,
builds the layout and the model and then runs `signoff run` on every
configuration in `signoff/`. The clamp contains no logic, so there is no Icarus
testbench and no OpenROAD flow.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed
off. Two configurations judge the drawn cell.

| Configuration                  | Kind   | Checks                                                        | Verdict       |
|--------------------------------|--------|---------------------------------------------------------------|---------------|
| `signoff/hubshunt.toml`        | models | every locked row (`signoff/hubshunt.limits.toml`) and project row on the extracted netlist, the model bench, the rails bench, four planted faults | SIGNOFF OPEN |
| `signoff/hubshunt_layout.toml` | analog | DRC in the kit's KLayout deck and Magic's full rules, LVS, the LEF abstract, HBM peak rail, margin and share with RC extraction at tt, ss_hot and ff_cold | SIGNOFF OPEN |

Both are OPEN because of the rows listed in `signoff/pending`, which CI
prints. Every locked row of the specification is met except the model's
agreement at ff_hot.

Four planted faults are applied by sign-off to copies of the project. A driver
stage drawn and netlisted at a tenth of its width is caught by the HBM share
(86.11 % at ss_cold),
the VDD fingers' via3 rows left out of the layout by the rails bench, and the
level detector bypassed in the set stack by the static onset row, which it
fails at every corner (1.10 V to 1.27 V against 0.3 V). The set device xnset
drawn and netlisted at 0.7 um for 3 um is not caught any more. The level
detector decides the set, so the peak rail rises by 0.11 V at most, and the
fault stands in `signoff/pending` as a listed miss.

## Files

| Path               | Contents                                                    |
|--------------------|-------------------------------------------------------------|
| `spice/`           | one subcircuit a block, the top cell, the array generator   |
| `layout/`          | the Magic script of the whole clamp and the layout picture script |
| `benches/`         | sign-off testbenches, and block testbenches in `blocks/`    |
| `model/`           | the Verilog-A model, its card generator and the generated cards in `cards/` |
| `measure/`         | release, bias settle and latch decision measure of the wake testbenches, the rails bench, the model bench and the model records |
| `tests/`           | short tests, the PRBS9 generator and its output and the rails test layouts in `cases/`, planted faults in `faults/` |
| `signoff/`         | sign-off configurations, locked limits and the pending list |
| `doc/`             | datasheet with its plots, tables and their scripts, design review, design failures, recorded runs, block testbenches |

The reference design is the paper *ESD power supply clamp circuit with a
modified-RC network in 0.18 um CMOS*, sections 3.1 to 3.3.
