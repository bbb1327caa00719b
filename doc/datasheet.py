#!/usr/bin/env python3
"""Datasheet of Ragsum from the last signoff reports in build/signoff."""

import argparse
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ragsum import report, waves  # noqa: E402
from ragsum.report import ReportError, format_value  # noqa: E402

GENERATOR = "doc/datasheet.py"
FIGURE_SIZE = (6.0, 4.0)
DPI = 100
BAND_HZ = 39e3
SINE_DBFS = -6.0

DESCRIPTION = """\
Ragsum is a hard macro that digitises the inductor-current sense voltage of
3.3 V power-management chips. It is a fully differential second-order
switched-capacitor delta-sigma modulator on IHP SG13G2, built from sg13_hv
devices. The clock is 5 MHz and the oversampling ratio 64, which gives a
39 kHz band with a target of 70 dB SNDR. Full scale is ±1.0 V differential
against the 1.0 V between VREFP and VREFN. A 5-bit offset trim is set in
production. The bitstream DOUT passes through a level shifter into the 1.2 V
domain (DVDD), where a sinc3 decimator by 64 turns it into 19-bit words at
78.125 kHz.

The loop is a chain of two delaying integrators with a local resonator. The
first integrator's amplifier (ota1) is a folded-cascode OTA. Its
continuous-time common-mode feedback senses the outputs through
rppd-degenerated NMOS pairs, which stay linear over the 2 Vpp output swing
without loading the outputs. The second integrator uses the same topology at
lower current, and the comparator is a StrongARM latch followed by an SR
latch. The trim DAC steers (2c + 1) units of about 0.25 uA into the sinks of
ota1 for code c. The unit comes from trim_ref, a replica of ota1's input
pair with 2/27 of the reference across its gates, so it follows ota1's
transconductance and the step at the input is a fixed fraction of the
reference, about 0.71 mV at every corner.

With CHOP high, ota1 is chopped at half the clock rate by switches at its
inputs and outputs, which moves its flicker noise and offset out of the
band. The chopper changes state at the end of each integration phase, and
the reversal of the OTA's outputs settles in the hold phase that follows.
The trim current enters ota1 inside the chopper, so the trim acts with CHOP
low only. With CHOP high the transfer at tt has a gain error of -0.20% and
an offset of -86 uV at the input, from transistor runs at plus and minus a
quarter of full scale (make chopped_gain, design run at 437eb14 with the
first network of the fourth chopped-offset attempt). The gain error is the
resonator's, g times the mean of V2, which follows the input, and is the
same with CHOP low, where the trim takes out the offset.

With PD high the macro is powered down. The bias block clamps its gate line
to VSS and holds every reference current of the OTAs and the trim DAC at
VDD, so both OTAs, trim_ref and the trim DAC carry no current. The divider
of trim_ref still takes about 3.6 uA from VREFP into VREFN. The clock is stopped at
its first gate with phase 2 held, where the comparator rests in reset, and
DOUT is held low. CLK may keep running. The integrating capacitors keep
their charge only as long as leakage allows, and the loop starts again from
whatever state they hold when PD falls. The source that feeds IBIAS must be
switched off with PD, because the clamp sinks whatever it delivers.
"""

BLOCKS = {
    "ota1": "The first OTA with its common-mode feedback and bias mirrors",
    "ota2": "The second OTA with its common-mode feedback and bias mirrors",
    "comparator": "The StrongARM comparator with its SR latch",
    "int1_network": "The first integrator's sampling, DAC and chopper switches with Cs1, Cd1 and Ci1 of both sides",
    "int2_network": "The second integrator's sampling and DAC switches with Cs2, Cd2 and Ci2 of both sides, and the "
                    "resonator's Cg with its switches",
    "dac_logic": "The DAC logic, which gates phase 2 with D and its complement and drives DP, DPB, DN and DNB",
    "out_buffer": "The output buffer, which drives DOUT into 2 pF and holds it low in power-down",
    "level_down": "The level shifter from DOUT into the DVDD domain",
    "bias": "The bias block with the mirrors of IBIAS for ota1, ota2 and the trim DAC",
    "trim_dac": "The trim DAC with its unit array, steering switches and code inverters",
    "trim_ref": "The trim unit reference, a replica of ota1's input pair with its gate divider and mirror load",
    "clock_gen": "The clock generator, which gives the non-overlapping phases with their early copies and complements and the chopper phases",
}

PINS = [
    ("VDD, VSS", "supply", "3.0 to 3.6 V"),
    ("VINP, VINN", "input", "differential input, ±1.0 V full scale around VCM"),
    ("VREFP, VREFN", "input", "reference, 2.15 V and 1.15 V, with about 3.6 uA DC from VREFP into VREFN"),
    ("VCM", "input", "common mode, 1.65 V"),
    ("IBIAS", "input", "bias current, 10 uA into the pin"),
    ("CLK", "input", "5 MHz clock, 0 to VDD"),
    ("T0 to T4", "input", "trim code, two's complement with T4 as the sign, 0 to VDD"),
    ("CHOP", "input", "chopper of the first OTA, high to chop, 0 to VDD, sampled at the end of each phase 2"),
    ("PD", "input", "power-down, high to power down, 0 to VDD, low in normal operation"),
    ("DOUT", "output", "bitstream, drives 2 pF"),
    ("DVDD", "supply", "1.08 to 1.32 V, level shifter output and decimator"),
    ("CLK of the decimator", "input", "the 5 MHz clock at DVDD level"),
    ("RST_N", "input", "decimator reset, active low, DVDD domain"),
    ("DATA[18:0]", "output", "decimated word, two's complement, DVDD domain"),
    ("VALID", "output", "high for one clock when DATA takes a new word"),
]

CONDITIONS = [
    ("Supply VDD", "3.0", "3.3", "3.6", "V"),
    ("Temperature", "-40", "27", "125", "C"),
    ("Decimator supply DVDD", "1.08", "1.2", "1.32", "V"),
    ("IBIAS, into the pin", "", "10", "", "uA"),
    ("VREFP", "", "2.15", "", "V"),
    ("VREFN", "", "1.15", "", "V"),
    ("VCM", "", "1.65", "", "V"),
    ("CLK frequency", "", "5", "", "MHz"),
    ("Differential input, where the SNDR row is shown (-6 dBFS)", "-0.5", "", "0.5", "V"),
    ("DOUT load", "", "", "2", "pF"),
]

SOURCES = """\
The testbenches feed VINP and VINN through 1 kΩ each, VREFP and VREFN through
200 Ω, VCM through 1 kΩ and CLK through 100 Ω with 2 ns edges. IBIAS comes
from a current source with 10 MΩ in parallel. In the benches that measure
the VDD pin (the modulator, start-up and power-down benches) that source
hangs from a supply of its own, as a bias block on the chip would, and it
is switched off with PD. The start-up figure holds VCM, the references,
IBIAS and the inputs at their full values while VDD ramps. CHOP and PD are
driven from sources like the trim pins. The power-down rows run at 125 C
with the process of the tt, slow and fast corners at 3.0 V and at 3.6 V.
DVDD supplies the output stage of the level shifter and the decimator.
"""


MODEL_NOTE = """\
The SNDR rows of the model are the mean noise and distortion power of 8
records of 2^16 cycles with noise seeds 1 to 8, against the signal. The
model fits its noise to .noise runs of each OTA, because ngspice's devices
are silent in transient, so the SNDR is an estimate. The chopped SNDR runs
with trim code +15, which puts the largest offset that the trim DAC can add
inside the chopper. The trajectory rows replay the modulator's own
transistor run through the model one cycle at a time.
"""


# benches that simulate no corner: the level they run at and their corner column
LOGIC_LEVELS = {
    "decimator": ("RTL in Verilator, around the model", "no analog corner"),
    "decimator_reset": ("RTL in Icarus", "no analog corner"),
    "decimator_flow": ("routed layout, OpenROAD", "slow and fast of the 1.2 V library, 5% derate"),
}


class Missing(Exception):
    pass


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        lines.append("| " + " | ".join(str(cell).replace("|", "/") for cell in row) + " |")
    return "\n".join(lines)


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise ReportError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def commit_text(output):
    commit = git("rev-parse", "--short", "HEAD").strip()
    exclude = f":(exclude){output.relative_to(ROOT)}" if output.is_relative_to(ROOT) else ":(exclude)doc/datasheet"
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", exclude).strip()
    return f"{commit} with uncommitted changes" if changed else commit


def changed_inputs(run):
    """Committed files that the run read and that differ in this tree."""
    tracked = set(git("ls-files").split())
    compared, changed = 0, []
    for path, digest in sorted(run.inputs.items()):
        if path not in tracked:
            continue
        compared += 1
        local = ROOT / path
        if not local.is_file() or hashlib.sha256(local.read_bytes()).hexdigest() != digest:
            changed.append(path)
    return compared, changed


def save(figure, path, source):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Comment": f"generated by {GENERATOR} from {source}"})
    plt.close(figure)


def relative(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_absolute() and path.is_relative_to(ROOT) else path


def plot_spectrum(folder, path):
    source = folder / "spectrum.txt"
    data = report.read_columns(source, ["frequency_hz", "power_dbfs"])
    keep = data["frequency_hz"] > 0
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.semilogx(data["frequency_hz"][keep], data["power_dbfs"][keep], linewidth=0.7)
    axes.axvline(BAND_HZ, color="gray", linestyle="--", linewidth=0.8, label="39 kHz band edge")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title("Model output spectrum, -6 dBFS sine, tt")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower right")
    save(figure, path, relative(source))
    return [source]


def plot_sndr_sweep(folder, path, limit):
    source = folder / "sndr_sweep.txt"
    data = report.read_columns(source, ["level_dbfs", "sndr_db"])
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(data["level_dbfs"], data["sndr_db"], marker="o", markersize=3)
    if limit is not None:
        axes.axhline(limit, color="red", linestyle="--", linewidth=0.8, label=f"{limit:g} dB at {SINE_DBFS:g} dBFS")
        axes.axvline(SINE_DBFS, color="gray", linestyle=":", linewidth=0.8)
        axes.legend(loc="upper left")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 39 kHz (dB)")
    axes.set_title("Model SNDR against input level, tt")
    axes.grid(True, alpha=0.3)
    save(figure, path, relative(source))
    return [source]


def overload_text(source, limit):
    """What the model's SNDR sweep at tt says about inputs toward full scale, as a sentence."""
    data = report.read_columns(source, ["level_dbfs", "sndr_db"])
    levels, sndr = list(data["level_dbfs"]), list(data["sndr_db"])
    if 0.0 not in levels:
        raise ReportError(f"{relative(source)}: no point at 0 dBFS")
    at_full = sndr[levels.index(0.0)]
    below = [(level, value) for level, value in zip(levels, sndr) if level < 0.0]
    if not below:
        raise ReportError(f"{relative(source)}: no point below 0 dBFS")
    level, value = max(below)
    verdict = "fails" if limit is not None and at_full < limit else "meets"
    against = f" the {limit:g} dB of the SNDR row" if limit is not None else " no limit"
    return (f"Full scale is ±1.0 V differential around VCM, but the one-bit second-order loop overloads toward "
            f"it, so the input range is given as the range where the SNDR row is shown. In the run that made "
            f"this datasheet the model at tt reads {value:.1f} dB at {level:g} dBFS and {at_full:.1f} dB at "
            f"0 dBFS, which {verdict}{against} (`{relative(source)}`, plotted under Plots).")


def plot_noise(spec_folder, path, corners):
    sources = [spec_folder / "ota1_noise" / corner / "noise_density.txt" for corner in corners]
    curves = []
    for corner, source in zip(corners, sources):
        try:
            data = waves.read_wrdata(source, ["density"])
        except waves.WaveError as error:
            raise ReportError(str(error)) from None
        if data["time"][0] <= 0 or (data["density"] <= 0).any():
            raise ReportError(f"{source}: frequency or density not positive")
        curves.append((corner, data["time"], data["density"] * 1e9))
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, frequency, density in curves:
        axes.loglog(frequency, density, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.FormatStrFormatter("%g"))
    axes.tick_params(axis="y", which="minor", labelsize=7)
    axes.set_ylabel("input-referred noise (nV/√Hz)")
    axes.set_title("ota1 input-referred noise density, .noise estimate")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, path, ", ".join(str(relative(s)) for s in sources))
    return sources


def plot_phase_margins(config, values, path, source):
    rows = [row for row in config.rows if row.bench.endswith("_stability")]
    if not rows:
        raise ReportError(f"{config.name}: no phase margin rows")
    corners = [corner["name"] for corner in config.corners]
    margins = {}
    for row in rows:
        entries = {entry.where: entry.value for entry in values.get(row.name, [])}
        absent = [corner for corner in corners if corner not in entries]
        if absent:
            raise ReportError(f"{source}: {row.name} has no value at {', '.join(absent)}")
        margins[row.name] = [entries[corner] for corner in corners]

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    width = 0.8 / len(corners)
    for index, corner in enumerate(corners):
        positions = [slot + (index - (len(corners) - 1) / 2) * width for slot in range(len(rows))]
        axes.bar(positions, [margins[row.name][index] for row in rows], width, label=corner)
    limits = {row.minimum for row in rows if row.minimum is not None}
    for limit in limits:
        axes.axhline(limit, color="red", linestyle="--", linewidth=0.8)
    labels = [row.name.replace("_pm_", "\n").replace("_hold", " hold").replace("_", " ") for row in rows]
    labels = [label if label.endswith("hold") else f"{label} int" for label in labels]
    axes.set_xticks(range(len(rows)), labels, fontsize=7)
    axes.set_ylabel("phase margin (deg)")
    axes.set_title("Phase margin by corner, integration and hold phases")
    axes.set_ylim(0, max(max(v) for v in margins.values()) * 1.25)
    axes.legend(ncol=len(corners), fontsize=7, loc="upper left")
    save(figure, path, relative(source))
    return [source]


def trim_samples(spec_folder, values, bench, trimmed_row):
    """Untrimmed offset from each sample's command.log and trimmed magnitude from values.csv."""
    entries = values.get(trimmed_row, [])
    if not entries:
        raise ReportError(f"values.csv has no {trimmed_row} row")
    samples = []
    for entry in entries:
        log = report.run_folder(spec_folder, bench, entry.where) / "command.log"
        figures = report.read_log_figures(log)
        if "offset_untrimmed_mv" not in figures:
            raise ReportError(f"{log}: no offset_untrimmed_mv")
        number = re.search(r"sample (\d+)", entry.where)
        if not number:
            raise ReportError(f"values.csv: {trimmed_row} at {entry.where!r} names no sample")
        samples.append((int(number.group(1)), figures["offset_untrimmed_mv"], entry.value))
    return sorted(samples)


def plot_trim(samples, path, limit, source):
    numbers = [number for number, _, _ in samples]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    upper.plot(numbers, [untrimmed for _, untrimmed, _ in samples], "o", markersize=4)
    upper.axhline(0, color="gray", linewidth=0.6)
    upper.set_ylabel("before trim (mV)")
    upper.set_title(f"Input offset of {len(samples)} mismatch samples at tt")
    lower.plot(numbers, [trimmed for _, _, trimmed in samples], "s", markersize=4, color="tab:green")
    if limit is not None:
        lower.axhline(limit, color="red", linestyle="--", linewidth=0.8)
        lower.set_ylim(0, limit * 1.2)
    lower.set_ylabel("|after trim| (mV)")
    lower.set_xlabel("sample")
    lower.set_xticks(list(numbers))
    lower.tick_params(axis="x", labelsize=7)
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    save(figure, path, source)


def plots(args, config, values, spec_folder, output):
    """Draw every plot that its files allow, and say why the others are missing."""
    rows = {row.name: row for row in config.rows}
    model_folder = spec_folder / "model" / "tt"
    results = []

    def attempt(title, name, caption, draw):
        path = output / name
        try:
            sources = draw(path)
        except ReportError as error:
            if path.exists():
                path.unlink()
            message = str(error).replace(f"{ROOT}/", "")
            results.append((title, None, f"This plot is missing, because its input failed (`{message}`).", message))
            return
        listed = ", ".join(f"`{relative(s)}`" for s in sources)
        results.append((title, name, f"{caption} Drawn from {listed} of the {config.name} run.", None))

    attempt("Model output spectrum", "spectrum.png",
            "Output spectrum of the real-number model with a -6 dBFS sine at tt.",
            lambda path: plot_spectrum(model_folder, path))
    attempt("SNDR against input level", "sndr_sweep.png",
            "SNDR in 39 kHz of the real-number model at tt.",
            lambda path: plot_sndr_sweep(model_folder, path, rows["sndr"].minimum if "sndr" in rows else None))

    noise = {entry.where: entry.value for entry in values.get("ota1_noise", [])}
    integrated = ", ".join(f"{noise[c]:.1f} uV at {c}" for c in args.noise_corners if c in noise)
    attempt("ota1 noise density", "ota1_noise.png",
            f"Input-referred noise density of ota1 from .noise, at {' and '.join(args.noise_corners)}. "
            f"From 100 Hz to 39 kHz it integrates to {integrated or 'no reported value'}.",
            lambda path: plot_noise(spec_folder, path, args.noise_corners))

    csv_path = spec_folder / "values.csv"
    attempt("Phase margins", "phase_margins.png",
            "Phase margins of the differential and common-mode loops of ota1 and ota2 at every corner. "
            "The dashed line is the limit.",
            lambda path: plot_phase_margins(config, values, path, csv_path))

    def draw_trim(path):
        samples = trim_samples(spec_folder, values, "trim", "offset_trimmed")
        limit = rows["offset_trimmed"].maximum if "offset_trimmed" in rows else None
        plot_trim(samples, path, limit, f"{relative(spec_folder / 'trim')}/*/command.log and {relative(csv_path)}")
        return [spec_folder / "trim" / "*" / "command.log", csv_path]
    attempt("Offset trim", "trim_offset.png",
            "Input offset before trim (signed, mean of codes 0 and -1) and after the production trim search "
            "(magnitude) for every mismatch sample. The dashed line is the limit.",
            draw_trim)
    return results


def layout_section(layout_config, layout_run):
    lines = []
    checks = layout_run.checks
    rows = []
    for check in ("drc", "lvs", "pex"):
        if check not in checks:
            raise ReportError(f"{layout_run.name}: the report has no {check} check")
        for item in checks[check].get("items", []):
            rows.append([check.upper() if check != "pex" else "Extraction", item["status"], item.get("text", "")])
    for cell in layout_config.drawn:
        area = layout_run.figures.get(f"{cell}.area_um2")
        if area is None:
            raise ReportError(f"{layout_run.name}: the report has no {cell}.area_um2")
        rows.append([f"Area of {cell}", "reported", f"{format_value(area)} um²"])
    lines.append(table(["Check", "Status", "Result"], rows))
    return "\n".join(lines)


def fault_rows(runs):
    rows = []
    for run in runs:
        for item in run.checks.get("faults", {}).get("items", []):
            rows.append([item["name"], run.name, "caught" if item["status"] == "pass" else item["status"],
                         item.get("text", "")])
    return rows


def corner_rows(config):
    rows = []
    for corner in config.corners:
        passives = corner.get("res", "typical")
        dvdd = corner.get("params", {}).get("dvdd", "")
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:.1f}", f"{corner['temp']:g}", passives, dvdd])
    return rows


def build(args):
    build_folder = ROOT / args.build
    output = ROOT / args.output
    pictures = ROOT / args.pictures
    config = report.load_config(ROOT / args.config)
    pending = report.read_pending(ROOT / args.pending)

    spec_folder = build_folder / config.name / "spec"
    run = report.read_report(build_folder / config.name / "report.json")
    values = report.read_values(spec_folder / "values.csv")
    results = report.result_rows(config, run, values, spec_folder, pending, LOGIC_LEVELS)

    # each drawn block's own configuration
    layouts = []
    for path in args.layout_config:
        layout_config = report.load_config(ROOT / path)
        layout_spec = build_folder / layout_config.name / "spec"
        layout_run = report.read_report(build_folder / layout_config.name / "report.json")
        layout_values = report.read_values(layout_spec / "values.csv")
        results += report.result_rows(layout_config, layout_run, layout_values, layout_spec, pending, LOGIC_LEVELS)
        layouts.append((path, layout_config, layout_run))
    commit = commit_text(output)
    compared, changed = changed_inputs(run)

    output.mkdir(parents=True, exist_ok=True)
    drawn = plots(args, config, values, spec_folder, output)

    text = ["# Ragsum", "", DESCRIPTION.strip(), "", "## Pins", "", table(["Pin", "Direction", "Use"], PINS), ""]
    text += ["## Operating conditions", "", table(["Parameter", "Min", "Typical", "Max", "Unit"], CONDITIONS), ""]
    rows = {row.name: row for row in config.rows}
    sweep = spec_folder / "model" / "tt" / "sndr_sweep.txt"
    try:
        text += [overload_text(sweep, rows["sndr"].minimum if "sndr" in rows else None), ""]
    except ReportError as error:
        text += [f"The input range's note is missing, because its input failed (`{error}`).", ""]
        overload_error = str(error)
    else:
        overload_error = None
    text += ["The signoff runs use the corners below. Rows that the specification gives at the typical corner "
             "alone, and the mismatch samples, run at tt.", ""]
    text += [table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors", "DVDD (V)"],
                   corner_rows(config)), ""]
    text += [SOURCES.strip(), ""]

    text += ["## Performance", ""]
    runs = [f"`signoff run {args.config}` (last line {run.verdict_line})"]
    runs += [f"`signoff run {path}` (last line {layout_run.verdict_line})" for path, _, layout_run in layouts]
    provenance = (
        f"The figures are read from the last reports in {relative(build_folder)}, those of "
        f"{', '.join(runs[:-1])} and {runs[-1]}. This page and its plots were written by `make datasheet` "
        f"({GENERATOR}) at commit {commit}."
    )
    if not compared:
        provenance += f" The {config.name} report lists no committed input file to compare with this tree."
    elif changed:
        provenance += (f" Of the {compared} committed files that the {config.name} run read, these differ in this "
                       f"tree: {', '.join(changed)}.")
    else:
        provenance += f" The {compared} committed files that the {config.name} run read are unchanged in this tree."
    text += [provenance, ""]
    names = [f"{config.name} is {relative(ROOT / args.config)}"]
    names += [f"{layout_config.name} is {relative(ROOT / path)}" for path, layout_config, _ in layouts]
    text += ["Where a row runs at several corners or samples, the worst value is given with the number of values, "
             "or the lowest and the highest where the row has no limit. "
             f"The Run column gives the configuration ({', '.join(names)}) and the bench.", ""]
    if any("(report: schematic)" in row[4] for row in results):
        text += ["A bench marked extracted simulated the blocks it names from their extracted layouts (Magic, "
                 "capacitance only, parallel fingers merged by `make layout`) and every other block from its "
                 "schematic with estimated wire loads, as the cell lists of its run folders show. The "
                 f"{config.name} report marks these rows as met on the schematic, so both are given.", ""]
    text += [table(["Row", "Limit", "Value", "Corner", "Netlist", "Status", "Run"], results), ""]
    text += [MODEL_NOTE.strip(), ""]

    own = [(key, reason) for key, reason in pending if ":" not in key]
    if own:
        text += ["## Open items", "", "These parts of the design are listed in signoff/pending and are not built "
                 "or not met yet.", "", table(["Item", "State"], own), ""]

    missing = [overload_error] if overload_error else []
    for path, layout_config, layout_run in layouts:
        for cell in layout_config.drawn:
            text += [f"## {cell} layout", "",
                     f"{BLOCKS.get(cell, f'The block {cell}')} is drawn. {relative(ROOT / path)} checks it alone "
                     "against the PDK's DRC deck and netgen LVS.", ""]
        text += [layout_section(layout_config, layout_run), ""]
        for cell in layout_config.drawn:
            picture = pictures / f"{cell}_layout.png"
            if picture.is_file():
                text += [f"![{cell} layout]({os.path.relpath(picture, output)})", "",
                         f"The picture is {relative(picture)}, written by `make picture` from the drawn layout.", ""]
            else:
                text += [f"The layout picture {relative(picture)} is missing. `make picture` writes it.", ""]
                missing.append(f"{relative(picture)}: missing")

    faults = fault_rows([run] + [layout_run for _, _, layout_run in layouts])
    if faults:
        text += ["## Planted faults", "", "Each fault is a deliberate slip planted in a copy of the project, which "
                 "the run must catch.", "", table(["Fault", "Run", "Result", "Report"], faults), ""]

    text += ["## Plots", ""]
    for title, name, caption, error in drawn:
        text += [f"### {title}", ""]
        if name:
            text += [f"![{title}]({name})", ""]
        else:
            missing.append(error)
        text += [caption, ""]

    document = output / "datasheet.md"
    document.write_text("\n".join(text).rstrip() + "\n")
    print(f"datasheet: wrote {relative(document)} from {relative(build_folder)} ({run.verdict_line})")
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ragsum datasheet from the last signoff reports")
    parser.add_argument("--build", default="build/signoff")
    parser.add_argument("--output", default="doc/datasheet")
    parser.add_argument("--config", default="signoff/ragsum.toml")
    parser.add_argument("--layout-config", nargs="+", default=["signoff/ota1.toml", "signoff/ota2.toml",
                                                                "signoff/comparator.toml",
                                                                "signoff/int1_network.toml",
                                                                "signoff/int2_network.toml",
                                                                "signoff/dac_logic.toml",
                                                                "signoff/out_buffer.toml",
                                                                "signoff/level_down.toml",
                                                                "signoff/bias.toml", "signoff/trim_dac.toml", "signoff/trim_ref.toml",
                                                                "signoff/clock_gen.toml"])
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--pictures", default="doc")
    parser.add_argument("--noise-corners", nargs="+", default=["tt", "slow"])
    args = parser.parse_args(argv)

    try:
        missing = build(args)
    except (ReportError, waves.WaveError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for error in missing:
        print(f"datasheet: {error}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
