# Pufref

Pufref is a 1.2 V bandgap reference with four 1 uA PTAT bias sinks, built as a
hard analog block on SKY130 for always-on sensor interfaces. It runs from 3.0
to 3.6 V over -40 to 125 C and draws about 4.1 uA at typical, besides the 4 uA
that it delivers to its bias outputs. A serial test mode routes VBE, the
unbuffered reference or a replica of the core current to one test pin. A
real-number SystemVerilog model stands in for it in chip-level simulations.

A self-biased delta-VBE cell sets I0 = VT ln 24 / R1 with pnp devices at 1:8
area and a 3:1 PMOS mirror closed by a low-voltage cascode. A copy of 2 I0
through R2 into a diode-connected pnp gives VREF_RAW, which a two-stage
Miller buffer drives onto the vref pin.

```
 vdda ──┬──────────────┬──────────────────┬──────────────┬───────────────┐
   ┌────┴─────┐  kick  ┌┴─────────────────┐ vref_raw ┌───┴────┐           │
   │ startup  ├───────►│ core             ├─────────►│ buffer ├──► vref   │
   │          │ sense  │  delta-VBE cell  │          └───┬────┘  (10 pF)  │
   │          │◄───────┤  output branch   │ vbe          │ vpg, vpc      │
   └────┬─────┘        │                  ├──────┐       │               │
   ┌────┴─────┐  vpc   │                  │ vpg  │  ┌────┴─────┐         │
   │ cbias    ├───────►│                  │      └─►│ testmux  ├──► test │
   │          │  vnc   └────────┬─────────┘         │ TG, LS,  │         │
   └────┬─────┘                 │ vpg               │ replica  │◄── vddl │
        │ vnc, vng        ┌─────┴──────┐            └────▲─────┘         │
        └────────────────►│ sinks x4   ├──► ibias0..3    │ sel_vbe, sel_vref, sel_iref
                          └────────────┘                 │
              tm_sck, tm_sdi, tm_rst_n ──► tmctl (SystemVerilog, 1.8 V)
```

## Results

The figures below come from run S3, the `make test` that CI makes, from a
clean clone with an empty HOME at commit db3b0bc, listed in section 9 of
`doc/datasheet.rst`. It took 226 s of wall time on 8 cores. Five leaves
are simulated from their extracted layouts: the core and output branch
(pufref_core), the start-up, the cascode bias, the buffer and the sinks.
The test multiplexer is simulated from its schematic ("extracted"). The
model rows compare the real-number model with that circuit, and the
controller rows come from its RTL, its gates and its routed layout. The
worst corner is given where a row holds at every corner.

| Parameter | Limit | Result | Kind | Worst corner |
|---|---|---|---|---|
| VREF, typical | 1170 to 1230 mV | 1209.0 mV | extracted | tt |
| VREF, all corners | 1150 to 1250 mV | 1206.0 to 1209.0 mV | extracted | ff_hot |
| Temperature coefficient, box method | at most 50 ppm/C | 11.4 ppm/C | extracted | tt |
| VREF sigma, 30 fixed seeds | at most 12 mV | 8.87 mV | extracted | tt |
| Supply current, bias outputs excluded | at most 8 uA | 4.12 uA | extracted | tt |
| PSRR at 1 kHz, 10 pF | at least 40 dB | 46.0 dB | extracted | ss_cold |
| Start-up to 1 % after a 10 us ramp | at most 100 us | 60.9 us | extracted | ss_cold |
| Buffer phase margin, 10 pF | at least 55 deg | 69.0 deg | extracted | ff_hot |
| Bias sink, typical | 0.95 to 1.05 uA | 1.007 uA | extracted | tt |
| Bias sink, all corners | 0.5 to 2.5 uA | 0.573 to 1.972 uA | extracted | ss_cold, ff_hot |
| Bias sink change over 0.5 to 2.5 V | at most 2 % | 0.81 % | extracted | ss_cold |
| VBE readback error | at most 3 mV | 0.36 mV | extracted | ff_hot |
| VREF_RAW readback error | at most 3 mV | 1.90 mV | extracted | ss_cold |
| Replica current readback error | at most 3 % | 0.67 % | extracted | ss_cold |
| VREF shift on entering test mode (stretch) | at most 0.5 mV | 1.87 mV, unmet | extracted | ss_cold |
| Test path current in normal mode | 0.3 uA budget | 0.268 uA | extracted | tt |
| Model VREF against the transistors, 34 points | at most 2 mV | 0.40 mV | model | ss_cold |
| Controller logic bench, 13,781 cases | no failure | 0 failures | RTL and model | - |
| Controller reset test | no unknown output | 0 unknowns | RTL and gates | - |
| Controller flow, routing and DRC | no violation | 0 violations | routed layout | - |
| Controller slack, 5 % derate | at least 0 ns | 0.10 ns hold, 37.1 ns setup | routed layout | fast (hold), slow (setup) |
| Drawn core, unbuffered reference | 1150 to 1250 mV | 1206.0 to 1209.0 mV | core extracted, others schematic | ff_hot |
| Drawn start-up, start-up time | at most 100 us | 44.7 us | start-up extracted, others schematic | ss_cold |
| Drawn cascode bias, start-up time | at most 100 us | 53.7 us | cascode bias extracted, others schematic | ss_cold |
| Drawn buffer, phase margin | at least 55 deg | 68.8 deg | buffer extracted, others schematic | ff_hot |
| Drawn sinks, largest change over 0.5 to 2.5 V | at most 2 % | 0.81 % | sinks extracted, others schematic | ss_cold |

Each drawn leaf is judged by its own configuration,
`signoff/pufref_LEAF.toml`: DRC in KLayout and Magic, LVS against
`circuit/pufref_LEAF.sp`, and its row with that leaf extracted and the
other leaves on the schematic. The cascode bias's configuration also holds
its dead start to 80 us (35.1 us at ss_cold). The leaves take 25,374 um2
together, the core 13,686 um2 of it, and their sizes are in section 8 of
the datasheet.

Run S3 ended in SIGNOFF PASS for each drawn leaf and for the whole circuit.
The only row that is not met is the stretch row on the test-mode shift,
which gates nothing. It is listed with its reason in `signoff/pending`, and
three attempts to meet it are recorded in `doc/failures.rst`.

## Tools

The project needs `signoff`, the sign-off command of this design flow, with
ngspice 45, Magic, Netgen, KLayout, Verilator, Icarus Verilog 13, Yosys,
OpenROAD and OpenSTA, the OpenROAD flow scripts under `$FLOW_HOME`, GNU make,
Python 3.11 and the SKY130 kit under `$PDK_ROOT`. The last line that
`signoff run` prints is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list. The
plots of `doc/` need matplotlib, and the layout pictures the KLayout Python
module of `$PYTHON_EXE`. Neither is needed by CI.

## Use

Two commands do all the set-up on a fresh machine with these tools.

- `make sim` builds the controller's co-simulation library, draws the five
  drawn leaves, extracts them and runs the whole circuit at typical. It
  prints VREF, the bias currents and the readbacks from the top bench, then
  the supply current from the idd bench.
- `make test` does the same builds, runs the Python tests, prints
  `signoff/pending` and runs `signoff run` on the configuration of each
  drawn leaf (`signoff/pufref_core.toml`, `pufref_startup.toml`,
  `pufref_cbias.toml`, `pufref_buffer.toml` and `pufref_sinks.toml`) and
  then on `signoff/pufref.toml`. It fails on SIGNOFF FAIL or ERROR. CI runs
  it through `.ci/run`, which first installs the pinned Python packages of
  `requirements.txt`.

Other targets serve the design work.

| Target | Action |
|---|---|
| `make layout` | draws the five drawn leaves from `layout/pufref_LEAF.tcl` into `build/layout/pufref_LEAF.gds` |
| `make lists` | extracts the drawn leaves and rewrites the restore, body noise and probe lists from them |
| `make generated` | rewrites the generated bench includes and test cases from their scripts |
| `make mismatch-300` | runs 300 fixed mismatch seeds at tt and lists every voided sample, outside CI |
| `make tc-spread` | runs the tc bench on 30 fixed mismatch seeds at tt and gives the median and largest TC, outside CI |
| `make crossings` | runs the shortest bench of each block at the crossings of `bench/crossings.toml`, outside CI |
| `make logic` | runs the controller's self-checking bench around the model in Icarus |
| `make reset` | runs the reset test on the controller's RTL and on its gates from Yosys |
| `make flow` | takes the controller through the stock OpenROAD flow on sky130hd and times it at the slow and fast corners |
| `make model-defaults` | runs the model bench at tt and rewrites the model's default parameters from it |

The load and noise benches hold no row, so `signoff run` does not run
them. `signoff sim signoff/pufref.toml load --corner tt,ss_cold,ff_hot`
gives the DC load limits of vref, and the same with `noise` the output
noise. The restore lists choose each drawn leaf's device names by the
ngspice variables schematic_core and schematic_buffer, which a
configuration sets in its `[spice] init` when that leaf is on its
schematic. `signoff sim --schematic` on `signoff/pufref.toml` does not set
them, so a run of the whole circuit on schematics needs a configuration
that does.

`python3 doc/make_plots.py` redraws the datasheet curves after a sign-off
run, `python3 doc/make_crossings.py` the figure tables of
`doc/crossings.rst` after `make crossings`, and `$PYTHON_EXE
doc/plot_layout.py` the layout pictures after `make layout`.

## Layout of the project

The folders of the project hold the following.

| Folder | Contents |
|---|---|
| circuit/ | one SPICE leaf a file, and pufref.sp, the top level |
| bench/ | ngspice decks of the sign-off benches and their includes |
| rtl/ | test-mode controller, its co-simulation wrapper, its logic bench and reset test, and the real-number model |
| layout/ | Magic scripts of the drawn leaves and their shared drawing helpers |
| flow/ | OpenROAD flow configuration, constraints and script of the controller |
| measure/ | box-method TC, PSRR, settled-state, sample checks and the model fit used by the benches |
| tests/ | pytest tests, their cases and the planted faults |
| signoff/ | sign-off configurations of the whole circuit and of each drawn leaf, the locked limits and the pending list |
| doc/ | datasheet, crossings, design review, design failures and curves |
