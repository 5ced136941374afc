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

The figures below come from run S4, the `make test` that CI makes, from a
clean clone with an empty HOME at commit 011c934, listed in section 9 of
`doc/datasheet.rst`. It took 289 s of wall time on 8 cores. The View column
names what each row simulates. "Six leaves extracted" means that the core
and output branch, the start-up, the cascode bias, the buffer, the sinks and
the test multiplexer are simulated from their extracted layouts, while the
routes between them keep estimated wire loads until the reference assembly
is drawn. signoff prints these rows "on the schematic", because the kit's
select buffers in front of the test multiplexer come from the kit's
transistor netlist and have no layout here. The model rows compare the
real-number model with that circuit, and the controller rows come from its
RTL, its gates and its routed layout. The worst corner is given where a row
holds at every corner.

| Parameter | Limit | Result | View | Worst corner |
|---|---|---|---|---|
| VREF, typical | 1170 to 1230 mV | 1208.9 mV | six leaves extracted, routes estimated | tt |
| VREF, all corners | 1150 to 1250 mV | 1205.7 to 1208.9 mV | six leaves extracted, routes estimated | ff_hot |
| Temperature coefficient, box method | at most 50 ppm/C | 12.0 ppm/C | six leaves extracted, routes estimated | tt |
| VREF sigma, 30 fixed seeds | at most 12 mV | 6.75 mV (6.56 mV over 300 seeds, run M5) | six leaves extracted, routes estimated | tt |
| Supply current, bias outputs excluded | at most 8 uA | 4.12 uA | six leaves extracted, routes estimated | tt |
| PSRR at 1 kHz, 10 pF | at least 40 dB | 46.2 dB | six leaves extracted, routes estimated | ss_cold |
| Start-up to 1 % after a 10 us ramp | at most 100 us | 58.2 us | six leaves extracted, routes estimated | ss_cold |
| Start-up overshoot after the ramp (project) | at most 120 mV | 0.16 mV | six leaves extracted, routes estimated | tt |
| Overshoot from a dead start (project) | at most 120 mV | 67.7 mV | six leaves extracted, routes estimated | ss_cold |
| Buffer phase margin, 10 pF | at least 55 deg | 69.0 deg | six leaves extracted, routes estimated | ff_hot |
| Bias sink, typical | 0.95 to 1.05 uA | 1.007 uA | six leaves extracted, routes estimated | tt |
| Bias sink, all corners | 0.5 to 2.5 uA | 0.573 to 1.972 uA | six leaves extracted, routes estimated | ss_cold, ff_hot |
| Bias sink change over 0.5 to 2.5 V | at most 2 % | 0.82 % | six leaves extracted, routes estimated | ss_cold |
| VBE readback error | at most 3 mV | 0.36 mV | six leaves extracted, routes estimated | ff_hot |
| VREF_RAW readback error | at most 3 mV | 1.90 mV | six leaves extracted, routes estimated | ss_cold |
| Replica current readback error | at most 3 % | 0.68 % | six leaves extracted, routes estimated | ss_cold |
| VREF shift on entering test mode (stretch) | at most 0.5 mV | 1.87 mV, unmet | six leaves extracted, routes estimated | ss_cold |
| Gate drive with vddl 1 ms late (project) | at most 0.5 V | 0.46 V | six leaves extracted, routes estimated | ff_hot |
| Test path current in normal mode | 0.3 uA budget | 0.268 uA | six leaves extracted, routes estimated | tt |
| Model VREF against the transistors, 34 points | at most 2 mV | 0.31 mV | model against six leaves extracted | ss_cold |
| Controller logic bench, 13,781 cases | no failure | 0 failures | RTL and model | - |
| Controller reset test | no unknown output | 0 unknowns | RTL and gates | - |
| Controller flow, routing and DRC | no violation | 0 violations | routed layout | - |
| Controller slack, 5 % derate | at least 0 ns | 0.10 ns hold, 37.1 ns setup | routed layout | fast (hold), slow (setup) |
| Drawn core, unbuffered reference | 1150 to 1250 mV | 1205.7 to 1208.9 mV | core extracted, other leaves on the schematic | ff_hot |
| Drawn start-up, start-up time | at most 100 us | 51.3 us | start-up extracted, other leaves on the schematic | ff_hot |
| Drawn cascode bias, start-up time | at most 100 us | 51.0 us | cascode bias extracted, other leaves on the schematic | ff_hot |
| Drawn buffer, phase margin | at least 55 deg | 68.8 deg | buffer extracted, other leaves on the schematic | ff_hot |
| Drawn sinks, largest change over 0.5 to 2.5 V | at most 2 % | 0.81 % | sinks extracted, other leaves on the schematic | ss_cold |
| Drawn test multiplexer, VREF_RAW readback | at most 3 mV | 1.90 mV | test multiplexer extracted, other leaves on the schematic | ss_cold |

Each drawn leaf is judged by its own configuration,
`signoff/pufref_LEAF.toml`: DRC in KLayout and Magic, LVS against
`circuit/pufref_LEAF.sp`, and its row with that leaf extracted and the
other leaves on the schematic. The cascode bias's configuration also holds
its dead start to 80 us (37.0 us at ff_hot). The six leaves take 29,103 um2
together, the core 13,686 um2 of it, and their sizes are in section 8 of
the datasheet.

Run S4 ended in SIGNOFF PASS for each drawn leaf and for the whole circuit.
The only row that is not met is the stretch row on the test-mode shift,
which gates nothing. It is listed with its reason in `signoff/pending`, and
three attempts to meet it are recorded in `doc/failures.rst`. The pending
list also names the reference assembly, the top and the macro, which are
not built yet.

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

- `make sim` builds the controller's co-simulation library, draws the six
  leaves, extracts them, writes each configuration's lists and runs the
  whole circuit at typical. It
  prints VREF, the bias currents and the readbacks from the top bench, then
  the supply current from the idd bench.
- `make test` does the same builds, runs the Python tests, prints
  `signoff/pending` and runs `signoff run` on the configuration of each
  drawn leaf (`signoff/pufref_core.toml`, `pufref_startup.toml`,
  `pufref_cbias.toml`, `pufref_buffer.toml`, `pufref_sinks.toml` and
  `pufref_testmux.toml`) and then on `signoff/pufref.toml`. It fails on SIGNOFF FAIL or ERROR. CI runs
  it through `.ci/run`, which first installs the pinned Python packages of
  `requirements.txt`.

Other targets serve the design work.

| Target | Action |
|---|---|
| `make layout` | draws the six leaves from `layout/pufref_LEAF.tcl` into `build/layout/pufref_LEAF.gds` |
| `make lists` | extracts each configuration's drawn cells and writes its view's restore, body noise and probe lists into `build/lists/VIEW/` |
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
noise.

Each configuration is a view, the set of cells that it simulates from
their layouts. It names its view in its `[spice] init` (`set pufref_view =
NAME`) and hands every run `build/lists/NAME/lists.inc` through `[spice]
include`. `bench/make_lists.py` writes that file from the configuration's
own extraction, and the bench includes restore the resistors' TC and read
the probes through it. A list of another view, or a name that the run's
netlist lacks, stops the run with an error. `signoff sim --schematic` on a
configuration of drawn cells therefore fails, and a run on schematics needs
a configuration of its own.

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
