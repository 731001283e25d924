# Datasheet curves

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


class MissingRun(RuntimeError):
    pass


def run_folder(spec, bench, corner, iload):
    folder = spec / bench / f"{corner}_iload_{iload}"
    if not folder.is_dir():
        raise MissingRun(f"no run folder {folder}")
    return folder


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise MissingRun(f"no data file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not names or not rows or any(len(row) != len(names) for row in rows):
        raise MissingRun(f"unreadable data file {path}")
    values = np.array(rows, dtype=float)
    return {name: values[:, i] for i, name in enumerate(names)}


def read_csv(path):
    if not path.is_file():
        raise MissingRun(f"no data file {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MissingRun(f"empty data file {path}")
    return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}


def finish(figure, path, source):
    figure.text(0.99, 0.005, source, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


# Loop gain and phase at no load and at 100 uA
def loop_plot(spec, out):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for corner in CORNERS:
        for iload, style in (("0.0", "--"), ("0.0001", "-")):
            data = read_table(run_folder(spec, "loop", corner, iload) / "loop_gain.dat")
            label = f"{corner}, {'0' if iload == '0.0' else '100'} uA"
            gain_axis.semilogx(data["frequency"], data["tdb"], style, color=COLOURS[corner], label=label)
            phase_axis.semilogx(data["frequency"], data["tph"], style, color=COLOURS[corner])
    gain_axis.axhline(0, color="0.5", lw=0.8)
    phase_axis.axhline(-135, color="0.5", lw=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("loop phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_ylim(-60, 120)
    gain_axis.legend(fontsize=7, ncol=2)
    gain_axis.grid(True, which="both", lw=0.3)
    phase_axis.grid(True, which="both", lw=0.3)
    finish(figure, out / "loop.png", "loop bench, extracted core, sign-off run")


# Rejection of VPUMP at VREG
def psr_plot(spec, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        for iload, style in (("0.0", "--"), ("0.0001", "-")):
            data = read_table(run_folder(spec, "loop", corner, iload) / "psr.dat")
            label = f"{corner}, {'0' if iload == '0.0' else '100'} uA"
            axis.semilogx(data["frequency"], data["psr"], style, color=COLOURS[corner], label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection of VPUMP (dB)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, which="both", lw=0.3)
    finish(figure, out / "psr.png", "loop bench, ripple injected at VPUMP, extracted core, sign-off run")


# Output noise density, an estimate from .noise
def noise_plot(spec, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        data = read_table(run_folder(spec, "noise", corner, "0.0001") / "noise_density.dat")
        axis.loglog(data["frequency"], data["onoise_spectrum"] * 1e9, color=COLOURS[corner], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VREG noise (nV/rtHz)")
    axis.set_title("Output noise density at 100 uA, estimate from .noise (pump clock not included)", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, which="both", lw=0.3)
    finish(figure, out / "noise.png", "noise bench, extracted core, sign-off run")


# Start-up from EN at 100 uA, transistors against the model
def startup_plot(spec, out):
    folder = run_folder(spec, "model", "typical", "0.0001")
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for name, style in (("transistor_wave.csv", "-"), ("model_wave.csv", "--")):
        data = read_csv(folder / name)
        source = "transistors" if name.startswith("transistor") else "model"
        time = data["time"] * 1e6
        axis.plot(time, data["vpump"], style, color="tab:red", label=f"VPUMP, {source}")
        axis.plot(time, data["vreg"], style, color="tab:blue", label=f"VREG, {source}")
        axis.plot(time, data["pg"], style, color="tab:green", label=f"PG (logic level), {source}")
    axis.set_xlabel("time (us), EN rises at 1 us")
    axis.set_ylabel("V")
    axis.legend(fontsize=7, loc="center right")
    axis.grid(True, lw=0.3)
    finish(figure, out / "startup.png", "model bench at typical, 100 uA: whole circuit with the extracted core, and the model")


# Pump load line at each corner, transistor points and the fitted line
def loadline_plot(spec, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        data = read_csv(run_folder(spec, "model", corner, "0.0001") / "loadline.csv")
        current = data["current_a"] * 1e6
        axis.plot(current, data["vpump_v"], "o", color=COLOURS[corner], label=f"{corner}, transistors")
        axis.plot(current, data["fit_v"], "-", color=COLOURS[corner], lw=0.8, label=f"{corner}, fitted line")
    axis.set_xlabel("current drawn from VPUMP (uA)")
    axis.set_ylabel("VPUMP (V)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, lw=0.3)
    finish(figure, out / "loadline.png", "model bench, clock generator and doubler on the schematic")


PLOTS = {"startup": startup_plot, "loadline": loadline_plot, "loop": loop_plot, "psr": psr_plot, "noise": noise_plot}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a sign-off run")
    parser.add_argument("--spec", type=Path, default=Path("build/signoff/jars/spec"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("plots", nargs="*", default=list(PLOTS))
    args = parser.parse_args()
    for name in args.plots:
        if name not in PLOTS:
            sys.exit(f"plots: no plot named {name}")
        print(f"plots: {name} from {args.spec}")
        try:
            PLOTS[name](args.spec, args.out)
        except MissingRun as error:
            sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
