#!/usr/bin/env python3
# ==============================================================================
# fa_characteristics.py   datasheet table of a sign-off run, per corner
# ==============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fa_runs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- characteristics: begin -->"
END = "<!-- characteristics: end -->"

# Rows in datasheet order, with the netlist that each figure comes from
SOURCES = {
    "function_typical": "transistors",
    "function_corners": "transistors",
    "rejection": "transistors, mismatch",
    "droop": "transistors",
    "offset": "transistors, mismatch",
    "bit_weights": "transistors, mismatch",
    "weight_recovery": "transistors, mismatch",
    "hd3": "transistors",
    "power": "transistors",
    "passband_gain": "transistors",
    "stability": "transistors",
    "startup": "transistors",
    "noise": "transistors, .noise estimate",
    "integrator_zvg": "integrator schematic",
    "integrator_bias": "transistors",
    "sample_hold_error": "transistors",
    "sample_hold_error_mismatch": "transistors, mismatch",
    "sample_hold_pedestal": "transistors",
    "drivers_track_to_reset": "drivers schematic",
    "drivers_reset_to_bit": "drivers schematic",
    "drivers_bit_skew": "drivers schematic, extracted fa_dac load",
    "drivers_code_hold": "drivers schematic, co-simulated sequencer",
    "model_agreement": "model against transistors",
    "model_rejection": "model",
    "model_passband_gain": "model",
    "sequencer_reset": "RTL in Icarus",
    "sequencer_bench": "RTL and model in Icarus",
    "flow_setup_slack": "routed sequencer, OpenSTA",
    "flow_hold_slack": "routed sequencer, OpenSTA",
    "flow_violations": "routed sequencer",
}


class CharacteristicsError(Exception):
    pass


def read_rows(config):
    """Every [[spec]] row of the configuration and the files that it includes."""
    rows, queue, seen = {}, [ROOT / config], set()
    while queue:
        path = queue.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CharacteristicsError(f"cannot read {path}: {error}") from None
        included = data.get("include", [])
        queue += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def worst(row, values):
    """Worst value against the row's own bound, and where it was met."""
    if "min" in row and "max" in row:
        return max(values, key=lambda item: max(row["min"] - item[0], item[0] - row["max"]))
    if "min" in row:
        return min(values, key=lambda item: item[0])
    return max(values, key=lambda item: item[0])


def corner_of(where):
    match = re.match(r"^(\w+)", where)
    return match[1] if match else where


def table(values, rows, label):
    lines = [
        f"The table below was written by tools/fa_characteristics.py from {label}. Each cell is the "
        "worst figure of its row at that corner, over the mismatch samples where the row has them "
        "(a statistic where the row names one). A dash marks a corner at which the row is not judged.",
        "",
        "| Row | Limit | tt | ss_cold | ff_hot | From |",
        "|---|---|---|---|---|---|",
    ]
    for name, source in SOURCES.items():
        if name not in rows:
            raise CharacteristicsError(f"the configuration has no row {name}")
        row = rows[name]
        found = [item for item in values if item["row"] == name]
        if not found:
            raise CharacteristicsError(f"the run has no figure of row {name}")
        cells = []
        for corner in CORNERS:
            here = [(item["value"], item["where"]) for item in found if corner_of(item["where"]) == corner]
            cells.append(f"{worst(row, here)[0]:.4g}" if here else "-")
        about = row.get("about", name)
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {about}{stretch} | {limit(row)} | {' | '.join(cells)} | {source} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Datasheet table of a sign-off run, per corner.")
    parser.add_argument("values", help="spec/values.csv of a signoff run of the channel")
    parser.add_argument("--label", required=True, help="the run, as the table names it")
    parser.add_argument("--config", default="signoff/channel.toml")
    parser.add_argument("--datasheet", help="datasheet whose characteristics block is rewritten")
    args = parser.parse_args()
    try:
        text = table(fa_runs.read_values(args.values), read_rows(args.config), args.label)
        if args.datasheet:
            fa_runs.write_block(args.datasheet, BEGIN, END, text)
        else:
            print(text)
    except (CharacteristicsError, fa_runs.RunError) as error:
        print(f"fa_characteristics: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
