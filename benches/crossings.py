#!/usr/bin/env python3
"""Block benches at the crossing corners."""

import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
TYPICAL_CONFIG = "signoff/caulkrail.toml"
OUT = Path("build/crossings")
DOC = ROOT / "doc" / "crossings.rst"
JOBS = "2"
BAND_NAMES = {1: "high", 0: "low"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
FIGURE = re.compile(rf"(\w+)=((?:{NUMBER})(?:\.\.(?:{NUMBER}))?)$", re.IGNORECASE)


class Unreadable(Exception):
    def __init__(self, message, command):
        super().__init__(message)
        self.command = command


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def bench_names(path):
    """Bench names of a configuration and of the files it includes."""
    config = load(path)
    names = [bench["name"] for bench in config.get("bench", [])]
    included = config.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        names += bench_names(other)
    return names


def takes_band(deck):
    text = (ROOT / deck).read_text()
    return re.search(r"^\s*\.param\b.*\bband\s*=", text, re.IGNORECASE | re.MULTILINE) is not None


def parse_content(content):
    """Figures of a printed run line, or None when the line is not figures."""
    tokens = content.split(", ")
    matches = [FIGURE.match(token.strip()) for token in tokens]
    if not content.strip() or not all(matches):
        return None
    return [(match.group(1), match.group(2)) for match in matches]


def simulate(config, bench, corners, bands, out):
    """Run one signoff sim and return {(corner, band): result}."""
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners),
               "-j", JOBS, "--schematic", "--out", str(out)]
    if bands:
        command += ["--at", "band=" + ",".join(str(band) for band in sorted(bands))]
    print("$ " + " ".join(command), flush=True)

    start = time.monotonic()
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    for line in (process.stdout + process.stderr).splitlines():
        print("  " + line)
    print(f"  exit {process.returncode} after {seconds:.1f} s", flush=True)

    # match each printed run line to its corner and band
    expected = [(corner, band) for corner in corners for band in (bands or [None])]
    results = {}
    pattern = re.compile(rf"^{re.escape(bench)} (\S+?)(?: band=(\S+))?: (.*)$")
    for line in process.stdout.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        corner = match.group(1)
        band = None if match.group(2) is None else int(float(match.group(2)))
        key = (corner, band)
        if key not in expected or key in results:
            raise Unreadable(f"{bench}: unexpected run line '{line}'", command)
        figures = parse_content(match.group(3))
        if figures is not None:
            results[key] = {"figures": dict(figures), "order": [name for name, _ in figures]}
        elif process.returncode == 1:
            results[key] = {"failed": match.group(3).strip()}
        else:
            raise Unreadable(f"{bench}: exit {process.returncode} with an unread line '{line}'", command)

    if process.returncode not in (0, 1):
        raise Unreadable(f"{bench}: signoff sim exit {process.returncode}: {process.stderr.strip() or process.stdout.strip()}", command)
    missing = [key for key in expected if key not in results]
    if missing:
        raise Unreadable(f"{bench}: no printed line for {', '.join(describe(*key) for key in missing)}", command)
    return results, command, seconds


def describe(corner, band):
    return corner if band is None else f"{corner}, {BAND_NAMES[band]} band"


def shown(value):
    return value.replace("..", " to ")


def escape(text):
    text = re.sub(r"([\\`*|])", r"\\\1", text)
    return re.sub(r"_(?!\w)", r"\\_", text)


def simple_table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def bench_section(record, crossings):
    bench = record["bench"]
    bands = record["bands"] or [None]
    columns = ["tt"] + crossings
    runs = {("tt", band): result for (_, band), result in record["typical"].items()}
    runs.update(record["crossings"])

    lines = [bench, "-" * len(bench), ""]
    lines.append(f"Made by ``{' '.join(record['crossing_command'])}``, with the tt column from "
                 f"``{' '.join(record['typical_command'])}``." if record["typical_command"] else
                 f"Made by ``{' '.join(record['crossing_command'])}``.")
    lines.append("")

    # order the figures as the deck prints them
    order = []
    for band in bands:
        for column in columns:
            for name in runs.get((column, band), {}).get("order", []):
                if name not in order:
                    order.append(name)

    header = ["Figure"] + (["Band"] if record["bands"] else []) + columns
    rows = []
    for name in order:
        for band in bands:
            row = [f"``{name}``"] + ([BAND_NAMES[band]] if record["bands"] else [])
            for column in columns:
                result = runs.get((column, band))
                if result is None:
                    row.append("not run")
                elif "failed" in result:
                    row.append("not read" if result.get("unread") else "failed")
                else:
                    row.append(shown(result["figures"].get(name, "not printed")))
            rows.append(row)
    if rows:
        lines += simple_table(header, rows)
        lines.append("")

    # list the runs without figures
    notes = []
    for column in columns:
        for band in bands:
            result = runs.get((column, band))
            if result is None:
                notes.append(f"- {describe(column, band)} was not run: {escape(record['typical_reason'])}")
            elif "failed" in result:
                verdict = "could not be read" if result.get("unread") else "failed"
                notes.append(f"- {describe(column, band)} {verdict}: {escape(result['failed'])}")
    if notes:
        lines.append("These runs have no figures:")
        lines.append("")
        lines += notes
        lines.append("")

    if record["bands"] and all(
            "figures" in runs.get((column, 0), {}) and "figures" in runs.get((column, 1), {})
            and runs[(column, 0)]["figures"] == runs[(column, 1)]["figures"] for column in columns):
        lines.append("Both bands print the same figures at every corner, so the deck does not follow the band parameter.")
        lines.append("")
    return lines


def write_doc(records, corners, command):
    lines = ["Crossing corners", "================", ""]
    made_by = "``make crossings`` (``python3 benches/crossings.py``)" if command == ["python3", "benches/crossings.py"] \
        else f"``{' '.join(command)}``"
    lines.append(f"Generated by {made_by}. Rerun it rather than editing this file.")
    lines.append("")
    lines.append("The specification's corners move transistors, resistors and capacitors, supply and temperature together. "
                 "The crossing corners below combine them in the other ways that its ranges allow. "
                 "Each block bench is run once at every crossing, in both bands where the deck takes a band parameter, "
                 f"from ``{CONFIG}``. The same bench at tt from ``{TYPICAL_CONFIG}`` is given for comparison. "
                 "Every figure is from the schematic of each block (``--schematic``), simulated in ngspice. "
                 "No row judges the crossing figures, and CI does not run them.")
    lines.append("")

    rows = []
    for corner in corners:
        passives = "typical" if "res" not in corner and "cap" not in corner else \
            f"{corner.get('res', 'typical')} res, {corner.get('cap', 'typical')} cap"
        rows.append([corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C", passives])
    lines += simple_table(["Corner", "Transistors", "Supply", "Temperature", "Resistors and capacitors"], rows)
    lines.append("")
    lines.append("A failed run is marked failed in its table, with the reason below it. "
                 "A figure shown as a range (a to b) was printed more than once in the run, and the range covers every value.")
    lines.append("")

    for record in records:
        lines += bench_section(record, [corner["name"] for corner in corners])
    DOC.write_text("\n".join(lines).rstrip() + "\n")


def unread_results(corners, bands, error):
    return {(corner, band): {"failed": str(error), "unread": True} for corner in corners for band in (bands or [None])}


def main():
    config = load(CONFIG)
    corners = config["corner"]
    corner_names = [corner["name"] for corner in corners]
    benches = config["bench"]
    chosen = sys.argv[1:]
    unknown = [name for name in chosen if name not in [bench["name"] for bench in benches]]
    if unknown:
        print(f"unknown bench {', '.join(unknown)} in {CONFIG}", file=sys.stderr)
        return 2
    if chosen:
        benches = [bench for bench in benches if bench["name"] in chosen]
    typical_benches = set(bench_names(TYPICAL_CONFIG))

    records = []
    unread = []
    times = []
    total = time.monotonic()
    for number, bench in enumerate(benches, 1):
        name = bench["name"]
        bands = [1, 0] if takes_band(bench["deck"]) else []
        print(f"[{number}/{len(benches)}] {name}" + (" in both bands" if bands else ""), flush=True)
        record = {"bench": name, "bands": bands, "crossings": {}, "typical": {},
                  "typical_command": None, "typical_reason": "", "crossing_command": []}
        records.append(record)

        # run the crossings
        try:
            record["crossings"], record["crossing_command"], seconds = simulate(
                CONFIG, name, corner_names, bands, OUT / name)
            times.append((name, "crossings", seconds))
        except Unreadable as error:
            unread.append(str(error))
            record["crossings"] = unread_results(corner_names, bands, error)
            record["crossing_command"] = error.command
            print(f"  cannot read: {error}", flush=True)

        # run tt for comparison
        if name not in typical_benches:
            record["typical_reason"] = f"{TYPICAL_CONFIG} lists no bench {name}"
            print(f"  no tt run: {record['typical_reason']}", flush=True)
            continue
        try:
            record["typical"], record["typical_command"], seconds = simulate(
                TYPICAL_CONFIG, name, ["tt"], bands, OUT / "tt" / name)
            times.append((name, "tt", seconds))
        except Unreadable as error:
            unread.append(str(error))
            record["typical"] = unread_results(["tt"], bands, error)
            record["typical_command"] = error.command
            print(f"  cannot read: {error}", flush=True)

    write_doc(records, corners, ["python3", "benches/crossings.py"] + chosen)

    # summarise
    failed = sum("failed" in result for record in records
                 for result in list(record["crossings"].values()) + list(record["typical"].values()))
    print("time per signoff sim:")
    for name, which, seconds in times:
        print(f"  {name:12} {which:9} {seconds:6.1f} s")
    print(f"wrote {DOC.relative_to(ROOT)}: {len(records)} benches, {failed} runs failed or unread, "
          f"{time.monotonic() - total:.0f} s in all")
    if unread:
        print("runs that could not be read:", file=sys.stderr)
        for error in unread:
            print("  " + error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
