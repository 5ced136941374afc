# ============================================================================
# make_model_defaults.py  Writes the model's typical defaults from a run
# ============================================================================

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import model_fit as fit  # noqa: E402
from wrdata import MeasureError, read_lines  # noqa: E402

PARAMETERS_FILE = "model_parameters.txt"
OUTPUT = os.path.join(ROOT, "rtl", "pufref_model_tt.svh")
TYPICAL_HEADER = "# written by bench/model_bench.py at tt"


def main():
    parser = argparse.ArgumentParser(description="Write rtl/pufref_model_tt.svh from a model bench run at tt.")
    parser.add_argument("run", help="run folder of the model bench at tt, e.g. build/model-tt/spec/model/tt")
    arguments = parser.parse_args()

    path = os.path.join(arguments.run, PARAMETERS_FILE)
    try:
        if not any(line.strip() == TYPICAL_HEADER for line in read_lines(path)):
            raise MeasureError(f"{path} does not come from the model bench at tt")
        parameters = fit.read_parameters(path)
    except MeasureError as error:
        print(f"make_model_defaults: {error}", file=sys.stderr)
        return 1

    run = os.path.relpath(os.path.abspath(arguments.run), ROOT)
    with open(OUTPUT, "w", encoding="ascii") as handle:
        handle.write(f"// pufref_model_tt.svh  written by rtl/make_model_defaults.py from {run}, do not edit\n")
        handle.write("// the model bench at tt, make model-defaults\n")
        handle.write(fit.verilog_declarations(parameters))
    print(f"make_model_defaults: {len(parameters)} parameters from {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
