"""Writes doc/records/ from the run folders of `make records`; a corner whose run failed is
recorded with the end of its log."""
import json
import sys
from pathlib import Path

import numpy as np

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
PARTS = {"sweep", "burst", "intermod"}
COMMAND = "make records"
ORIGIN = ("Written by benches/records_doc.py from the run folders of `make records`, which runs "
          "`signoff sim benches/records.toml records` at each corner.")


def load(runs):
    records, failures = {}, {}
    for corner in CORNERS:
        path = runs / corner / "records.json"
        if path.is_file():
            record = json.loads(path.read_text())
            missing = PARTS - set(record.get("parts", []))
            if missing or "commit" not in record:
                failures[corner] = f"partial record, without {', '.join(sorted(missing)) or 'its commit'}"
            else:
                records[corner] = record
            continue
        log = runs / corner / "command.log"
        lines = log.read_text().strip().splitlines() if log.is_file() else ["no run folder"]
        failures[corner] = lines[-1] if lines else "empty log"
    return records, failures


def provenance(records):
    """The commit that each corner's record ran on, and whether the tree differed from it."""
    runs = {}
    for corner, record in records.items():
        key = (record["commit"], tuple(record["changed"]))
        runs.setdefault(key, []).append(corner)
    text = []
    for (commit, changed), corners in runs.items():
        where = "" if len(runs) == 1 else f" ({', '.join(corners)})"
        if changed:
            text.append(f"The records{where} ran on commit {commit} with uncommitted changes to "
                        f"{', '.join(changed)}.")
        else:
            text.append(f"The records{where} ran on commit {commit}, with no uncommitted change.")
    return " ".join(text)


def failed(failures):
    if not failures:
        return ""
    rows = "".join(f"| {corner} | {reason} |\n" for corner, reason in failures.items())
    return f"\nThese corners gave no record:\n\n| Corner | End of the log |\n|---|---|\n{rows}"


def nearest(rows, pin):
    levels = np.array([row["pin"] for row in rows])
    return rows[int(np.argmin(np.abs(levels - pin)))]


def compression(records, failures):
    text = ["# Compression and AM-PM records on the model", "", ORIGIN, "", provenance(records), "",
            "Input power is the available source power, output power the power into 50 Ω. The sweep",
            "runs from −30 dBm to 3 dB past the model's input P1dB in 0.5 dB steps; AM-PM is the",
            "spread of output phase from −30 dBm up to P1dB. Every figure comes from the model.", "",
            "| Corner | Pc (dBm in) | Gain (dB) | Input P1dB (dBm) | Output P1dB (dBm) | AM-PM (°) |",
            "|---|---|---|---|---|---|"]
    for corner, record in records.items():
        s = record["summary"]
        text.append(f"| {corner} | {record['pc_dbm']:.2f} | {s['gain_db']:.2f} | {s['input_p1db_dbm']:.2f} "
                    f"| {s['output_p1db_dbm']:.2f} | {s['ampm_deg']:.1f} |")
    text.append(failed(failures))

    if "tt" in records and "chain_sweep" in records["tt"]:
        record = records["tt"]
        gain_model = record["summary"]["gain_db"]
        gain_chain = record["chain_summary"]["gain_db"]
        errors = []
        for row in record["chain_sweep"]:
            model = nearest(record["sweep"], row["pin"])
            errors.append((row["pout"] - row["pin"] - gain_chain) - (model["pout"] - model["pin"] - gain_model))
        c = record["chain_summary"]
        text += ["## Agreement with the transistors at tt", "",
                 f"The transistor chain (extracted blocks) ran the same sweep at tt in {len(errors)} steps "
                 f"of 2 dB. Its gain against its own small-signal gain differs from the model's by at most "
                 f"{max(abs(e) for e in errors):.2f} dB. Transistor output P1dB is "
                 f"{c['output_p1db_dbm']:.2f} dBm against {record['summary']['output_p1db_dbm']:.2f} dBm "
                 f"for the model, and transistor AM-PM to P1dB is {c['ampm_deg']:.1f}° against "
                 f"{record['summary']['ampm_deg']:.1f}°.", ""]
    for corner, record in records.items():
        text += [f"## Sweep at {corner}", "", "| Pin (dBm) | Pout (dBm) | Gain (dB) | Phase (°) | Idd (mA) |",
                 "|---|---|---|---|---|"]
        phase0 = record["sweep"][0]["phase_deg"]
        for row in record["sweep"]:
            text.append(f"| {row['pin']:.1f} | {row['pout']:.2f} | {row['pout'] - row['pin']:.2f} "
                        f"| {row['phase_deg'] - phase0:.2f} | {row['idd_ma']:.2f} |")
        text.append("")
    return "\n".join(text)


def burst(records, failures):
    text = ["# Burst records on the model", "", ORIGIN, "", provenance(records), "",
            "Four bursts of 110 ns follow each other with 40 ns power-down gaps between them, at Pc − 10 dB,",
            "Pc, Pc − 20 dB and Pc + 3 dB of input. The RF is applied 5 ns before each enable edge. The",
            "supply current is the mean of the last 5 ns of each burst, the wake is the time from the",
            "enable edge until the output stays within 0.5 dB of its settled value, and the gap current",
            "is the mean from 20 to 35 ns after each falling edge. Every figure comes from the model.", ""]
    for corner, record in records.items():
        text += [f"## {corner}", "", "| Burst | Input (dB from Pc) | Pout (dBm) | Idd (mA) | Wake (ns) | Gap current (µA) |",
                 "|---|---|---|---|---|---|"]
        for i, (row, gap) in enumerate(zip(record["burst"], record["burst_gap_ma"]), 1):
            text.append(f"| {i} | {row['offset_db']:+d} | {row['pout']:.2f} | {row['idd_ma']:.2f} "
                        f"| {row['settle_ns']:.1f} | {1e3 * gap:.3f} |")
        text.append("")
    text.append(failed(failures))
    if "tt" in records and "chain_burst" in records["tt"]:
        record = records["tt"]
        pairs = list(zip(record["burst"], record["chain_burst"]))
        text += ["## Agreement with the transistors at tt", "",
                 "The transistor chain (extracted blocks) ran the same bursts at tt:", "",
                 "| Burst | Pout model / transistors (dBm) | Idd model / transistors (mA) | Wake model / transistors (ns) |",
                 "|---|---|---|---|"]
        for i, (model, chain) in enumerate(pairs, 1):
            text.append(f"| {i} | {model['pout']:.2f} / {chain['pout']:.2f} | {model['idd_ma']:.2f} / "
                        f"{chain['idd_ma']:.2f} | {model['settle_ns']:.1f} / {chain['settle_ns']:.1f} |")
        worst = max(abs(m["idd_ma"] / c["idd_ma"] - 1) for m, c in pairs)
        text += ["", f"The settled supply current of the model is within {100 * worst:.0f}% of the "
                 f"transistors in every burst. The model wakes through two fitted poles, tau_wake from "
                 f"a wake of the chain at Pc - 10 dB, and its bias follows through tau_ave and tau_slow from "
                 f"the chain's envelope steps, so its wake at other "
                 f"levels can differ from the transistors'.", ""]
    return "\n".join(text)


def level_name(row):
    level = "Pc" if row["offset_db"] == 0 else f"Pc {row['offset_db']:+d} dB"
    return f"{level}, {row['spacing_mhz']:g} MHz"


def intermod(records, failures):
    text = ["# Two-tone IM3 records on the model", "", ORIGIN, "", provenance(records), "",
            "Two tones spaced 10, 20 or 40 MHz about 5.8 GHz, each 3 dB below the stated level, so that",
            "together they carry its mean power. The lower and upper products (2·f1 − f2 and 2·f2 − f1)",
            "are given against the smaller tone, and IM3 is the larger of the two. Each record settles for",
            "60 ns and is then read over whole periods of all four frequencies, two beats or more; the",
            "mean supply current of its last beat differs from the one before by the drift given.",
            "Every figure of the first table comes from the model.", "",
            "| Corner | Level, spacing | Tones (dBm out) | Lower (dBc) | Upper (dBc) | IM3 (dBc) | OIP3 (dBm) | Drift (%) |",
            "|---|---|---|---|---|---|---|---|"]
    for corner, record in records.items():
        for row in record["intermod"]:
            text.append(f"| {corner} | {level_name(row)} | {row['tone1_dbm']:.2f} / {row['tone2_dbm']:.2f} "
                        f"| {row['lower_dbc']:.1f} | {row['upper_dbc']:.1f} | {row['im3_dbc']:.1f} "
                        f"| {row['oip3_dbm']:.1f} | {row['drift_idd_pct']:.3f} |")
    text.append(failed(failures))
    if "tt" in records and "chain_intermod" in records["tt"]:
        pairs = list(zip(records["tt"]["intermod"], records["tt"]["chain_intermod"]))
        text += ["## Agreement with the transistors at tt", "",
                 "The transistor chain (extracted blocks) ran the same two tones at tt. Each cell gives the",
                 "model, then the transistors:", "",
                 "| Level, spacing | Tones (dBm out) | Lower (dBc) | Upper (dBc) | IM3 (dBc) | Drift (%) |",
                 "|---|---|---|---|---|---|"]
        for model, chain in pairs:
            text.append(f"| {level_name(model)} | {model['tone1_dbm']:.2f} / {model['tone2_dbm']:.2f}, "
                        f"{chain['tone1_dbm']:.2f} / {chain['tone2_dbm']:.2f} "
                        f"| {model['lower_dbc']:.1f}, {chain['lower_dbc']:.1f} "
                        f"| {model['upper_dbc']:.1f}, {chain['upper_dbc']:.1f} "
                        f"| {model['im3_dbc']:.1f}, {chain['im3_dbc']:.1f} "
                        f"| {model['drift_idd_pct']:.3f}, {chain['drift_idd_pct']:.3f} |")
        text.append("")
    return "\n".join(text)


def main():
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    records, failures = load(runs)
    out.mkdir(parents=True, exist_ok=True)
    (out / "compression.md").write_text(compression(records, failures) + "\n")
    (out / "burst.md").write_text(burst(records, failures) + "\n")
    (out / "intermod.md").write_text(intermod(records, failures) + "\n")
    fitted = {"written_by": ORIGIN, "ran_on": provenance(records)}
    fitted.update((corner, record["parameters"]) for corner, record in records.items())
    (out / "parameters.json").write_text(json.dumps(fitted, indent=1) + "\n")


if __name__ == "__main__":
    main()
