# ============================================================================
# model_bench.py  Pufref model fitted and compared at one corner
# ============================================================================

import concurrent.futures
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "measure"))

import boxtc  # noqa: E402
import model_fit as fit  # noqa: E402
import psrr  # noqa: E402
from wrdata import MeasureError, read_rows, repeated_column  # noqa: E402

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# The sweep, the longest run, goes first, and the rest share the second
# simulator.
RUNS = (
    ("sweep",   "bench/model_sweep.sp"),
    ("points",  "bench/model_points.sp"),
    ("supply",  "bench/model_supply.sp"),
    ("psrr",    "bench/psrr.sp"),
    ("startup", "bench/startup.sp"),
)
SIMULATORS = 2

KIT_CELL_FILE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELLS = ("sky130_fd_sc_hd__buf_1",)

FIT_TEMPERATURES_C = (-40.0, 27.0, 125.0)
SWEEP_TEMPERATURES_C = tuple(float(t) for t in range(-40, 126, 5))
LOW_HZ = 1e3
HIGH_HZ = 100e3
DC_HZ = 10.0
FINAL_WINDOW_S = 10e-6

SWEEP_COLUMNS = ("temperature", "vref", "vbe", "vref_raw", "ibias0", "ibias1", "ibias2", "ibias3")
POINT_COLUMNS = ("temperature", "vref", "vbe", "vref_raw", "ibias0", "ibias1", "ibias2", "ibias3",
                 "vbe_pin", "iref_pin")
SINKS = ("ibias0", "ibias1", "ibias2", "ibias3")

MODEL_SOURCES = ("rtl/pufref_model.sv", "bench/pufref_model_tb.sv")
OVERRIDES_FILE = "pufref_model_corner.svh"
PARAMETERS_FILE = "model_parameters.txt"

# ngspice lines that void a run
FAILED_LINE = re.compile(r"^\s*(error|.*\bfailed!)", re.IGNORECASE)


class BenchError(Exception):
    """Raised when a simulation or the model run fails."""


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def kit_cells(path):
    """Return the kit's subcircuits that the decks' select buffers use."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.readlines()
    except OSError as error:
        raise BenchError(f"cannot read the kit's cells ({error})") from None

    text = []
    for name in KIT_CELLS:
        inside = False
        for line in lines:
            fields = line.split()
            if fields[:2] == [".subckt", name]:
                inside = True
            if inside:
                text.append(line)
                if fields[:1] == [".ends"]:
                    break
        if not inside:
            raise BenchError(f"{name} not found in {path}")
    return "".join(text)


def write_deck(folder, name, deck, environment):
    """Write the run's deck: header, cells, then the deck after its title."""
    try:
        with open(deck, encoding="ascii") as handle:
            body = handle.readlines()[1:]
    except OSError as error:
        raise BenchError(f"cannot read {deck} ({error})") from None
    path = os.path.join(folder, "run.sp")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(f"* model bench, {name} at {environment['SIGNOFF_CORNER']}\n")
        handle.write(f".include {environment['SIGNOFF_HEADER']}\n")
        handle.write(f".include {environment['SIGNOFF_NETLIST']}\n")
        handle.write(f".include {os.path.join(environment['SIGNOFF_DIR'], 'kit_cells.spice')}\n")
        handle.writelines(body)
    return path


def simulate(run, environment):
    """Run one deck in its own folder and return that folder."""
    name, deck = run
    folder = os.path.join(environment["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    deck_path = write_deck(folder, name, deck, environment)
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w", encoding="ascii") as log:
        status = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False).returncode
    if status != 0:
        raise BenchError(f"{name}: ngspice exited with {status}, see {log_path}")
    with open(log_path, encoding="ascii", errors="replace") as log:
        failed = [line.strip() for line in log if FAILED_LINE.match(line)]
    if failed:
        raise BenchError(f"{name}: {failed[0]} ({len(failed)} such lines in {log_path})")
    return folder


def simulate_all(environment):
    """Run every deck, at most SIMULATORS at once, and return their folders."""
    with open(os.path.join(environment["SIGNOFF_DIR"], "kit_cells.spice"), "w",
              encoding="ascii") as handle:
        handle.write(kit_cells(os.path.join(environment["PDK_ROOT"], KIT_CELL_FILE)))

    with concurrent.futures.ThreadPoolExecutor(max_workers=SIMULATORS) as pool:
        futures = {name: pool.submit(simulate, (name, deck), environment) for name, deck in RUNS}
        folders = {}
        errors = []
        for name, future in futures.items():
            try:
                folders[name] = future.result()
            except (BenchError, MeasureError, OSError) as error:
                errors.append(str(error))
    if errors:
        raise BenchError("; ".join(errors))
    return folders


# ----------------------------------------------------------------------------
# Transistor results
# ----------------------------------------------------------------------------

def check_temperatures(path, temperatures, expected):
    if temperatures.shape != (len(expected),) or not np.allclose(temperatures, expected, atol=1e-6):
        raise MeasureError(f"{path}: temperatures {temperatures.tolist()}, expected {list(expected)}")


def read_transistors(folders):
    """Return the transistor results that the fits and the comparison use."""
    results = {}

    path = os.path.join(folders["sweep"], "sweep.csv")
    results["sweep"] = fit.read_table(path, SWEEP_COLUMNS)
    check_temperatures(path, results["sweep"]["temperature"], SWEEP_TEMPERATURES_C)

    path = os.path.join(folders["points"], "points.csv")
    results["points"] = fit.read_table(path, POINT_COLUMNS)
    check_temperatures(path, results["points"]["temperature"], FIT_TEMPERATURES_C)

    results["supply_points"] = fit.read_table(
        os.path.join(folders["supply"], "supply_points.csv"), ("vdda", "vref"))
    results["supply_fall"] = fit.read_table(
        os.path.join(folders["supply"], "supply.csv"), ("time", "v(vref)", "v(vdda)"))

    frequencies, responses = psrr.read_response(os.path.join(folders["psrr"], "psrr.csv"))
    results["psrr_dc_db"] = psrr.psrr_at(frequencies, responses, DC_HZ)
    results["psrr_1k_db"] = psrr.psrr_at(frequencies, responses, LOW_HZ)
    results["psrr_100k_db"] = psrr.psrr_at(frequencies, responses, HIGH_HZ)

    path = os.path.join(folders["startup"], "startup.csv")
    rows = read_rows(path)
    for number, fields in rows:
        if len(fields) != 4:
            raise MeasureError(f"{path}:{number}: expected 4 columns, found {len(fields)}")
        repeated_column(path, number, fields[0], fields[2], "time")
    columns = np.array([fields for _, fields in rows]).T
    results["startup_wave"] = {"time": columns[0], "vref": columns[1], "vdda": columns[3]}
    results["startup_us"] = fit.read_figures(
        os.path.join(folders["startup"], "run.log"), ["startup_us"])["startup_us"]
    return results


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def fit_parameters(results, supply):
    """Return the model parameters and the fit's own figures."""
    points = results["points"]
    temperatures = points["temperature"]
    parameters = {"VFIT": supply}

    for prefix, values in (("VREF", points["vref"]), ("VBE", points["vbe_pin"]),
                           ("VREF_RAW", points["vref_raw"])):
        a, b, c = fit.fit_bandgap(temperatures, values)
        parameters.update({f"{prefix}_A": a, f"{prefix}_B": b, f"{prefix}_C": c})

    for prefix, values in [("IREF", points["iref_pin"])] + [
            (sink.upper(), points[sink]) for sink in SINKS]:
        at_reference, tc1, tc2 = fit.fit_ptat(temperatures, values)
        parameters.update({f"{prefix}_27C": at_reference, f"{prefix}_TC1": tc1,
                           f"{prefix}_TC2": tc2})

    gain = fit.supply_gain(results["supply_points"]["vdda"], results["supply_points"]["vref"])
    low_gain = 10.0 ** (-results["psrr_1k_db"] / 20.0)
    high_gain = 10.0 ** (-results["psrr_100k_db"] / 20.0)
    zero_hz, pole_hz = fit.fit_supply_path(gain, LOW_HZ, low_gain, HIGH_HZ, high_gain)
    parameters.update({"SUPPLY_GAIN": gain, "SUPPLY_ZERO_HZ": zero_hz, "SUPPLY_POLE_HZ": pole_hz})

    # drop-out on the fall from the highest supply, against VREF at 3.0 V
    fall = results["supply_fall"]
    top = np.nonzero(fall["v(vdda)"] >= fall["v(vdda)"].max() - 1e-3)[0][-1]
    start_supply = fit.drop_out_supply(fall["time"], fall["v(vdda)"], fall["v(vref)"],
                                       results["supply_points"]["vref"][0], fall["time"][top])

    wave = results["startup_wave"]
    start = fit.fit_start(wave["time"], wave["vref"], wave["vdda"], start_supply, FINAL_WINDOW_S)
    parameters.update({"START_SUPPLY": start_supply, "START_DELAY_US": start["delay"] * 1e6,
                       "START_TAU_US": start["tau"] * 1e6})
    fit.check_parameters(parameters)
    return parameters


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def run_model(environment, parameters):
    """Compile and run the model's bench in Icarus and return its output."""
    folder = os.path.join(environment["SIGNOFF_DIR"], "model")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, OVERRIDES_FILE), "w", encoding="ascii") as handle:
        handle.write(fit.verilog_overrides(parameters))

    image = os.path.join(folder, "pufref_model_tb.vvp")
    log_path = os.path.join(folder, "icarus.log")
    with open(log_path, "w", encoding="ascii") as log:
        status = subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", image,
                                 *MODEL_SOURCES], stdout=log, stderr=subprocess.STDOUT,
                                check=False).returncode
        if status != 0:
            raise BenchError(f"iverilog exited with {status}, see {log_path}")
        result = subprocess.run(["vvp", "-n", image, f"+vdd={environment['SIGNOFF_VDD']}",
                                 f"+temp={environment['SIGNOFF_TEMP']}"],
                                capture_output=True, text=True, check=False)
        log.write(result.stdout)
        log.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}, see {log_path}")

    figures = fit.read_figures(log_path, ["startup_us", "ready_us", "supply_gain_mv_per_v",
                                          "psrr_1k_db", "psrr_100k_db", "model_failures"])
    if figures["model_failures"] != 0:
        raise BenchError(f"model bench reports {figures['model_failures']:g} failed checks, see {log_path}")

    points = {"corner": [], "sweep": []}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in points:
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise BenchError(f"cannot parse model line '{line}'") from None
            if len(values) != 9:
                raise BenchError(f"model line has {len(values)} values, expected 9: '{line}'")
            points[fields[0]].append(values)
    if len(points["corner"]) != 1 or len(points["sweep"]) != len(SWEEP_TEMPERATURES_C):
        raise BenchError(f"model printed {len(points['corner'])} corner and "
                         f"{len(points['sweep'])} sweep points, see {log_path}")

    names = ("temperature", "vref", "ibias0", "ibias1", "ibias2", "ibias3", "vbe", "vref_raw", "iref")
    for key in points:
        columns = np.array(points[key]).T
        points[key] = {name: columns[index] for index, name in enumerate(names)}
    check_temperatures(log_path, points["sweep"]["temperature"], SWEEP_TEMPERATURES_C)
    figures.update(points)
    return figures


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(results, model, corner_temp_c):
    """Return the bench's figures, model against transistors."""
    sweep = results["sweep"]
    modelled = model["sweep"]
    temperatures = sweep["temperature"]
    figures = {}

    error, index = fit.largest_error(modelled["vref"], sweep["vref"])
    figures["vref_error_mv"] = error * 1e3
    figures["vref_error_temp_c"] = temperatures[index]
    error, _ = fit.largest_error(modelled["vref_raw"], sweep["vref_raw"])
    figures["vref_raw_error_mv"] = error * 1e3

    model_tc = boxtc.box_tc(temperatures, modelled["vref"])["tc_ppm"]
    transistor_tc = boxtc.box_tc(temperatures, sweep["vref"])["tc_ppm"]
    figures.update({"tc_ppm": model_tc, "tc_transistors_ppm": transistor_tc,
                    "tc_error_ppm": model_tc - transistor_tc})

    figures.update({"startup_us": model["startup_us"], "ready_us": model["ready_us"],
                    "startup_transistors_us": results["startup_us"],
                    "startup_error_us": model["startup_us"] - results["startup_us"]})

    for band in ("1k", "100k"):
        name = f"psrr_{band}_db"
        figures.update({name: model[name], f"psrr_{band}_transistors_db": results[name],
                        f"psrr_{band}_error_db": model[name] - results[name]})
    figures["psrr_dc_transistors_db"] = results["psrr_dc_db"]
    figures["supply_gain_mv_per_v"] = model["supply_gain_mv_per_v"]

    # sinks at the corner's temperature, a fit point, and over the sweep
    points = results["points"]
    at_corner = np.nonzero(np.isclose(points["temperature"], corner_temp_c))[0]
    sink_errors = []
    for sink in SINKS:
        value = model["corner"][sink][0]
        figures[f"{sink}_ua"] = value * 1e6
        if at_corner.size:
            figures[f"{sink}_transistors_ua"] = points[sink][at_corner[0]] * 1e6
        error, _ = fit.largest_error(modelled[sink] / sweep[sink], np.ones_like(sweep[sink]))
        sink_errors.append(error)
    corner_sinks = [model["corner"][sink][0] for sink in SINKS]
    figures["ibias_low_ua"] = min(corner_sinks) * 1e6
    figures["ibias_high_ua"] = max(corner_sinks) * 1e6
    figures["ibias_error_pct"] = max(sink_errors) * 100
    return figures


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def environment_of(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def main():
    try:
        environment = environment_of(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                      "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                      "PDK_ROOT"))
        supply = float(environment["SIGNOFF_VDD"])
        corner_temp_c = float(environment["SIGNOFF_TEMP"])

        folders = simulate_all(environment)
        results = read_transistors(folders)
        parameters = fit_parameters(results, supply)
        fit.write_parameters(
            os.path.join(environment["SIGNOFF_DIR"], PARAMETERS_FILE), parameters,
            [f"written by bench/model_bench.py at {environment['SIGNOFF_CORNER']}",
             f"from the runs in {environment['SIGNOFF_DIR']}"])
        model = run_model(environment, parameters)
        figures = compare(results, model, corner_temp_c)
    except (BenchError, MeasureError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["start_supply_v"] = parameters["START_SUPPLY"]
    figures["supply_gain_transistors_mv_per_v"] = parameters["SUPPLY_GAIN"] * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
