#!/usr/bin/env python3
"""The model's bench world against ngspice: channel and optics on the same PRBS7 drive, and the
supply loop with its decap on the same current steps."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import prbs7, read_wrdata  # noqa: E402

UNIT_INTERVAL = 62.5e-12
RAMP = 15e-12
HIGH = 0.55
LOW = 0.15
BITS = 256
MODEL_FILES = ["model/gilda_params.sv", "model/gilda_random.sv", "model/gilda_channel.sv", "model/gilda_optics.sv",
               "model/gilda_supply.sv"]


def cpu_of(command, **options):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, capture_output=True, text=True, **options)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return done, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def spice_deck(mean, wave):
    """Two 50 ohm sources with the same ramps as tb/model_unit_channel.sv into the bench's channel."""
    bits = prbs7(BITS)
    times, values = [0.0], [LOW]
    for index in range(1, BITS):
        if bits[index] != bits[index - 1]:
            boundary = index * UNIT_INTERVAL
            times += [boundary - RAMP / 2, boundary + RAMP / 2]
            values += [HIGH if bits[index - 1] else LOW, HIGH if bits[index] else LOW]
    times.append(BITS * UNIT_INTERVAL)
    values.append(values[-1])
    side_p = " ".join(f"{time:.6e} {value:.4f}" for time, value in zip(times, values))
    side_n = " ".join(f"{time:.6e} {HIGH + LOW - value:.4f}" for time, value in zip(times, values))
    return f"""* far-end check against the model
.param vdd=0.7 rscale=1 cscale=1
.include {ROOT / 'bench/channel.sp'}
vp sourcep 0 pwl({side_p})
vn sourcen 0 pwl({side_n})
rp sourcep padp 50
rn sourcen padn 50
xchannel padp padn opt 0 channel
.ic v(xchannel.wirep)={mean} v(xchannel.anode)=0.25 v(xchannel.wiren)={mean} v(xchannel.cathode)=0
+ v(padp)={mean} v(padn)={mean}
.tran 0.1p {(BITS - 1) * UNIT_INTERVAL:.6e} 0 0.1p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} v(opt)
.endc
.end
"""


def supply_deck(params, wave):
    """The bench supply and the decap drawing the current steps of tb/model_unit_supply.sv.

    bench/supply.sp ramps its source from zero, which rings for nanoseconds, so its elements are
    written here around a DC source and the run starts from the operating point.
    """
    return f"""* supply check against the model
.param vdd={params['vdd']} rscale={params['rscale']} cscale={params['cscale']}
.include {ROOT / 'cells/decap.sp'}
* the elements of bench/supply.sp with a DC source in place of its start-up ramp
vsupply supplytop 0 {{vdd}}
rvdd supplytop vddbond 0.1
lvdd vddbond vdd_die 1n
lvss vss_die vssbond 1n
rvss vssbond 0 0.1
xdecap vdd_die vss_die decap cw=0
idie vdd_die vss_die pwl(0 2m 2n 2m 2.02n 9m 6n 9m 6.02n 4m)
.tran 0.1p 12n 0 0.5p
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} v(vdd_die) v(vss_die)
.endc
.end
"""


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if len(fields) == 2:
            values[fields[0]] = float(fields[1])
    for key in ("vdd", "rscale", "cscale"):
        if key not in values:
            raise SystemExit(f"far_end_check: {path} has no {key}")
    return values


def run_spice(folder, name, text, wave):
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / wave).unlink(missing_ok=True)
    done, cpu = cpu_of(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    if done.returncode or "error" in log.lower() or not (folder / wave).exists():
        sys.stderr.write(log)
        raise SystemExit(f"far_end_check: ngspice failed on {name}")
    return cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model parameter file (cscale 1)")
    parser.add_argument("--folder", default="build/model/far_end", help="run folder")
    args = parser.parse_args()
    folder = (ROOT / args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    params = read_params(args.params)
    if params["cscale"] != 1.0:
        raise SystemExit("far_end_check: the channel deck is written for cscale 1")
    model_cpu = 0.0
    for top in ("model_unit_channel", "model_unit_supply"):
        done, _ = cpu_of(["verilator", "--binary", "--timing", "-j", "2", "--top-module", top, *MODEL_FILES,
                          f"tb/{top}.sv", "-o", top, "-Mdir", str(folder / f"obj_{top}")], cwd=ROOT)
        if done.returncode:
            sys.stderr.write(done.stdout + done.stderr)
            raise SystemExit("far_end_check: verilator failed")
        done, cpu = cpu_of([str(folder / f"obj_{top}" / top), f"+params={Path(args.params).resolve()}",
                            f"+wave={folder / (top + '.txt')}"])
        model_cpu += cpu
        if done.returncode or "%Error" in done.stdout:
            sys.stderr.write(done.stdout + done.stderr)
            raise SystemExit(f"far_end_check: the model run of {top} failed")

    spice_cpu = run_spice(folder, "far_end", spice_deck(0.5 * (HIGH + LOW), "spice.txt"), "spice.txt")
    spice_cpu += run_spice(folder, "supply", supply_deck(params, "supply.txt"), "supply.txt")

    # channel and optics
    reference = read_wrdata(folder / "spice.txt", ["v(opt)"])
    model = np.loadtxt(folder / "model_unit_channel.txt", skiprows=1)
    grid = np.arange(2e-9, (BITS - 2) * UNIT_INTERVAL, 0.1e-12)
    expected = np.interp(grid, reference["time"], reference["v(opt)"])
    found = np.interp(grid, model[:, 0], model[:, 1])
    swing = expected.max() - expected.min()
    print(f"swing_ma = {swing:.3f}")
    print(f"max_error_ma = {np.abs(found - expected).max():.4f}")
    print(f"rms_error_ma = {np.sqrt(np.mean((found - expected) ** 2)):.4f}")

    # supply
    reference = read_wrdata(folder / "supply.txt", ["v(vdd_die)", "v(vss_die)"])
    model = np.loadtxt(folder / "model_unit_supply.txt", skiprows=1)
    grid = np.arange(0.0, 11.9e-9, 0.5e-12)
    expected = np.interp(grid, reference["time"], reference["v(vdd_die)"] - reference["v(vss_die)"])
    found = np.interp(grid, model[:, 0], model[:, 1] - model[:, 2])
    late = grid > 2e-9
    print(f"supply_step_pp_mv = {(expected[late].max() - expected[late].min()) * 1e3:.2f}")
    print(f"supply_max_error_mv = {np.abs(found - expected).max() * 1e3:.3f}")
    print(f"model_cpu_s = {model_cpu:.2f}")
    print(f"ngspice_cpu_s = {spice_cpu:.2f}")


if __name__ == "__main__":
    main()
