#!/usr/bin/env python3
"""Runs benches of signoff/bril.toml at the crossings of the specification's ranges and writes doc/crossings.md."""
import argparse
import itertools
import os
from concurrent.futures import ThreadPoolExecutor
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

LIMITS = Path("signoff/bril.limits.toml")
CONFIG = Path("signoff/bril.toml")
FOLDER = Path("build/crossings")
RECORD = Path("doc/crossings.md")

# Every combination for the benches that judge the loops and the calibration
FULL_BENCHES = ("trim", "stability")
# Each block's shortest bench, at the crossings that the ranges name
SHORT_BENCHES = ("offset", "ccii", "step", "thd")
NAMED = ("ss_wcs_3v0_0c", "ff_bcs_3v0_70c", "ff_wcs_3v6_70c", "ss_bcs_3v0_0c")


class CrossingError(Exception):
    pass


def corners():
    """ss and ff transistors, wcs and bcs passives, 3.0 and 3.6 V, 0 and 70 C; vddd at the end opposite to vdd."""
    found = []
    for process, passives, vdd, temp in itertools.product(("ss", "ff"), ("wcs", "bcs"), (3.0, 3.6), (0, 70)):
        vddd = 1.32 if vdd == 3.0 else 1.08
        name = f"{process}_{passives}_{str(vdd).replace('.', 'v')}_{temp}c"
        found.append((name, process, passives, vdd, temp, vddd))
    return found


def configuration():
    """The sign-off configuration with the locked corners replaced by the crossings, as one file."""
    limits = LIMITS.read_text()
    blocks = re.split(r"(?m)^(?=\[\[)", limits)
    if not any(block.startswith("[[corner]]") for block in blocks):
        raise CrossingError(f"{LIMITS} holds no corner")
    # Rows of the typical corner alone have no crossing
    kept = [block for block in blocks if not block.startswith("[[corner]]") and "\ncorners = " not in block]
    added = "".join(f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                    f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\nparams = {{vddd = {vddd}}}\n\n'
                    for name, process, passives, vdd, temp, vddd in corners())
    config = CONFIG.read_text()
    include = f'include = "{LIMITS}"\n'
    if include not in config:
        raise CrossingError(f"{CONFIG} does not include {LIMITS}")
    own = [block for block in re.split(r"(?m)^(?=\[\[)", config.replace(include, "")) if "\ncorners = " not in block]
    return kept[0] + added + "".join(kept[1:]) + "\n" + "".join(own)


def value_range(text):
    """A printed figure: one number, or the least and greatest of several as 'low..high'."""
    low, _, high = text.partition("..")
    return (float(low), float(high)) if high else float(low)


def shown(value):
    if isinstance(value, tuple):
        return f"{value[0]:.4g} to {value[1]:.4g}"
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def parse(output, bench):
    """Figures and row verdicts of one `signoff sim` run, by corner."""
    figures, rows = {}, []
    for line in output.split("\n"):
        match = re.match(rf"^{bench} (\S+): (.*)$", line)
        if match and "=" in match[2]:
            pairs = [pair.split("=", 1) for pair in match[2].split(", ")]
            try:
                figures[match[1]] = {name.strip(): value_range(value) for name, value in pairs}
            except ValueError:
                raise CrossingError(f"unreadable figures: {line}") from None
        elif match:
            figures[match[1]] = {"error": match[2]}
        row = re.match(r"^row (\S+), (.*?)(?: at (\S+))?$", line)
        if row:
            rows.append((row[1], row[2], row[3] or ""))
    if not figures:
        raise CrossingError(f"bench {bench} printed no figures")
    return figures, rows


def simulate(config, bench, corner=None):
    """One bench at one crossing, or at all of them, each run in a folder of its own."""
    name = f"{bench}{'_' + corner if corner else ''}"
    command = (["signoff", "sim", str(config), bench, "--samples", "0", "--out", str(FOLDER / f"run_{name}")]
               + (["--corner", corner] if corner else []))
    done = subprocess.run(command, capture_output=True, text=True)
    (FOLDER / f"{name}.log").write_text(done.stdout + done.stderr)
    return done.stdout


# MARKED SECTIONS
# Other record scripts write their own sections into doc/crossings.md between these
# markers, and the crossings record keeps them when it rewrites the file.

def section_markers(name):
    return f"<!-- section {name} -->", f"<!-- end {name} -->"


def marked_sections(text):
    """Every marked section of a record, markers included, in the order found."""
    return [match[0] for match in re.finditer(r"(?ms)^<!-- section (\S+) -->$.*?^<!-- end \1 -->$", text)]


def write_section(path, name, body):
    """Writes one marked section into a record, in place of its old text or at the end."""
    start, end = section_markers(name)
    block = f"{start}\n{body.strip()}\n{end}"
    text = path.read_text() if path.exists() else ""
    if (start in text) != (end in text) or text.count(start) > 1:
        raise CrossingError(f"{path} holds a broken section {name}")
    if start in text:
        text = text[:text.index(start)] + block + text[text.index(end) + len(end):]
    else:
        text = text.rstrip("\n") + ("\n\n" if text.strip() else "") + block + "\n"
    path.write_text(text)


def record(results, logged=()):
    lines = ["# Crossings", "",
             f"Generated by scripts/crossings.py (`make crossings`) on {date.today()}, with the drawn leaves (the CCII- core and both op-amps) extracted and every other block from its schematic. "
             "Each bench of signoff/bril.toml ran once at each crossing below with the specification's rows, "
             "and the table gives its figures as printed. A row that missed is listed under its bench.", ""]
    if logged:
        lines += [f"The figures of {', '.join(logged)} were read from the logs of an earlier run of the script "
                  "on the same design, which stopped before its other benches.", ""]
    lines += [
             "| Corner | Process | Passives | vdd (V) | Temperature (C) | vddd (V) |", "|---|---|---|---|---|---|"]
    lines += [f"| {name} | {process} | {passives} | {vdd} | {temp} | {vddd} |" for name, process, passives, vdd, temp, vddd in corners()]
    for bench, (figures, rows) in results.items():
        names = sorted({name for values in figures.values() for name in values})
        lines += ["", f"## {bench}", "", "| Corner | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
        for corner, values in sorted(figures.items()):
            lines.append(f"| {corner} | " + " | ".join(shown(values.get(name, "")) for name in names) + " |")
        missed = [row for row in rows if not row[1].startswith("met")]
        lines += [""] + ([f"- {name} {verdict} at {corner}" for name, verdict, corner in missed] or ["Every row was met."])
    kept = marked_sections(RECORD.read_text()) if RECORD.exists() else []
    RECORD.write_text("\n\n".join(["\n".join(lines)] + kept) + "\n")


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", nargs="*", default=list(FULL_BENCHES + SHORT_BENCHES))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--logged", nargs="*", default=[],
                        help="benches read from the logs of an earlier run in build/crossings instead of simulated")
    options = parser.parse_args(arguments)
    FOLDER.mkdir(parents=True, exist_ok=True)
    config = FOLDER / "bril_crossings.toml"
    try:
        config.write_text(configuration())
        results = {}
        full = [bench for bench in options.benches if bench in FULL_BENCHES]
        short = [bench for bench in options.benches if bench not in FULL_BENCHES and bench not in options.logged]
        for bench in options.logged:
            log = FOLDER / f"{bench}.log"
            if not log.exists():
                raise CrossingError(f"{log} does not exist")
            results[bench] = parse(log.read_text(), bench)
        for bench in full:
            if bench not in options.logged:
                results[bench] = parse(simulate(config, bench), bench)

        # Each short bench runs at each named crossing, all at once, one ngspice thread a run
        jobs = [(bench, corner) for bench in short for corner in NAMED]
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            outputs = list(pool.map(lambda job: parse(simulate(config, *job), job[0]), jobs))
        for bench in short:
            found = [output for (name, _), output in zip(jobs, outputs) if name == bench]
            results[bench] = ({corner: values for figures, _ in found for corner, values in figures.items()},
                              [row for _, rows in found for row in rows])
        record(results, options.logged)
    except (CrossingError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"crossings: wrote {RECORD}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
