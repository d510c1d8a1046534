#!/usr/bin/env python3
# generates doc/gain_curve.png, doc/s11.png, doc/phases.png and doc/envelope.png (make plots)
import argparse
import sys
from pathlib import Path

# the project root, for dunlin, when run as doc/plots.py
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dunlin import datasheet, measure  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:purple"}
S11_LIMIT_DB = -10
DUTY_LIMITS_PCT = (20, 25)


def figure(pyplot, columns=1):
    return pyplot.subplots(1, columns, figsize=SIZE, dpi=DPI, layout="constrained")


def save(fig, path, sources):
    fig.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py (make plots)", "Source": sources})
    print(f"wrote {path}")


def read_model(folder):
    folder = Path(folder)
    curve = datasheet.read_curve(folder / "gain_curve.txt")
    points = folder / "transistor_points.txt"
    return curve, datasheet.read_curve(points, least=1) if points.exists() else None


def gain_curve(pyplot, data):
    (frequency, gain), points = data
    fig, axes = figure(pyplot)
    axes.semilogx(frequency, gain, color="tab:blue", label="model")
    if points is not None:
        axes.semilogx(*points, "o", color="tab:red", label="transistors")
        axes.legend()
    axes.set_xlabel("Baseband frequency (Hz)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    return fig


def read_s11(folders):
    return {corner: (*datasheet.read_s11(folders[corner], corner), *datasheet.conditions(folders[corner]))
            for corner in datasheet.CORNERS}


def s11(pyplot, data):
    fig, axes = figure(pyplot)
    for corner, (frequency, s11_db, vdd, temp) in data.items():
        label = f"{corner} ({vdd:.2f} V, {temp:g} C), worst {s11_db.max():.1f} dB"
        axes.plot(frequency / 1e9, s11_db, color=COLOURS[corner], label=label)
    axes.axhline(S11_LIMIT_DB, color="black", linestyle="--", label=f"limit {S11_LIMIT_DB} dB")
    axes.set_xlim(*(end / 1e9 for end in datasheet.S11_BAND_HZ))
    low, high = axes.get_ylim()
    axes.set_ylim(low - 8, max(high, S11_LIMIT_DB + 2))
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small", loc="lower left")
    return fig


def read_duty(folder):
    time, waves, vdd, period = datasheet.read_phases(folder)
    return (*datasheet.last_periods(time, waves, period), vdd)


def phases(pyplot, data):
    time, waves, vdd = data
    fig, axes = figure(pyplot)
    for name, wave in waves.items():
        axes.plot((time - time[0]) * 1e12, wave, label=name)
    axes.axhline(vdd / 2, color="black", linestyle="--", linewidth=1, label=f"vdd/2 ({vdd / 2:.2f} V)")
    axes.set_xlim(0, (time[-1] - time[0]) * 1e12)
    axes.set_ylim(-0.1 * vdd, 1.3 * vdd)
    axes.set_xlabel("Time (ps)")
    axes.set_ylabel("Phase voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper center", ncol=5, fontsize="small")
    return fig


def envelope(pyplot, curves):
    fig, (reach, duty) = figure(pyplot, 2)
    temps = {}
    for corner, temp in curves:
        temps.setdefault(corner, []).append(temp)
    # a corner's first temperature solid, another one dashed
    style = {key: "-" if key[1] == temps[key[0]][0] else "--" for key in curves}
    names = {key: key[0] if len(temps[key[0]]) == 1 else f"{key[0]}, {key[1]:g} C" for key in curves}
    for index, ((corner, temp), curve) in enumerate(curves.items()):
        reach.plot(curve["vdd_v"], curve["highest_lo_ghz"], "o" + style[(corner, temp)], color=COLOURS[corner],
                   markersize=max(10 - 2 * index, 3), markerfacecolor="none", label=names[(corner, temp)])
    reach.axhspan(datasheet.LO_ENDS[0] / 1e9, datasheet.LO_ENDS[1] / 1e9, color="grey", alpha=0.25, label="LO range")
    reach.axhline(datasheet.SWEEP_TOP_GHZ, color="black", linestyle=":", linewidth=1, label="sweep top")
    reach.set_ylim(reach.get_ylim()[0], datasheet.SWEEP_TOP_GHZ + 0.1)
    reach.set_xlabel("Supply (V)")
    reach.set_ylabel("Highest dividing LO (GHz)")
    reach.grid(True, alpha=0.3)
    reach.legend(fontsize="small")
    markers = {datasheet.LO_ENDS[0]: "o", datasheet.LO_ENDS[1]: "s"}
    for index, ((corner, temp), curve) in enumerate(curves.items()):
        for side, end in enumerate(datasheet.LO_ENDS):
            low, high = curve[end]
            shift = (index - (len(curves) - 1) / 2) * 0.008 + (side - 0.5) * 0.004
            duty.vlines(curve["vdd_v"] + shift, low, high, color=COLOURS[corner], linestyles=style[(corner, temp)])
            duty.plot(curve["vdd_v"] + shift, (low + high) / 2, markers[end], color=COLOURS[corner],
                      markerfacecolor="none" if side else COLOURS[corner], markersize=4)
    for end in datasheet.LO_ENDS:
        duty.plot([], [], markers[end], color="black", markerfacecolor="none" if end == datasheet.LO_ENDS[1] else "black",
                  label=f"{end / 1e9:.2f} GHz")
    for limit in DUTY_LIMITS_PCT:
        duty.axhline(limit, color="black", linestyle="--", linewidth=1)
    duty.set_ylim(DUTY_LIMITS_PCT[0] - 1, DUTY_LIMITS_PCT[1] + 1)
    duty.set_xlabel("Supply (V)")
    duty.set_ylabel("Duty at half supply (%)")
    duty.grid(True, alpha=0.3)
    duty.legend(fontsize="small", loc="upper left")
    return fig


def corner_folders(pairs):
    folders = {}
    for pair in pairs:
        corner, _, folder = pair.partition("=")
        if corner not in datasheet.CORNERS or not folder:
            raise measure.MeasurementError(f"--s11 takes CORNER=FOLDER with a corner of {', '.join(datasheet.CORNERS)}, not '{pair}'")
        if corner in folders:
            raise measure.MeasurementError(f"--s11 names {corner} twice")
        folders[corner] = Path(folder)
    missing = [corner for corner in datasheet.CORNERS if corner not in folders]
    if missing:
        raise measure.MeasurementError(f"--s11 lacks {', '.join(missing)}")
    return folders


def main(argv):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description="Draws the datasheet's plots; each is made from the input given for it.")
    parser.add_argument("--model", metavar="FOLDER", help="model bench run: gain_curve.txt, optional transistor_points.txt")
    parser.add_argument("--s11", metavar="CORNER=FOLDER", nargs="+", help="s11 bench run at each corner: s11.dat, run.log, run.sp")
    parser.add_argument("--duty", metavar="FOLDER", help="duty bench run at tt: phases.dat, stimulus.txt, run.sp")
    parser.add_argument("--envelope", metavar="CSV", help="table of make envelope")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    arguments = parser.parse_args(argv)
    if not any((arguments.model, arguments.s11, arguments.duty, arguments.envelope)):
        parser.error("no input given, so no plot to make")
    if not Path(arguments.out).is_dir():
        parser.error(f"{arguments.out} is not a folder")
    try:
        import matplotlib
    except ImportError:
        print("plots: matplotlib is missing; make plots installs it", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    # every input is read before any plot is drawn, so a bad one leaves doc/ as it was
    try:
        given = []
        if arguments.model:
            given.append(("gain_curve.png", gain_curve, read_model(arguments.model), arguments.model))
        if arguments.s11:
            folders = corner_folders(arguments.s11)
            sources = " ".join(f"{corner}={folder}" for corner, folder in folders.items())
            given.append(("s11.png", s11, read_s11(folders), sources))
        if arguments.duty:
            given.append(("phases.png", phases, read_duty(arguments.duty), arguments.duty))
        if arguments.envelope:
            given.append(("envelope.png", envelope, datasheet.read_envelope(arguments.envelope), arguments.envelope))
    except measure.MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name, draw, data, sources in given:
        save(draw(pyplot, data), Path(arguments.out) / name, sources)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
