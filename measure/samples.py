# ============================================================================
# samples.py  Lists a mismatch run's samples and its voided ones
# ============================================================================

"""List the samples of a ``signoff sim --samples`` run of one bench.

Usage: python3 measure/samples.py FOLDER FIGURE

FOLDER holds one folder a sample (``tt_sample_N``) with its run.log. The
figure is read from run.log, or from post.log for a figure that the bench's
post prints. A sample whose logs print no ``FIGURE = number`` line, or whose
run.log holds an ngspice error line, or whose post.log holds a line other than
``name = number``, is voided, as signoff voids it, and the lines that say why
are printed with it. The count, mean, median and extremes of the values follow.
The command exits non-zero when any sample is voided or no sample is found.
"""

import math
import pathlib
import re
import statistics
import sys

ERRORS = re.compile(r"^\s*error\b|out of range for", re.IGNORECASE)
REASONS = re.compile(r"core check", re.IGNORECASE)


def sample_number(folder):
    match = re.search(r"_sample_(\d+)$", folder.name)
    return int(match.group(1)) if match else None


def read_sample(log, figure):
    """Return (value or None, reason, sound) from one sample's log.

    sound is False when the log is missing or holds an error or a figure
    line that does not parse."""
    if not log.is_file():
        return None, f"no {log.name}", False
    pattern = re.compile(rf"^{re.escape(figure)}\s*=\s*(\S+)\s*$")
    value = None
    errors = []
    reasons = []
    for line in log.read_text(errors="replace").splitlines():
        text = line.strip()
        match = pattern.match(text)
        if match and value is None:
            try:
                value = float(match.group(1))
            except ValueError:
                errors.append(f"cannot parse '{text}'")
                continue
            if not math.isfinite(value):
                errors.append(f"value is not finite in '{text}'")
                value = None
        elif ERRORS.search(text):
            errors.append(text)
        elif REASONS.search(text):
            reasons.append(text)
    if errors:
        return None, " | ".join(errors[:2]), False
    if value is None:
        return None, " | ".join(reasons[:2]) or f"no line '{figure} = number'", True
    return value, "", True


def read_post(log):
    """Return the lines of a post's log that are not figures."""
    if not log.is_file():
        return []
    figure = re.compile(r"^\w+\s*=\s*\S+$")
    return [line.strip() for line in log.read_text(errors="replace").splitlines()
            if line.strip() and not figure.match(line.strip())]


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    folder = pathlib.Path(arguments[0])
    figure = arguments[1]
    samples = sorted((sample_number(path), path) for path in folder.iterdir()
                     if path.is_dir() and sample_number(path) is not None) if folder.is_dir() else []
    if not samples:
        print(f"samples: no sample folders in {folder}", file=sys.stderr)
        return 1

    values = []
    voided = []
    for number, path in samples:
        value, reason, sound = read_sample(path / "run.log", figure)
        post = read_post(path / "post.log")
        # a figure that the post prints, when the run's own log is sound
        if value is None and sound and not post:
            posted, _, _ = read_sample(path / "post.log", figure)
            if posted is not None:
                value, reason = posted, ""
        if value is not None and post:
            value, reason = None, " | ".join(post[:2])
        if value is None:
            voided.append((number, reason))
        else:
            values.append(value)

    for number, reason in voided:
        print(f"sample {number} voided: {reason}")
    print(f"{figure}: {len(values)} samples read, {len(voided)} voided")
    if values:
        mean = sum(values) / len(values)
        median = statistics.median(values)
        print(f"{figure}: mean {mean:.6g}, median {median:.6g}, "
              f"lowest {min(values):.6g}, highest {max(values):.6g}")
    return 1 if voided else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
