#!/usr/bin/env python3
# ============================================================================
# make_tester.py  Writes the tester side of the top bench
# ============================================================================
"""Write bench/tester.inc beside this script.

Run: python3 bench/make_tester.py
"""

import pathlib

OUTPUT = pathlib.Path(__file__).resolve().with_name("tester.inc")

# ----------------------------------------------------------------------------
# Frame format
# ----------------------------------------------------------------------------
FRAME_KEY     = 0x5A3C
FRAME_TRAILER = 0b01
FRAME_BITS    = 26
TRIM          = 0

# tm_sdi stays high through the gap edges after each frame, and the select
# rises on the second of them
GAP_EDGES     = 3
SELECT_EDGES  = 2

MODE_NORMAL = 0
MODE_VBE    = 1
MODE_VREF   = 2
MODE_IREF   = 3

# ----------------------------------------------------------------------------
# Tester timing, integer nanoseconds
# ----------------------------------------------------------------------------
SCK_PERIOD = 1000
SCK_HIGH   = 500
EDGE       = 5

RESET_RELEASE = 60_000
READ_NORMAL   = 380_000

DWELL_VBE         = 200_000
DWELL_VREF        = 1_000_000
DWELL_VREF_SHORT  = 200_000
DWELL_IREF        = 100_000

FRAME_AFTER_READ = 20_000
READ_WINDOW      = 5_000
RESET_AFTER_READ = 20_000
READ_AFTER_RESET = 200_000
STOP_AFTER_READ  = 10_000

# VREF_RAW pre-drive, made in mode 0 through a relay. The relay opens no
# more than RELEASE_TO_DECODE before the mode 2 decoding edge, which keeps
# the droop of the 50 pF pin into the 1 Gohm load under 0.8 mV.
RELAY_AFTER_READ  = 10_000
RELAY_CLOSED      = 20_000
RELEASE_TO_DECODE = 30_000

# Pin actions wait PIN_AFTER_MODE0 after the edge that enters mode 0. After
# mode 2 the pin stays untouched and no mode other than 0 is sent for
# QUIET_AFTER_VREF, because the slow VREF_RAW gate still conducts.
PIN_AFTER_MODE0  = 5_000
QUIET_AFTER_VREF = 50_000

# The 1.0 V force of mode 3 starts in mode 0 and is held after the exit.
# The same source pre-drives the pin before mode 1, because the replica
# charges a pin left below VBE at I0 alone, 0.27 ms for 50 pF at ss_cold.
FORCE_LEAD = 1_000
FORCE_HOLD = 10_000


def start_for_decode(decode):
    """Frame start whose decoding edge falls at decode."""
    return decode - rising_edge(0, FRAME_BITS - 1)


def frame_end(start):
    """Time after the last clock edge of a frame."""
    return start + (FRAME_BITS + GAP_EDGES) * SCK_PERIOD


def frame_bits(mode):
    """Frame bits, most significant first."""
    word = (FRAME_KEY << 10) | (mode << 6) | (TRIM << 2) | FRAME_TRAILER
    return [(word >> index) & 1 for index in range(FRAME_BITS - 1, -1, -1)]


def rising_edge(frame_start, bit):
    """Rising clock edge that shifts in one bit, counted from 0."""
    return frame_start + bit * SCK_PERIOD + (SCK_PERIOD - SCK_HIGH)


def mode_change(times, frames, name, start, mode, dwell):
    """One frame from start: its decoding edge, select edge and reading."""
    if frames and start < frame_end(frames[-1][0]):
        raise ValueError(f"frame {name} overlaps the frame before it")
    times[f"t_frame_{name}"]  = start
    times[f"t_decode_{name}"] = rising_edge(start, FRAME_BITS - 1)
    times[f"t_sel_{name}"]    = times[f"t_decode_{name}"] + SELECT_EDGES * SCK_PERIOD
    times[f"t_read_{name}"]   = times[f"t_sel_{name}"] + dwell
    frames.append((start, mode))
    return times[f"t_read_{name}"] + FRAME_AFTER_READ


def predrive(times, name, close):
    """Relay closed from close, and the decoding edge of mode 2 it serves."""
    times[f"t_relay_on_{name}"]  = close
    times[f"t_relay_off_{name}"] = close + RELAY_CLOSED
    return times[f"t_relay_off_{name}"] + RELEASE_TO_DECODE


def schedule():
    """Event times of the top bench and the frames that set the modes.

    Each test mode is entered from normal mode and left back to it, with a
    reading after every change. Every spacing the tester rules allow is
    used at its tightest: each mode 1 and mode 2 frame comes the longest
    allowed time after its pre-drive relay opens, mode 1 is pre-driven to
    the lowest allowed 1.0 V, the second mode 2 pre-drive starts the
    shortest allowed time after mode 1 is left, and the mode 1 pre-drive,
    and later the mode 3 force, follow mode 2 after the shortest allowed
    quiet time.
    """
    times = {}
    frames = []

    times["t_rst1"]  = RESET_RELEASE
    times["t_read0"] = READ_NORMAL

    # pre-drive, VREF_RAW, then normal
    decode = predrive(times, "a", READ_NORMAL + RELAY_AFTER_READ)
    start = mode_change(times, frames, "vref", start_for_decode(decode), MODE_VREF, DWELL_VREF)
    mode_change(times, frames, "normal1", start, MODE_NORMAL, 0)

    # pre-drive to the lowest allowed VBE entry level at the end of the
    # quiet time, read in normal mode just before it, then VBE
    times["t_read_normal1"]  = times["t_decode_normal1"] + QUIET_AFTER_VREF
    times["t_vbe_pre_on"]    = times["t_read_normal1"]
    times["t_vbe_pre_off"]   = times["t_vbe_pre_on"] + RELAY_CLOSED
    decode = times["t_vbe_pre_off"] + RELEASE_TO_DECODE
    start = mode_change(times, frames, "vbe", start_for_decode(decode), MODE_VBE, DWELL_VBE)
    mode_change(times, frames, "normal2", start, MODE_NORMAL, 0)

    # pre-drive at once, a short VREF_RAW visit, then normal
    decode = predrive(times, "b", times["t_decode_normal2"] + PIN_AFTER_MODE0)
    times["t_read_normal2"] = decode
    start = mode_change(times, frames, "vref_short", start_for_decode(decode), MODE_VREF, DWELL_VREF_SHORT)
    mode_change(times, frames, "normal3", start, MODE_NORMAL, 0)

    # force from the end of the quiet time, then the replica current; the
    # reset leaves the mode and the force outlasts it
    times["t_force_on"] = times["t_decode_normal3"] + QUIET_AFTER_VREF
    decode = times["t_force_on"] + FORCE_LEAD
    times["t_read_normal3"] = decode
    mode_change(times, frames, "iref", start_for_decode(decode), MODE_IREF, DWELL_IREF)
    times["t_rst0"]       = times["t_read_iref"] + RESET_AFTER_READ
    times["t_force_off"]  = times["t_rst0"] + FORCE_HOLD
    times["t_read_reset"] = times["t_read_iref"] + READ_AFTER_RESET
    times["t_stop"]       = times["t_read_reset"] + STOP_AFTER_READ
    return times, frames


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def clock_levels(frames):
    """Clock level changes as (time, level)."""
    changes = []
    for start, _ in frames:
        for bit in range(FRAME_BITS + GAP_EDGES):
            rise = rising_edge(start, bit)
            changes.append((rise, 1))
            changes.append((rise + SCK_HIGH, 0))
    return changes


def data_levels(frames):
    """Data level changes as (time, level), each bit valid for a full period.

    tm_sdi is held high through the gap and returns low once the clock stops.
    """
    changes = []
    for start, mode in frames:
        for bit, value in enumerate(frame_bits(mode)):
            changes.append((start + bit * SCK_PERIOD, value))
        changes.append((start + FRAME_BITS * SCK_PERIOD, 1))
        changes.append((frame_end(start), 0))
    return changes


def reset_levels(times):
    """Reset level changes as (time, level)."""
    return [(times["t_rst1"], 1), (times["t_rst0"], 0)]


def relay_levels(times):
    """Pre-drive relay control changes as (time, level)."""
    changes = []
    for name in ("a", "b"):
        changes.append((times[f"t_relay_on_{name}"], 1))
        changes.append((times[f"t_relay_off_{name}"], 0))
    return changes


def force_levels(times):
    """Force relay control changes as (time, level), the VBE pre-drive first."""
    return [(times["t_vbe_pre_on"], 1), (times["t_vbe_pre_off"], 0),
            (times["t_force_on"], 1), (times["t_force_off"], 0)]


def track_levels(times):
    """Track-and-hold control, tracking through the first normal reading."""
    return [(times["t_read0"] - READ_WINDOW, 1), (times["t_read0"], 0)]


def pwl_points(changes):
    """PWL corners from level changes, starting low, each ramp EDGE long."""
    points = [(0, 0)]
    level = 0
    for time, new_level in changes:
        if new_level == level:
            continue
        points.append((time, level))
        points.append((time + EDGE, new_level))
        level = new_level
    return points


def microseconds(nanoseconds):
    """Exact SPICE number in microseconds."""
    whole, fraction = divmod(nanoseconds, 1000)
    text = f"{whole}.{fraction:03d}".rstrip("0").rstrip(".")
    return text + "u"


def pwl_lines(name, node, points, high="{vddl}"):
    """Voltage source lines, four corners to a line."""
    words = []
    for time, level in points:
        words.append(f"{microseconds(time):>10} {high if level else '0':>6}")
    lines = [f"{name}  {node}  0  pwl("]
    for start in range(0, len(words), 4):
        lines.append("+ " + "  ".join(words[start:start + 4]))
    lines.append("+ )")
    return lines


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------
def ruled(title):
    return ["", "* " + "-" * 76, f"* {title}", "* " + "-" * 76]


def deck(times, frames):
    lines = [
        "* Written by bench/make_tester.py. Edit that script, not this file.",
        "* " + "=" * 76,
        "* tester.inc  Tester drive and co-simulated test-mode controller",
        "* " + "=" * 76,
    ]

    lines += ruled("Event times")
    lines.append(f"* Times on the tester pins mark the start of a {EDGE} ns edge.")
    width = max(len(name) for name in times)
    for name, value in sorted(times.items(), key=lambda item: item[1]):
        lines.append(f".param {name:<{width}} = {microseconds(value)}")

    lines += ruled("Tester clock, data and reset at vddl")
    lines += pwl_lines("vtm_sck", "tm_sck_drive", pwl_points(clock_levels(frames)))
    lines.append("")
    lines += pwl_lines("vtm_sdi", "tm_sdi_drive", pwl_points(data_levels(frames)))
    lines.append("")
    lines += pwl_lines("vtm_rst_n", "tm_rst_n_drive", pwl_points(reset_levels(times)))
    lines += [
        "",
        "* tester output resistance",
        "rtm_sck    tm_sck_drive    tm_sck    100",
        "rtm_sdi    tm_sdi_drive    tm_sdi    100",
        "rtm_rst_n  tm_rst_n_drive  tm_rst_n  100",
    ]

    lines += ruled("Test pin relays and track-and-hold, 0 to 1 V control")
    lines += pwl_lines("vrelay_pre", "relay_pre", pwl_points(relay_levels(times)), "1")
    lines.append("")
    lines += pwl_lines("vrelay_force", "relay_force", pwl_points(force_levels(times)), "1")
    lines.append("")
    lines += pwl_lines("vtrack", "track", pwl_points(track_levels(times)), "1")

    lines += ruled("Controller, co-simulated by Verilator")
    lines += [
        "* XSPICE bridges and gates default to 1 ns, so every delay is set here.",
        "* d_cosim lists each vector from its top bit down.",
        "atm_in          [tm_rst_n tm_sdi tm_sck]  [tm_rst_n_d tm_sdi_d tm_sck_d]  tm_input",
        "atm_controller  [tm_rst_n_d tm_sdi_d tm_sck_d]  [sel_iref_d sel_vref_d sel_vbe_d]  tm_controller",
        "atm_out         [sel_iref_d sel_vref_d sel_vbe_d]  [sel_iref_in sel_vref_in sel_vbe_in]  tm_output",
        "",
        "* input threshold at half vddl",
        ".model tm_input       adc_bridge  in_low={0.5*vddl}  in_high={0.5*vddl}  rise_delay=1n  fall_delay=1n",
        "+ rise_delay=0.2n  fall_delay=0.2n",
        "",
        "* no delay of its own, the bridges and buffers make it",
        ".model tm_controller  d_cosim  simulation=\"$ROOT/build/cosim/pufref_tmctl_cosim.so\"",
        "+ delay=0.5n",
        "",
        "* 10 ns edges into the kit buffers",
        ".model tm_output      dac_bridge  out_low=0  out_high={vddl}  out_undef={0.5*vddl}  t_rise=10n  t_fall=10n",
        "+ t_rise=0.2n  t_fall=0.2n",
    ]

    lines += ruled("Select buffers, kit cells on vddl")
    lines += [
        "xtm_buf_vbe   sel_vbe_in   0  0  vddl  vddl  sel_vbe   sky130_fd_sc_hd__buf_1",
        "xtm_buf_vref  sel_vref_in  0  0  vddl  vddl  sel_vref  sky130_fd_sc_hd__buf_1",
        "xtm_buf_iref  sel_iref_in  0  0  vddl  vddl  sel_iref  sky130_fd_sc_hd__buf_1",
    ]
    return "\n".join(lines) + "\n"


def main():
    times, frames = schedule()
    OUTPUT.write_text(deck(times, frames))
    for name, value in sorted(times.items(), key=lambda item: item[1]):
        print(f"{name:<20}{value / 1000:10.3f} us")


if __name__ == "__main__":
    main()
