"""Writes the electrical characteristics table of doc/datasheet.md from the figures of two runs.

Usage: python3 benches/datasheet.py EXTRACTED_SPEC SCHEMATIC_SPEC DATASHEET
EXTRACTED_SPEC is the spec folder of `signoff run signoff/tahbias.toml`, SCHEMATIC_SPEC that of
`signoff sim signoff/tahbias.toml ... --schematic`. The two tables between marker lines of the
datasheet are generated; the rest of the file is written by hand.
"""
import csv
import json
import sys
import tomllib
from pathlib import Path

TABLE = ("<!-- electrical characteristics: written by benches/datasheet.py -->",
         "<!-- end of electrical characteristics -->")
MODEL = ("<!-- model parameters: written by benches/datasheet.py -->",
         "<!-- end of model parameters -->")
OTHER = ("<!-- other figures: written by benches/datasheet.py -->",
         "<!-- end of other figures -->")

# figures that no row holds: bench folder, its log and source, then printed names and words
PRINTED = [
    ("compress", "post.log", "transistors", [
        ("op1db_dbm", "Output 1 dB compression point (dBm)"),
        ("ip1db_dbm", "Input 1 dB compression point (dBm)"),
        ("idd_backoff_ma", "Supply current at Pc − 10 dB (mA)"),
        ("idd_ma", "Supply current at Pc (mA)"),
        ("h2_dbc", "Second harmonic at Pc (dBc)"),
        ("h3_dbc", "Third harmonic at Pc (dBc)")]),
    ("curve", "post.log", "transistors", [
        ("op1db_dbm", "Output 1 dB compression point, 2 dB steps (dBm)"),
        ("gain_peak_at_db", "Level of the largest gain rise, against Pc (dB)"),
        ("ampm_pc_deg", "AM-PM from Pc − 10 dB to P1dB, 2 dB steps (°)"),
        ("pushing_fast_db_per_100mv", "Supply pushing at Pc, 1 to 3 ns after a 20 mV step (dB/100 mV)"),
        ("pushing_db_per_100mv", "Supply pushing at Pc, 15 to 20 ns after a 20 mV step (dB/100 mV)")]),
    ("sparam", "run.log", "transistors", [
        ("s11_db", "Input reflection at 5.8 GHz, idle (dB)"),
        ("s22_db", "Output reflection at 5.8 GHz, idle (dB)")]),
    ("model", "command.log", "model", [
        ("op1db_dbm", "Output 1 dB compression point (dBm)"),
        ("backoff_current_pct", "Back-off current share (%)"),
        ("wake_tau_ns", "Wake time constant, each of two poles (ns)")]),
]
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
CONFIGS = ["signoff/tahbias.limits.toml", "signoff/tahbias.toml"]


def rows_of(root):
    rows = []
    for name in CONFIGS:
        rows += tomllib.loads((root / name).read_text()).get("spec", [])
    return rows


def values(path):
    table = {}
    if not path.is_file():
        return table
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            table.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
    return table


def limit(row):
    unit = f" {row.get('unit', '')}".rstrip()
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"≥ {row['min']:g}{unit}"
    return f"≤ {row['max']:g}{unit}"


def spread(entries):
    corners = [(where, value) for where, value in entries if "sample" not in where]
    samples = [value for where, value in entries if "sample" in where]
    cell = "not run"
    if corners:
        least = min(corners, key=lambda item: item[1])
        most = max(corners, key=lambda item: item[1])
        typical = [value for where, value in corners if where.split()[0] == "tt"]
        middle = f"{typical[0]:.4g}" if typical else "–"
        cell = f"{least[1]:.4g} ({least[0]}) / {middle} / {most[1]:.4g} ({most[0]})"
    sampled = f"{min(samples):.4g} to {max(samples):.4g}" if samples else ""
    return cell, sampled


def table(root, extracted, schematic):
    lines = ["| Parameter | Limit | From | Schematic: least / tt / greatest | "
             "Drawn blocks extracted: least / tt / greatest | Mismatch, drawn blocks extracted |",
             "|---|---|---|---|---|---|"]
    for row in rows_of(root):
        name = row["name"]
        source = "model" if row["figure"].startswith("model.") else "transistors"
        kind = " (stretch)" if row.get("stretch") else ""
        sampled_row = "samples" in row
        ex_cell, ex_samples = spread(extracted.get(name, []))
        sc_cell, _ = spread(schematic.get(name, []))
        if source == "model":
            sc_cell = "not run"
        if sampled_row:
            ex_cell, sc_cell = "", ""
        about = row.get("about", name).replace("|", "\\|")
        lines.append(f"| {about}{kind} | {limit(row)} | {source} | {sc_cell} | "
                     f"{ex_cell} | {ex_samples} |")
    return "\n".join(lines)


def parameters(spec):
    fitted = {}
    for corner in CORNERS:
        path = spec / "model" / corner / "model_parameters.json"
        if path.is_file():
            fitted[corner] = json.loads(path.read_text())["parameters"]
    if not fitted:
        return "No model run folder was found, so no parameters are listed."
    names = list(next(iter(fitted.values())))
    lines = ["| Parameter | " + " | ".join(fitted) + " |", "|---|" + "---|" * len(fitted)]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(f"{fitted[c][name]:.4g}" for c in fitted) + " |")
    return "\n".join(lines)


def printed(path, name):
    """The last value printed as 'name = number' in a log, or None."""
    value = None
    if path.is_file():
        for line in path.read_text().splitlines():
            parts = line.split("=")
            if len(parts) >= 2 and parts[0].strip() == name:
                try:
                    value = float(parts[1].split()[0])
                except (ValueError, IndexError):
                    continue
    return value


def other(spec):
    lines = ["| Figure | From | Bench | " + " | ".join(CORNERS) + " |", "|---|---|---|" + "---|" * len(CORNERS)]
    for bench, log, source, names in PRINTED:
        for name, words in names:
            values = [printed(spec / bench / corner / log, name) for corner in CORNERS]
            cells = ["not run" if value is None else f"{value:.4g}" for value in values]
            lines.append(f"| {words} | {source} | {bench} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def replace(text, markers, body, path):
    begin, end = markers
    if begin not in text or end not in text:
        sys.exit(f"{path} lacks the marker lines {begin}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n{body}\n{end}{tail}"


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    extracted_spec, schematic_spec, datasheet = (Path(arg) for arg in sys.argv[1:])
    extracted = values(extracted_spec / "values.csv")
    schematic = values(schematic_spec / "values.csv")
    if not extracted:
        sys.exit(f"no figures in {extracted_spec}: run the whole sign-off first")
    root = Path(__file__).resolve().parents[1]
    text = datasheet.read_text()
    text = replace(text, TABLE, table(root, extracted, schematic), datasheet)
    text = replace(text, MODEL, parameters(extracted_spec), datasheet)
    text = replace(text, OTHER, other(extracted_spec), datasheet)
    datasheet.write_text(text)


if __name__ == "__main__":
    main()
