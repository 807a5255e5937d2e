#!/usr/bin/env python3
"""Eye of the real-number model on PRBS7 at fixed codes (tb/model_unit_prbs.sv)."""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import eye, prbs7  # noqa: E402
from meas.stateye import stateye  # noqa: E402

UNIT_INTERVAL = 62.5e-12
SETTLE_BITS = 127
MAX_LATENCY_BITS = 24
OPTICAL_NOISE_MA = 0.020
PHASE_JITTER = 0.3e-12


def build(folder):
    """Verilate the unit testbench into folder and return the binary's path."""
    binary = folder / "obj_unit" / "unit_prbs"
    command = ["verilator", "--binary", "--timing", "-j", "2", "--top-module", "model_unit_prbs",
               "-f", "model/files.f", "tb/model_unit_prbs.sv", "-o", "unit_prbs", "-Mdir", str(folder / "obj_unit")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode or not binary.exists():
        sys.stderr.write(done.stdout + done.stderr)
        raise SystemExit("unit_eye: verilator failed")
    return binary


def run(binary, params, folder, codes, periods, noise=False, seed=1):
    """Run the model on PRBS7 and return (time, opt_ma, sent bits, first bit time, cpu seconds)."""
    import numpy as np

    compared = periods * 127
    bits = SETTLE_BITS + compared + MAX_LATENCY_BITS + 16
    wave = folder / "unit_wave.txt"
    wave.unlink(missing_ok=True)
    command = [str(binary), f"+params={params}", f"+bits={bits}", f"+wave={wave}", f"+seed={seed}"]
    command += [f"+{name}={value}" for name, value in codes.items()]
    if not noise:
        command.append("+noise=0")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode or "%Error" in done.stdout or "%Fatal" in done.stdout:
        sys.stderr.write(done.stdout + done.stderr)
        raise SystemExit("unit_eye: the model run failed")
    found = re.search(r"first_group_ps = ([0-9.]+)", done.stdout)
    if not found:
        raise SystemExit("unit_eye: the testbench did not report its first group")

    table = np.loadtxt(wave, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 4 or table.shape[0] < 1000:
        raise SystemExit(f"unit_eye: {wave} is not a waveform")
    # The group launched at a ckw rise is captured at the next ck2 rise, half a ckw period later,
    # and its first bit leaves at the k0 edge after that.
    first_bit = float(found[1]) * 1e-12 + 8 * UNIT_INTERVAL
    return table[:, 0], table[:, 1], table[:, 2] - table[:, 3], prbs7(bits), first_bit, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--folder", default="build/model", help="build and run folder")
    parser.add_argument("--no-build", action="store_true", help="reuse the binary in the folder")
    parser.add_argument("--periods", type=int, default=3, help="PRBS7 periods compared after the settling one")
    parser.add_argument("--noise", action="store_true", help="keep the stated jitter and optical noise")
    for name, default in (("rise", 15), ("fall", 15), ("td", 9), ("pcal", 25), ("ncal", 25)):
        parser.add_argument(f"--{name}", type=int, default=default)
    args = parser.parse_args()

    folder = (ROOT / args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "obj_unit" / "unit_prbs" if args.no_build else build(folder)
    codes = {name: getattr(args, name) for name in ("rise", "fall", "td", "pcal", "ncal")}
    time, signal, supply, bits, first_bit, cpu = run(binary, Path(args.params).resolve(), folder, codes,
                                                      args.periods, noise=args.noise)
    compared = args.periods * 127
    start = first_bit + SETTLE_BITS * UNIT_INTERVAL
    result = eye(time, signal, bits[SETTLE_BITS:SETTLE_BITS + compared], UNIT_INTERVAL, start,
                 max_latency_bits=MAX_LATENCY_BITS)
    statistical = None
    if not args.noise:
        statistical = stateye(time, signal, bits[SETTLE_BITS:SETTLE_BITS + compared], UNIT_INTERVAL, start,
                              OPTICAL_NOISE_MA, PHASE_JITTER, max_latency_bits=MAX_LATENCY_BITS)
    window = (time >= start) & (time <= start + compared * UNIT_INTERVAL)
    print(f"prbs7_errors = {result['errors']}")
    print(f"prbs7_bits = {result['bits']}")
    print(f"eye_height_ma = {result['height']:.3f}")
    print(f"eye_width_ui = {result['width_ui']:.3f}")
    print(f"latency_bits = {result['latency_bits']}")
    print(f"threshold_ma = {result['threshold']:.3f}")
    if statistical is not None:
        print(f"eye_width_1e12_ui = {statistical['width_ui']:.3f}")
    print(f"ripple_mv = {(supply[window].max() - supply[window].min()) * 1e3:.1f}")
    print(f"cpu_s = {cpu:.2f}")


if __name__ == "__main__":
    main()
