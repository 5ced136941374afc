# Pufref

Pufref is a 1.2 V bandgap reference with four 1 uA PTAT bias sinks, built as a
hard analog block on SKY130 for always-on sensor interfaces. It runs from 3.0
to 3.6 V over -40 to 125 C and draws about 4.9 uA at typical, besides the 4 uA
that it delivers to its bias outputs. A serial test mode routes VBE, the
unbuffered reference or a replica of the core current to one test pin.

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

The figures below come from run S1, the `make test` that CI makes, from a
clean clone with an empty HOME at commit 4cd49b8, listed in section 7 of
`doc/datasheet.rst`. The core and output branch (pufref_core) are simulated
from the extracted layout, and the start-up, cascode bias, buffer, sinks and
test multiplexer from their schematics. Every figure in the table is of that
kind, "extracted core". The worst corner is given where a row holds at every
corner.

| Parameter | Limit | Result, extracted core | Worst corner |
|---|---|---|---|
| VREF, typical | 1170 to 1230 mV | 1208.9 mV | tt |
| VREF, all corners | 1150 to 1250 mV | 1205.7 to 1208.9 mV | ff_hot |
| Temperature coefficient, box method | at most 50 ppm/C | 11.8 ppm/C | tt |
| VREF sigma, 30 fixed seeds | at most 12 mV | 7.06 mV | tt |
| Supply current, bias outputs excluded | at most 8 uA | 4.88 uA | tt |
| PSRR at 1 kHz, 10 pF | at least 40 dB | 47.6 dB | ss_cold |
| Start-up to 1 % after a 10 us ramp | at most 100 us | 62.8 us | ff_hot |
| Buffer phase margin, 10 pF | at least 55 deg | 71.1 deg | ff_hot |
| Bias sink, typical | 0.95 to 1.05 uA | 1.007 uA | tt |
| Bias sink, all corners | 0.5 to 2.5 uA | 0.573 to 1.972 uA | ss_cold, ff_hot |
| Bias sink change over 0.5 to 2.5 V | at most 2 % | 0.57 % | ss_cold |
| VBE readback error | at most 3 mV | 0.065 mV | ss_cold |
| VREF_RAW readback error | at most 3 mV | 1.90 mV | ss_cold |
| Replica current readback error | at most 3 % | 0.69 % | ss_cold |
| VREF shift on entering test mode (stretch) | at most 0.5 mV | 1.87 mV, unmet | ss_cold |
| Drawn core, unbuffered reference | 1150 to 1250 mV | 1205.7 to 1208.9 mV | ff_hot |

The drawn core itself is judged by `signoff run signoff/pufref_core.toml`:
DRC in KLayout and Magic, LVS against `circuit/pufref_core.sp`, and the
unbuffered reference of the extracted core with the start-up and cascode
bias on the schematic. It takes 192.4 by 71.1 um (13,686 um2).

Run S1 ended in SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the
whole circuit. The rows and parts still open are listed, with their
reasons, in `signoff/pending`. They are the real-number model, the
controller's logic bench, reset test and flow, the planted faults that come
with them, and the stretch row on the test-mode shift.

## Tools

The project needs `signoff`, the sign-off command of this design flow, with
ngspice 45, Magic, Netgen, KLayout, Verilator, Icarus Verilog 13, GNU make,
Python 3.11 and the SKY130 kit under `$PDK_ROOT`. The last line that
`signoff run` prints is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list. The
plots of `doc/` need matplotlib, and the layout picture the KLayout Python
module of `$PYTHON_EXE`. Neither is needed by CI.

## Use

Two commands do all the set-up on a fresh machine with these tools.

- `make sim` builds the controller's co-simulation library, draws the core,
  extracts it and runs the whole circuit at typical. It prints VREF, the
  bias currents and the readbacks from the top bench, then the supply
  current from the idd bench.
- `make test` does the same builds, runs the Python tests, prints
  `signoff/pending` and runs `signoff run` on `signoff/pufref_core.toml` and
  then on `signoff/pufref.toml`. It fails on SIGNOFF FAIL or ERROR. CI runs
  it through `.ci/run`, which first installs the pinned Python packages of
  `requirements.txt`.

Other targets serve the design work.

| Target | Action |
|---|---|
| `make layout` | draws the core from `layout/pufref_core.tcl` into `build/layout/pufref_core.gds` |
| `make lists` | extracts the drawn core and rewrites the restore, body noise and probe lists from it |
| `make generated` | rewrites the generated bench includes and test cases from their scripts |
| `make mismatch-300` | runs 300 fixed mismatch seeds at tt and lists every voided sample, outside CI |
| `make crossings` | runs the shortest bench of each block at the crossings of `bench/crossings.toml`, outside CI |

`python3 doc/make_plots.py` redraws the datasheet curves after a sign-off
run, and `$PYTHON_EXE doc/plot_layout.py` the layout picture after
`make layout`.

## Layout of the project

The folders of the project hold the following.

| Folder | Contents |
|---|---|
| circuit/ | one SPICE leaf a file, and pufref.sp, the top level |
| bench/ | ngspice decks of the sign-off benches and their includes |
| rtl/ | test-mode controller and its co-simulation wrapper |
| layout/ | Magic script that draws the core |
| measure/ | box-method TC, PSRR, settled-state and sample checks used by the benches |
| tests/ | pytest tests, their cases and the planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, crossings, design review, design failures and curves |
