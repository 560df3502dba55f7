#!/usr/bin/env python3
"""Datasheet curves of BITRA from the run folders of signoff sim."""

import argparse
import math
import os
import re
import sys
import tempfile

GENERATOR = "scripts/plot_curves.py"
CODES = 16
WIDTH_PX = 800
HEIGHT_PX = 500
DPI = 100

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
META = re.compile(r"^#\s*([a-z_]+):\s*(\S.*?)\s*$")


class TableError(Exception):
    pass


# Tables
# The same reader takes wrdata output (a header of vector names, a complex
# vector named twice in adjacent columns) and the benches' own tables, whose
# leading comments may carry "# key: value" lines.

def read_table(path):
    if not os.path.isfile(path):
        raise TableError(f"no file {path}")
    with open(path, encoding="ascii", errors="strict") as handle:
        try:
            lines = handle.read().splitlines()
        except UnicodeDecodeError as error:
            raise TableError(f"{path} is not plain text: {error}") from None

    meta = {}
    header = None
    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            if header is not None:
                raise TableError(f"{path} line {number}: comment after the header")
            match = META.match(text)
            if match:
                if match.group(1) in meta:
                    raise TableError(f"{path} line {number}: {match.group(1)} given twice")
                meta[match.group(1)] = match.group(2)
            continue
        fields = text.split()
        if header is None:
            if NUMBER.match(fields[0]):
                raise TableError(f"{path} line {number}: numbers where the header should be")
            header = fields
            continue
        rows.append((number, fields))

    if header is None:
        raise TableError(f"{path} is empty")
    names = column_names(path, header)
    if not rows:
        raise TableError(f"{path} has a header and no data")

    columns = {name: [] for name in names}
    for number, fields in rows:
        if len(fields) != len(names):
            raise TableError(f"{path} line {number} has {len(fields)} fields, the header names {len(names)}")
        for name, field in zip(names, fields):
            if not NUMBER.match(field):
                raise TableError(f"{path} line {number}, {name}: \"{field}\" is not a number")
            value = float(field)
            if not math.isfinite(value):
                raise TableError(f"{path} line {number}, {name}: {field} is not finite")
            columns[name].append(value)
    return {"path": path, "meta": meta, "names": names, "columns": columns}


def column_names(path, header):
    names = []
    index = 0
    while index < len(header):
        name = header[index]
        run = 1
        while index + run < len(header) and header[index + run] == name:
            run += 1
        if run == 1:
            names.append(name)
        elif run == 2:
            names.extend([name + ".re", name + ".im"])
        else:
            raise TableError(f"{path} names {name} in {run} adjacent columns")
        index += run
    if len(set(names)) != len(names):
        raise TableError(f"{path} names a column twice")
    return names


def column(table, name):
    if name not in table["columns"]:
        raise TableError(f"no column {name} in {table['path']} (has {', '.join(table['names'])})")
    return table["columns"][name]


def rising(table, name):
    values = column(table, name)
    for index in range(1, len(values)):
        if values[index] <= values[index - 1]:
            raise TableError(f"{table['path']}: {name} does not rise at row {index + 1}")
    return values


def meta(table, key):
    if key not in table["meta"]:
        raise TableError(f"{table['path']} does not give its {key}")
    return table["meta"][key]


# Run folders
# signoff sim leaves each run in OUT/spec/BENCH/CORNER with the cells it
# simulated in cells.spice, so the bench, the corner and the netlist are read
# from there rather than taken on trust.

def run_facts(folder):
    folder = os.path.normpath(folder)
    corner = os.path.basename(folder)
    bench = os.path.basename(os.path.dirname(folder))
    cells = os.path.join(folder, "cells.spice")
    if not os.path.isfile(cells):
        raise TableError(f"no cells.spice in {folder}, so the netlist of the run is unknown")
    with open(cells, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    if not re.search(r"^\*\s*bitra_core, extracted\b", text, re.MULTILINE):
        raise TableError(f"{cells} does not hold the extracted bitra_core")
    netlist = "extracted layout"
    routed = os.path.join(folder, "routed.spice")
    if os.path.isfile(routed):
        with open(routed, encoding="ascii", errors="replace") as handle:
            if re.search(r"^Lroute_\d+ ", handle.read(), re.MULTILINE):
                netlist = "extracted layout with routes"
    return {"bench": bench, "corner": corner, "netlist": netlist}


def check_table_run(table, facts):
    for key in ("bench", "corner"):
        if meta(table, key) != facts[key]:
            raise TableError(f"{table['path']} gives {key} {meta(table, key)}, its folder {facts[key]}")


def db(re_part, im_part):
    magnitude = math.hypot(re_part, im_part)
    if magnitude == 0:
        raise TableError("S21 of zero has no level in dB")
    return 20.0 * math.log10(magnitude)


# Data of each plot, read in full before anything is drawn

def s21_data(folder):
    facts = run_facts(folder)
    curves = []
    for code in range(CODES):
        table = read_table(os.path.join(folder, f"sparam_0_{code}.data"))
        freqs = [hertz / 1e9 for hertz in rising(table, "frequency")]
        levels = [db(a, b) for a, b in zip(column(table, "s_2_1.re"), column(table, "s_2_1.im"))]
        if freqs[0] > 1.0 + 1e-9 or freqs[-1] < 110.0 - 1e-9:
            raise TableError(f"{table['path']} spans {freqs[0]} to {freqs[-1]} GHz, not 1 to 110 GHz")
        curves.append((code, freqs, levels))
    return facts, curves


def noise_data(folder):
    facts = run_facts(folder)
    table = read_table(os.path.join(folder, "noise_curve.txt"))
    check_table_run(table, facts)
    freqs = rising(table, "frequency_ghz")
    figures = column(table, "nf_db")
    if freqs[0] > 35.0 + 1e-9 or freqs[-1] < 45.0 - 1e-9:
        raise TableError(f"{table['path']} spans {freqs[0]} to {freqs[-1]} GHz, not 35 to 45 GHz")
    code = meta(table, "code")
    if not re.match(r"^([0-9]|1[0-5])$", code):
        raise TableError(f"{table['path']} gives code {code}, not 0 to {CODES - 1}")
    return facts, int(code), freqs, figures


def detector_data(folder):
    facts = run_facts(folder)
    table = read_table(os.path.join(folder, "detector_curve.txt"))
    check_table_run(table, facts)
    codes = column(table, "code")
    if codes != [float(code) for code in range(CODES)]:
        raise TableError(f"{table['path']} does not list codes 0 to {CODES - 1} once each in order")
    return facts, [int(code) for code in codes], column(table, "reading_mv"), column(table, "quiet_mv")


# Drawing

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.titlesize": 10, "lines.linewidth": 1.0})
    return pyplot


def caption(facts):
    return f"bench {facts['bench']}, corner {facts['corner']}, {facts['netlist']}"


# The PNG is written under a temporary name and moved into place, so a
# failure never leaves a partial file at the target. It is reduced to a
# 256-colour palette to keep the sixteen antialiased curves under 100 kB.
def save(pyplot, canvas, path, command, facts):
    from PIL import Image, PngImagePlugin
    folder = os.path.dirname(os.path.abspath(path))
    handle, scratch = tempfile.mkstemp(suffix=".png", dir=folder)
    os.close(handle)
    try:
        canvas.savefig(scratch, dpi=DPI)
        text = PngImagePlugin.PngInfo()
        text.add_text("Software", f"{GENERATOR} {command}")
        text.add_text("Description", f"Generated by {GENERATOR} {command} from {caption(facts)}")
        with Image.open(scratch) as image:
            palette = image.convert("RGB").quantize(colors=256)
        palette.save(scratch, format="PNG", optimize=True, pnginfo=text)
        os.chmod(scratch, 0o644)
        os.replace(scratch, path)
    finally:
        if os.path.exists(scratch):
            os.remove(scratch)
        pyplot.close(canvas)


def plot_s21(folder, path):
    facts, curves = s21_data(folder)
    pyplot = figure()
    canvas, (wide, narrow) = pyplot.subplots(1, 2, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI),
                                             gridspec_kw={"width_ratios": [3, 2]})
    colours = pyplot.get_cmap("viridis")
    for code, freqs, levels in curves:
        colour = colours(code / (CODES - 1))
        wide.plot(freqs, levels, color=colour)
        band = [(f, s) for f, s in zip(freqs, levels) if 30.0 <= f <= 50.0]
        narrow.plot([f for f, _ in band], [s for _, s in band], color=colour)
    wide.set_xlim(1, 110)
    wide.set_xlabel("Frequency (GHz)")
    wide.set_ylabel("S21 (dB)")
    wide.set_title("1 to 110 GHz")
    narrow.axvline(40.0, color="grey", linewidth=0.6, linestyle="--")
    narrow.set_xlim(30, 50)
    narrow.set_xlabel("Frequency (GHz)")
    narrow.set_title("30 to 50 GHz")
    scale = pyplot.cm.ScalarMappable(cmap=colours, norm=pyplot.Normalize(0, CODES - 1))
    bar = canvas.colorbar(scale, ax=narrow, ticks=range(0, CODES, 3))
    bar.set_label("Trim code")
    for axes in (wide, narrow):
        axes.grid(True, linewidth=0.4, alpha=0.6)
    canvas.suptitle(f"S21 at codes 0 to 15, detector off ({caption(facts)})")
    canvas.tight_layout()
    save(pyplot, canvas, path, "s21", facts)


def plot_noise(folder, path):
    facts, code, freqs, figures = noise_data(folder)
    pyplot = figure()
    canvas, axes = pyplot.subplots(figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI))
    axes.plot(freqs, figures, color="tab:blue")
    axes.set_xlim(freqs[0], freqs[-1])
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.set_title(f"Noise figure at the trimmed code {code}, detector off, 50 ohm source, from .noise\n"
                   f"({caption(facts)})")
    canvas.tight_layout()
    save(pyplot, canvas, path, "noise", facts)


def plot_detector(folder, path):
    facts, codes, readings, quiet = detector_data(folder)
    pyplot = figure()
    canvas, axes = pyplot.subplots(figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI))
    axes.plot(codes, readings, color="tab:blue", marker="o", markersize=3,
              label="-30 dBm tone at 40 GHz")
    axes.plot(codes, quiet, color="tab:grey", marker="o", markersize=3, label="no tone (before it starts)")
    best = max(codes, key=lambda code: readings[code])
    axes.annotate(f"largest: code {best}, {readings[best]:.2f} mV", (best, readings[best]),
                  xytext=(0, 8), textcoords="offset points", ha="center")
    axes.margins(y=0.1)
    axes.set_xticks(codes)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("det_p - det_n (mV)")
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(loc="center right")
    axes.set_title("Detector reading in test mode, tone from 60 ns after the write, as in the tester's transient\n"
                   f"({caption(facts)})")
    canvas.tight_layout()
    save(pyplot, canvas, path, "detector", facts)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw a BITRA datasheet curve from a signoff sim run folder.")
    parser.add_argument("plot", choices=["s21", "noise", "detector"])
    parser.add_argument("run", help="run folder, OUT/spec/BENCH/CORNER")
    parser.add_argument("png", help="PNG to write")
    options = parser.parse_args(arguments)
    draw = {"s21": plot_s21, "noise": plot_noise, "detector": plot_detector}[options.plot]
    try:
        draw(options.run, options.png)
    except (TableError, OSError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
