"""Runs the benches behind the datasheet's curves at the typical corner and draws them into doc/.

usage: python3 doc/curves.py [OUT] [--reuse]   (OUT defaults to build/curves; --reuse draws from the
runs already in OUT; make curves runs it)
"""
import csv
import glob
import os
import re
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot

CONFIG = "signoff/eskora.toml"
SUPPLIES = [2.9, 3.05, 3.2, 3.35, 3.5, 3.6]
RANGES = {"0": "1.8 V range", "1": "2.5 V range"}
MODEL_FIT = "benches/model_fit.tcl"
# the band of the model bench's settling figure
SETTLING_BAND = 10e-6

# the settling time of a start-up record, as the model bench reads it
SETTLING = """source [lindex $argv 0]
set file [open [lindex $argv 1]]
set text [read $file]
close $file
puts [lindex [settling [columns $text] [lindex $argv 2]] 1]
"""


def simulate(out, benches, *conditions):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", "tt", "--out", out, "-j", str(os.cpu_count() or 2)]
    for condition in conditions:
        command += ["--at", condition]
    # signoff sim exits non-zero when a row misses, which a curve may show; a run that gave nothing is
    # caught below, where its file is missing
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout + result.stderr)


def table(path):
    if not os.path.isfile(path):
        sys.exit(f"curves: {path} is missing, so its run gave no curve")
    rows = []
    with open(path) as file:
        for line in file:
            fields = line.split()
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                sys.exit(f"curves: {path} has a line that is not numbers: {line.strip()}")
    if len(rows) < 2:
        sys.exit(f"curves: {path} has fewer than two rows")
    return list(zip(*rows))


def run_file(out, bench, range_value, name):
    # the runs at the row's own conditions, not those of a row at 0.3 ohm ESR or off-nominal VREF
    found = sorted(path for path in glob.glob(os.path.join(out, "spec", bench, f"*range_{range_value}*", name))
                   if "esr_" not in path and "vref_" not in path)
    if len(found) != 1:
        sys.exit(f"curves: expected one {name} of {bench} on range {range_value} in {out}, found {len(found)}")
    return found[0]


def figure(name, xlabel, ylabel, log_x=False):
    plot.figure(figsize=(5.0, 3.2), dpi=100)
    plot.xlabel(xlabel)
    plot.ylabel(ylabel)
    if log_x:
        plot.xscale("log")
    plot.grid(True, which="both", alpha=0.3)
    return name


def save(name):
    plot.legend(fontsize=8)
    plot.tight_layout()
    plot.savefig(os.path.join("doc", name))
    plot.close()


def settling(record):
    with tempfile.TemporaryDirectory() as folder:
        script = os.path.join(folder, "settling.tcl")
        with open(script, "w") as file:
            file.write(SETTLING)
        result = subprocess.run(["tclsh", script, MODEL_FIT, record, str(SETTLING_BAND)],
                                capture_output=True, text=True)
    if result.returncode != 0:
        reason = (result.stderr.strip().splitlines() or [f"tclsh exited with {result.returncode}"])[0]
        sys.exit(f"curves: no settling time from {record}: {reason}")
    try:
        return float(result.stdout)
    except ValueError:
        sys.exit(f"curves: the settling of {record} gave '{result.stdout.strip()}', not a time")


def draw_filter_settling(single):
    # the model's start-up records: time after enable, VOUT, BYP
    figure("filter_settling.png", "time after enable (ms)", "VOUT less its final value (uV)")
    plot.axhspan(-SETTLING_BAND * 1e6, SETTLING_BAND * 1e6, color="0.85")
    for value, label in RANGES.items():
        record = os.path.join(single, "spec", "model", "tt", f"record_range{value}.txt")
        time, vout, bypass = table(record)
        settle = settling(record)
        tail = vout[len(vout) - len(vout) // 10:]
        final = sum(tail) / len(tail)
        # from the bypass's opening on, where the filter alone holds REFF
        opened = next(k for k in range(1, len(bypass)) if bypass[k] == 0 and bypass[k - 1] == 1)
        legend = f"{label}, 1 mA, within {SETTLING_BAND * 1e6:.0f} uV {settle * 1e3:.1f} ms after BYP opens"
        line, = plot.plot([t * 1e3 for t in time[opened:]], [(v - final) * 1e6 for v in vout[opened:]], label=legend)
        plot.axvline((time[opened] + settle) * 1e3, color=line.get_color(), linestyle="--", linewidth=1)
    save("filter_settling.png")


def main():
    arguments = [argument for argument in sys.argv[1:] if argument != "--reuse"]
    out = arguments[0] if arguments else "build/curves"
    typical = os.path.join(out, "typical")
    supplies = os.path.join(out, "supplies")
    single = os.path.join(out, "single")
    trim = os.path.join(out, "trim")
    if "--reuse" not in sys.argv:
        simulate(typical, ["psrr", "noise", "step", "startup", "limit", "line"], "range=0,1")
        simulate(supplies, ["psrr"], "range=0,1", "vdd=" + ",".join(str(v) for v in SUPPLIES))
        # benches that run both ranges themselves, or only the 2.5 V range
        simulate(single, ["model", "recovery"])
        simulate(trim, ["dac"], "range=0,1")

    figure("psrr_frequency.png", "frequency (Hz)", "PSRR (dB)", log_x=True)
    for value, label in RANGES.items():
        frequency, psrr = table(run_file(typical, "psrr", value, "psrr_curve.txt"))
        plot.plot(frequency, psrr, label=f"{label}, 20 mA")
    save("psrr_frequency.png")

    figure("psrr_supply.png", "VIN (V)", "PSRR at 1 kHz (dB)")
    for value, label in RANGES.items():
        points = []
        for folder in glob.glob(os.path.join(supplies, "spec", "psrr", f"*range_{value}*")):
            supply = re.search(r"vdd_([0-9.]+)", os.path.basename(folder))
            with open(os.path.join(folder, "run.log")) as file:
                psrr = re.search(r"^psrr_1k_db = (\S+)", file.read(), re.M)
            if not supply or not psrr:
                sys.exit(f"curves: no 1 kHz PSRR or supply in {folder}")
            points.append((float(supply.group(1)), float(psrr.group(1))))
        if len(points) != len(SUPPLIES):
            sys.exit(f"curves: {len(points)} supply points on range {value}, not {len(SUPPLIES)}")
        points.sort()
        plot.plot(*zip(*points), marker="o", label=f"{label}, 20 mA")
    save("psrr_supply.png")

    figure("noise_density.png", "frequency (Hz)", "output noise (nV/rtHz)", log_x=True)
    for value, label in RANGES.items():
        frequency, density = table(run_file(typical, "noise", value, "noise_curve.txt"))
        plot.plot(frequency, [d * 1e9 for d in density], label=f"{label}, 10 mA")
    plot.yscale("log")
    save("noise_density.png")

    figure("load_step.png", "time (us)", "VOUT change (mV)")
    for value, label in RANGES.items():
        time, vout = table(run_file(typical, "step", value, "step_curve.txt"))[:2]
        before = [v for t, v in zip(time, vout) if 265e-6 <= t <= 270e-6]
        level = sum(before) / len(before)
        window = [(t * 1e6, (v - level) * 1e3) for t, v in zip(time, vout) if 260e-6 <= t <= 350e-6]
        plot.plot(*zip(*window), label=f"{label}, 1 to 20 mA at 270 us")
    save("load_step.png")

    figure("line_step.png", "time (us)", "VOUT change (mV)")
    columns = table(run_file(typical, "line", "0", "line_curve.txt"))
    time, vout, vin = columns[0], columns[1], columns[3]
    before = [v for t, v in zip(time, vout) if 265e-6 <= t <= 270e-6]
    level = sum(before) / len(before)
    window = [(t * 1e6, (v - level) * 1e3) for t, v in zip(time, vout) if 260e-6 <= t <= 370e-6]
    plot.plot(*zip(*window), label="1.8 V range, 20 mA, VIN 2.9 to 3.6 V and back")
    save("line_step.png")

    figure("startup.png", "time (us)", "VOUT (V)")
    for value, label in RANGES.items():
        time, vout = table(run_file(typical, "startup", value, "startup_curve.txt"))[:2]
        plot.plot([t * 1e6 for t in time], vout, label=f"{label}, 1 mA, enable at 10 us")
    save("startup.png")

    figure("current_limit.png", "output current (mA)", "VOUT (V)")
    for value, label in RANGES.items():
        columns = table(run_file(typical, "limit", value, "limit_curve.txt"))
        plot.plot([i * 1e3 for i in columns[3]], columns[1], ".", markersize=2, label=label)
    save("current_limit.png")

    figure("dropout_recovery.png", "time (us)", "voltage (V)")
    time, vout, _, vin = table(os.path.join(single, "spec", "recovery", "tt_iload_0.02", "recovery_curve.txt"))[:4]
    window = [(t * 1e6, v, w) for t, v, w in zip(time, vout, vin) if 260e-6 <= t <= 450e-6]
    plot.plot([w[0] for w in window], [w[2] for w in window], label="VIN")
    plot.plot([w[0] for w in window], [w[1] for w in window], label="VOUT, 2.5 V range, 20 mA")
    save("dropout_recovery.png")

    draw_filter_settling(single)

    # the sweep's lines: trim code N output_pct E
    figure("trim_codes.png", "trim code", "output error (%)")
    for value, label in RANGES.items():
        with open(run_file(trim, "dac", value, "run.log")) as file:
            points = [(int(float(code)), float(error))
                      for code, error in re.findall(r"^trim code (\S+) output_pct (\S+)$", file.read(), re.M)]
        if len(points) != 64:
            sys.exit(f"curves: {len(points)} codes in the trim sweep on range {value}, not 64")
        plot.plot(*zip(*points), ".", markersize=4, label=f"{label}, 1 mA")
    save("trim_codes.png")


if __name__ == "__main__":
    main()
