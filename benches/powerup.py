#!/usr/bin/env python3
# Power-up judge of the ACBC buffer

import os
import sys

# Keep the bytecode cache of postdata.py out of benches/, which holds sources only
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from postdata import Garbled, read_vectors, run_folder

# The smallest running Iq is 30.7 uA (ss, 125 C, 1.08 V in the operating-point table), and a
# dead reference draws under 0.1 uA (the pull-up of its start-up leg), so 5 uA splits them
IQ_MIN_UA = 5.0
OUT_BAND_V = 0.05

# A limit cycle can swing OUT by 80 mV without leaving the 50 mV band, so OUT must also span
# no more than 5 mV over the window. A running OUT settles within 1 mV before the window.
OUT_SPAN_V = 5e-3

# A fast ramp charges xs through Cx, and OUT then needs up to about 45 us to settle within
# 1 mV, so the judging window starts well after that
JUDGE_AFTER_S = 100e-6
WINDOW_MIN_S = 20e-6
OUT_SETTLED_V = 1e-3
REFERENCE_SHARE = 0.9

COLUMNS = ["time", "v(vdd)", "i(vdd)", "v(out)", "v(inp)", "v(xdut.rs)"]
RUNS = [("fast", "fast.dat"), ("slow", "slow.dat")]


def judge(data, path):
    """Returns (started, figures) of one run."""
    time = data["time"]
    vdd = data["v(vdd)"]

    # Find the end of the ramp
    top = max(vdd)
    ramp_end = next(t for t, v in zip(time, vdd) if v >= 0.999 * top)

    # Judge every sample of the window
    start = ramp_end + JUDGE_AFTER_S
    window = [i for i, t in enumerate(time) if t >= start]
    if not window or time[-1] - start < WINDOW_MIN_S:
        raise Garbled(f"{path}: the run ends {(time[-1] - ramp_end) * 1e6:.1f} us after its ramp, too early to judge")
    iq_ua = [-data["i(vdd)"][i] * 1e6 for i in window]
    error_v = [abs(data["v(out)"][i] - data["v(inp)"][i]) for i in window]
    out_window = [data["v(out)"][i] for i in window]
    span_v = max(out_window) - min(out_window)
    started = min(iq_ua) > IQ_MIN_UA and max(error_v) <= OUT_BAND_V and span_v <= OUT_SPAN_V

    figures = {"iq_ua": iq_ua[-1], "error_mv": max(error_v) * 1e3, "span_mv": span_v * 1e3}
    if started:
        # Reference within 10 percent of its final current for good, read from the drop
        # across MR; MR's resistance follows VDD during the ramp, so an earlier time is rough
        rs = data["v(xdut.rs)"]
        band = (1.0 - REFERENCE_SHARE) * abs(rs[-1])
        outside = [t for t, v in zip(time, rs) if abs(v - rs[-1]) > band]
        figures["reference_us"] = ((outside[-1] if outside else time[0]) - ramp_end) * 1e6

        # Last time that OUT lies more than 1 mV from its final value
        out = data["v(out)"]
        outside = [t for t, v in zip(time, out) if abs(v - out[-1]) > OUT_SETTLED_V]
        figures["settle_us"] = ((outside[-1] if outside else time[0]) - ramp_end) * 1e6
    return started, figures


def main():
    try:
        folder = run_folder()
    except Garbled as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 2
    all_started = True
    for name, file_name in RUNS:
        path = os.path.join(folder, file_name)
        print(f"judging the {name} ramp from {path}", file=sys.stderr)
        try:
            started, figures = judge(read_vectors(path, COLUMNS), path)
        except Garbled as error:
            print(f"powerup: {error}", file=sys.stderr)
            return 1
        all_started = all_started and started
        print(f"started_{name} = {int(started)}")
        print(f"iq_{name}_ua = {figures['iq_ua']:.6g}")
        print(f"error_{name}_mv = {figures['error_mv']:.6g}")
        print(f"span_{name}_mv = {figures['span_mv']:.6g}")
        if started:
            print(f"reference_{name}_us = {figures['reference_us']:.6g}")
            print(f"settle_{name}_us = {figures['settle_us']:.6g}")
    print(f"started = {int(all_started)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
