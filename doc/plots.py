#!/usr/bin/env python3
# ============================================================================
# plots.py  generator of the datasheet's figures
# ============================================================================
"""Generates the datasheet's PNG figures from sign-off run folders and the
real-number model. Each figure's footnote names this script, the command of
each run it was drawn from and the repository paths of its inputs. Any missing file or unreadable line stops the
script with an error."""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import post  # noqa: E402

LIMITS = ROOT / "signoff" / "filter.limits.toml"
MODEL_SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "filter_model.sv",
                 ROOT / "tb" / "filter_model_run.sv"]

CLOCK_HZ = 10e6
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
FOOTNOTE_SIZE = 6

RESPONSE_LOW_HZ = 10e3
RESPONSE_HIGH_HZ = 4.9e6
RESPONSE_POINTS = 30
RESPONSE_SAMPLES = 5000             # 2 kHz bins, so every point is a whole number of periods
RESPONSE_AMPLITUDE = 0.3            # 0.6 Vpp differential, as the response bench
RESPONSE_SKIP = 200
MARKED_HZ = (200e3, 2e6)

HARMONICS = (2, 3, 4, 5)
CORNER_STYLES = {"tt": ("C0", "o"), "ss_cold": ("C1", "s"), "ss_hot": ("C3", "^"), "ff_hot": ("C2", "v")}


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def existing(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def read_limits():
    try:
        limits = tomllib.loads(existing(LIMITS).read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{LIMITS}: {error}") from None
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    rows = {row["name"]: row for row in limits.get("spec", [])}
    return corners, rows


def limit(rows, name, key):
    if name not in rows or key not in rows[name]:
        raise PlotError(f"{LIMITS}: row {name} has no {key}")
    return float(rows[name][key])


def read_values(folder):
    """Figures of values.csv, keyed by row and then by place."""
    path = existing(Path(folder) / "values.csv")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: no row, where and value columns")
        for number, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: {entry['value']!r} is not a number") from None
            values.setdefault(entry["row"], {})[entry["where"]] = value
    return values


def corner_figures(values, row, corners, source):
    if row not in values:
        raise PlotError(f"{source}: no row {row}")
    found = {}
    for name in corners:
        if name not in values[row]:
            raise PlotError(f"{source}: row {row} has no figure at {name}")
        found[name] = values[row][name]
    return found


def printed_figure(path, name):
    """The value of one name = value line of a post.log."""
    text = existing(path).read_text()
    lines = [line for line in text.splitlines() if line.strip()]
    matches = [re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\S+)\s*", line) for line in lines]
    found = [match.group(1) for match in matches if match]
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines of {name}, one needed")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"{path}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} = {found[0]}")
    return value


def offset_samples(folder, count=None):
    root = Path(folder) / "offset"
    if not root.is_dir():
        raise PlotError(f"{root}: no such folder")
    numbers = sorted(int(path.name.rsplit("_", 1)[1]) for path in root.glob("tt_sample_*")
                     if path.name.rsplit("_", 1)[1].isdigit())
    if not numbers or numbers != list(range(1, len(numbers) + 1)):
        raise PlotError(f"{root}: the tt_sample_N folders are not numbered 1 to N")
    if count is not None and len(numbers) != count:
        raise PlotError(f"{root}: {len(numbers)} samples, {count} expected")
    return np.array([printed_figure(root / f"tt_sample_{number}" / "post.log", "vos_diff_mv")
                     for number in numbers])


def read_tone(path):
    """One line per ADC sample: time in ns, vinp, vinn, voutp, voutn."""
    path = existing(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 5:
            raise PlotError(f"{path}:{number}: {len(fields)} fields, 5 expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    data = np.array(rows)
    if data.shape[0] < 2:
        raise PlotError(f"{path}: {data.shape[0]} samples")
    spacing = np.diff(data[:, 0]) * 1e-9
    if np.any(np.abs(spacing - 1 / CLOCK_HZ) > 1e-3 / CLOCK_HZ):
        raise PlotError(f"{path}: the samples are not one clock period apart")
    return data


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def new_figure(rows=1, **options):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, **options)
    return figure, axes


def repository_path(path):
    """The path of an input inside the repository, so that no machine path
    reaches a footnote."""
    resolved = Path(path).resolve()
    try:
        return resolved.relative_to(ROOT).as_posix()
    except ValueError:
        raise PlotError(f"{path}: outside the repository") from None


def footnote(runs):
    """Names each run by its command and the repository paths of its inputs,
    given as (command, path) pairs."""
    commands = {}
    for command, path in runs:
        commands.setdefault(command, []).append(repository_path(path))
    return "generated by doc/plots.py from " + "; ".join(
        f"{', '.join(paths)} ({command})" for command, paths in commands.items())


def save(figure, path, runs):
    figure.text(0.995, 0.005, footnote(runs), ha="right", va="bottom", fontsize=FOOTNOTE_SIZE, color="0.4")
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"{path}: {path.stat().st_size // 1024} kB")


# ----------------------------------------------------------------------------
# Frequency response of the model
# ----------------------------------------------------------------------------

def response_frequencies():
    """Log-spaced tones on the 2 kHz grid of the record, with the two marked
    frequencies added."""
    bin_hz = CLOCK_HZ / RESPONSE_SAMPLES
    spaced = np.geomspace(RESPONSE_LOW_HZ, RESPONSE_HIGH_HZ, RESPONSE_POINTS)
    cycles = {int(round(frequency / bin_hz)) for frequency in spaced}
    cycles |= {int(round(frequency / bin_hz)) for frequency in MARKED_HZ}
    return [count * bin_hz for count in sorted(cycles)]


def compile_model(scratch):
    binary = scratch / "model_run.vvp"
    for source in MODEL_SOURCES:
        existing(source)
    includes = ["-I", str(ROOT / "model"), "-I", str(ROOT / "tb")]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + includes + [str(path) for path in MODEL_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def model_gain(binary, parameters, scratch, frequency):
    out = scratch / f"response_{frequency:.0f}.txt"
    arguments = ["vvp", "-n", str(binary), f"+params={parameters}", f"+frequency={frequency:.9g}",
                 f"+amplitude={RESPONSE_AMPLITUDE}", f"+skip={RESPONSE_SKIP}",
                 f"+samples={RESPONSE_SAMPLES}", f"+out={out}"]
    result = subprocess.run(arguments, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"fatal|error", log, re.IGNORECASE):
        raise PlotError(f"the model failed at {frequency:g} Hz: {log.strip()}")
    data = read_tone(out)
    if data.shape[0] != RESPONSE_SAMPLES:
        raise PlotError(f"{out}: {data.shape[0]} samples, {RESPONSE_SAMPLES} expected")
    output = data[:, 3] - data[:, 4]
    source = data[:, 1] - data[:, 2]
    return measure.gain_db(measure.dft(output, frequency, CLOCK_HZ), measure.dft(source, frequency, CLOCK_HZ))


def plot_response(spec, model, out, scratch, jobs, corners, rows, commands):
    parameters = existing(Path(model) / "model" / "tt" / "model_params.txt").resolve()
    values = read_values(spec)
    source = Path(spec) / "values.csv"
    gains = corner_figures(values, "gain_200k", corners, source)
    attenuations = corner_figures(values, "atten_2m", corners, source)

    # model runs
    scratch.mkdir(parents=True, exist_ok=True)
    binary = compile_model(scratch)
    frequencies = response_frequencies()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        curve = list(pool.map(lambda frequency: model_gain(binary, parameters, scratch, frequency), frequencies))
    for marked in MARKED_HZ:
        print(f"model at tt, {marked / 1e3:g} kHz: {curve[frequencies.index(marked)]:.3f} dB")

    figure, axes = new_figure()
    axes.semilogx(frequencies, curve, "-", color="0.2", linewidth=1.2, label="model, tt")
    axes.semilogx(frequencies, curve, ".", color="0.2", markersize=3)
    for name in corners:
        color, marker = CORNER_STYLES.get(name, ("k", "x"))
        axes.plot(MARKED_HZ, [gains[name], -attenuations[name]], marker, color=color,
                  markerfacecolor="none", markersize=6, linestyle="none",
                  label=f"transistors, {name}")

    # limits
    low, high = limit(rows, "gain_200k", "min"), limit(rows, "gain_200k", "max")
    least = limit(rows, "atten_2m", "min")
    axes.errorbar([MARKED_HZ[0]], [(low + high) / 2], yerr=[(high - low) / 2], color="C3", capsize=4,
                  linewidth=1.5, label=f"limits, {low:g} dB to {high:g} dB and {least:g} dB min")
    axes.fill_between([1.6e6, 2.5e6], -least, 5, color="C3", alpha=0.15, linewidth=0)
    axes.plot([1.6e6, 2.5e6], [-least, -least], color="C3", linewidth=1.5)

    # the 200 kHz points and their limits, enlarged
    zoom = axes.inset_axes((0.09, 0.40, 0.30, 0.36))
    zoom.plot(frequencies, curve, "-", color="0.2", linewidth=1.2)
    for name in corners:
        color, marker = CORNER_STYLES.get(name, ("k", "x"))
        zoom.plot(MARKED_HZ[0], gains[name], marker, color=color, markerfacecolor="none", markersize=6)
    zoom.axhspan(low, high, color="C2", alpha=0.15, linewidth=0)
    zoom.axhline(low, color="C3", linewidth=1)
    zoom.axhline(high, color="C3", linewidth=1)
    zoom.set_xlim(170e3, 230e3)
    zoom.set_ylim(low - 0.3, high + 0.3)
    zoom.set_xticks([180e3, 200e3, 220e3], ["180k", "200k", "220k"])
    zoom.tick_params(labelsize=6)
    zoom.grid(True, linewidth=0.3)

    axes.set_xlim(RESPONSE_LOW_HZ * 0.8, CLOCK_HZ / 2)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("gain, dB")
    axes.set_title("Frequency response, sampled output over input", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, out / "datasheet_response.png",
         [(commands["model"], Path(model) / "model" / "tt" / "model_params.txt"), (commands["spec"], source)])


# ----------------------------------------------------------------------------
# Output spectrum of the model at 20 kHz
# ----------------------------------------------------------------------------

def spectrum(data):
    """Windowless spectrum of the coherent record in dBc, and its tone bin."""
    length = data.shape[0]
    source = np.abs(np.fft.rfft(data[:, 1] - data[:, 2]))
    output = np.abs(np.fft.rfft(data[:, 3] - data[:, 4]))
    tone = int(np.argmax(source[1:])) + 1
    if source[tone] < 1e3 * np.delete(source[1:], tone - 1).max():
        raise PlotError("the input tone is not coherent with the record")
    frequencies = np.arange(output.size) * CLOCK_HZ / length
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(output / output[tone])
    return frequencies, level, tone


def plot_spectrum(model, out, commands):
    folders = [Path(model) / "model" / name for name in ("tt", "ss_cold")]
    figure, axes = new_figure()
    marks = {}
    for folder, color, layer in zip(folders, ("C0", "C1"), (3, 2)):
        data = read_tone(folder / "model_tone.txt")
        frequencies, level, tone = spectrum(data)
        distortion = measure.thd_dbc(data[:, 3] - data[:, 4], frequencies[tone], CLOCK_HZ, HARMONICS)
        axes.semilogx(frequencies[1:], level[1:], color=color, linewidth=0.6, alpha=0.85, zorder=layer,
                      label=f"{folder.name}, THD {distortion:.1f} dBc")
        harmonic_bins = [order * tone for order in HARMONICS]
        axes.plot(frequencies[harmonic_bins], level[harmonic_bins], "o", color=color,
                  markerfacecolor="none", markersize=5, zorder=4)
        for order, index in zip(HARMONICS, harmonic_bins):
            point = (frequencies[index], level[index])
            if order not in marks or point[1] > marks[order][1]:
                marks[order] = point
    for order, point in marks.items():
        axes.annotate(str(order), point, textcoords="offset points", xytext=(0, 6), ha="center", fontsize=7)
    axes.set_xlim(frequencies[1], CLOCK_HZ / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("differential output, dBc")
    axes.set_title(f"Model output spectrum, {frequencies[tone] / 1e3:.1f} kHz, 1.2 Vpp differential, "
                   f"harmonics 2 to 5 circled", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, out / "datasheet_spectrum.png",
         [(commands["model"], folder / "model_tone.txt") for folder in folders])


# ----------------------------------------------------------------------------
# Settling of int1 after the p2 edge
# ----------------------------------------------------------------------------

def plot_settling(spec, out, corners, rows, commands):
    folder = Path(spec) / "settling" / "tt"
    path = existing(folder / "settling.txt")

    # post.py finds the held edge at the corner's supply, which it reads
    # from the environment as in a sign-off run
    if "tt" not in corners or "vdd" not in corners["tt"]:
        raise PlotError(f"{LIMITS}: no tt corner with a vdd")
    os.environ["SIGNOFF_VDD"] = str(corners["tt"]["vdd"])
    table = measure.read_table(path)
    start, stop, running = post.held_phase(table, "v(xdut.p2)")
    window = post.phase_window(table, running, "v(xdut.p2)")
    ceiling = limit(rows, "settling_int1", "max")

    figure, (swing, error) = new_figure(2, sharex=True, gridspec_kw={"height_ratios": (1, 1.4)})
    time = (table.time - start) * 1e9
    shown = (time > -5) & (time < 60)
    for column, color, label in (("v(xdut.v1p)", "C0", "v1p"), ("v(xdut.v1n)", "C1", "v1n")):
        settled, final = measure.settling_time(table.time, table[column], start, window, stop,
                                               post.TOLERANCE, ceiling * 1e-9)
        swing.plot(time[shown], table[column][shown], color=color, linewidth=1, label=label)
        error.plot(time[shown], (table[column][shown] - final) * 1e3, color=color, linewidth=1,
                   label=f"{label}, settled in {settled * 1e9:.1f} ns")
        error.axvline(settled * 1e9, color=color, linestyle=":", linewidth=1)
    band = post.TOLERANCE * 1e3
    error.axhspan(-band, band, color="C2", alpha=0.15, linewidth=0, label=f"{band:g} mV band")
    for axes in (swing, error):
        axes.axvline(ceiling, color="C3", linewidth=1.5)
        axes.grid(True, linewidth=0.3)
    error.text(ceiling + 0.5, -3.5, f"{ceiling:g} ns limit", color="C3", fontsize=7)
    error.set_ylim(-4, 4)
    error.set_xlim(-5, 60)
    error.set_xlabel("time from the p2 edge, ns")
    error.set_ylabel("from settled value, mV")
    swing.set_ylabel("int1 output, V")
    swing.set_title("int1 settling after the p2 edge, tt, extracted int1", fontsize=10)
    swing.legend(loc="right", fontsize=7)
    error.legend(loc="upper right", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, out / "datasheet_settling.png", [(commands["spec"], path)])


# ----------------------------------------------------------------------------
# Offset histogram
# ----------------------------------------------------------------------------

def plot_offset(spec, offset, out, rows, commands):
    ceiling = limit(rows, "offset", "max")
    runs = []
    if offset is not None:
        runs.append((Path(offset), offset_samples(offset), "0.6", True, commands["offset"]))
    runs.append((Path(spec), offset_samples(spec, int(limit(rows, "offset", "samples"))), "C0", False,
                 commands["spec"]))

    figure, axes = new_figure()
    everything = np.concatenate([samples for _, samples, *_ in runs])
    edges = np.arange(math.floor(min(everything.min(), -3 * ceiling)),
                      math.ceil(max(everything.max(), 3 * ceiling)) + 1, 1.0)
    for folder, samples, color, filled, _ in runs:
        label = (f"{samples.size} samples, sigma {np.std(samples, ddof=1):.2f} mV, "
                 f"mean {np.mean(samples):.2f} mV")
        axes.hist(samples, bins=edges, color=color, histtype="stepfilled" if filled else "step",
                  alpha=0.6 if filled else 1, linewidth=1.5, label=label)

    # a normal curve at the limit, scaled to the largest run
    largest = max(samples.size for _, samples, *_ in runs)
    curve = np.linspace(edges[0], edges[-1], 300)
    density = np.exp(-0.5 * (curve / ceiling) ** 2) / (ceiling * math.sqrt(2 * math.pi))
    axes.plot(curve, largest * density, "--", color="C3", linewidth=1.2,
              label=f"limit, sigma {ceiling:g} mV, {largest} samples")

    axes.set_xlabel("output differential offset, mV")
    axes.set_ylabel("samples")
    axes.set_title("Output offset over mismatch samples, tt, extracted int1", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, out / "datasheet_offset.png", [(command, folder / "offset") for folder, *_, command in runs])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Generate the datasheet's figures.")
    parser.add_argument("--spec", required=True, help="spec folder of the whole-filter sign-off")
    parser.add_argument("--model", required=True, help="spec folder holding model/CORNER run folders")
    parser.add_argument("--offset", help="spec folder of a 100-sample offset run")
    parser.add_argument("--spec-command", default="signoff run signoff/filter.toml",
                        help="the command that made the --spec folder, for the footnotes")
    parser.add_argument("--model-command", default="signoff run signoff/filter.toml",
                        help="the command that made the --model folder")
    parser.add_argument("--offset-command", default="make offset100",
                        help="the command that made the --offset folder")
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    parser.add_argument("--scratch", default=str(ROOT / "build" / "datasheet"),
                        help="folder for the model's runs")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="model runs at a time")
    arguments = parser.parse_args()

    out = Path(arguments.out)
    if not out.is_dir():
        raise PlotError(f"{out}: no such folder")
    corners, rows = read_limits()
    commands = {"spec": arguments.spec_command, "model": arguments.model_command,
                "offset": arguments.offset_command}

    plot_response(arguments.spec, arguments.model, out, Path(arguments.scratch), arguments.jobs,
                  list(corners), rows, commands)
    plot_spectrum(arguments.model, out, commands)
    plot_settling(arguments.spec, out, corners, rows, commands)
    plot_offset(arguments.spec, arguments.offset, out, rows, commands)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, measure.MeasureError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        sys.exit(1)
