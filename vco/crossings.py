"""Runs each block's shortest bench at the crossings of the specification's ranges."""

import argparse
import csv
import pathlib
import subprocess
import sys
import tomllib

from vco.datasheet import NETLIST

ROOT = pathlib.Path(__file__).resolve().parent.parent


def read_values(path):
    """Rows of signoff's values.csv as (row, corner, value, unit, netlist)."""
    if not path.exists():
        raise SystemExit(f"crossings: {path} is missing; the run gave no figures")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"crossings: {path} holds no figures")
    return [(row["row"], row["where"].split()[0], float(row["value"]), row["unit"], row["netlist"])
            for row in rows]


def limits_of(config):
    return {spec["name"]: (spec.get("min"), spec.get("max")) for spec in config.get("spec", [])}


def netlists_of(config):
    """Netlist behind each row, by its bench, as the datasheet names it."""
    return {spec["name"]: NETLIST.get(spec.get("figure", "").split(".")[0], "schematic") for spec in config.get("spec", [])}


def verdict(value, bounds):
    low, high = bounds
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    return "met"


def render(config_path, config, values, command):
    corners = [corner["name"] for corner in config["corner"]]
    limits = limits_of(config)
    netlists = netlists_of(config)
    own_corners = {spec["name"]: spec.get("corners", corners) for spec in config.get("spec", [])}
    lines = [
        f"## {config_path}",
        "",
        f"Command: `{command}`. Each figure is the worst of the row's points at that corner.",
        "",
        "| Corner | Process | Supply | Temperature | res / cap / hbt |",
        "|---|---|---|---|---|",
    ]
    for corner in config["corner"]:
        passives = " / ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {passives} |")
    lines += ["", "| Row | Limit | " + " | ".join(corners) + " | Netlist |",
              "|---|---|" + "---|" * len(corners) + "---|"]
    by_row = {}
    for row, corner, value, unit, netlist in values:
        by_row.setdefault(row, {"unit": unit, "netlist": netlist, "corners": {}})
        by_row[row]["corners"].setdefault(corner, []).append(value)
    for row, entry in by_row.items():
        low, high = limits.get(row, (None, None))
        limit = " and ".join(text for text in (f"at least {low}" if low is not None else "",
                                                 f"at most {high}" if high is not None else "") if text)
        cells = []
        for corner in corners:
            figures = entry["corners"].get(corner)
            if corner not in own_corners.get(row, corners):
                cells.append("not run")
                continue
            if not figures:
                cells.append("no figure")
                continue
            worst = min(figures) if low is not None else max(figures)
            cells.append(f"{worst:.4g} {entry['unit']} ({verdict(worst, (low, high))})")
        lines.append(f"| {row} | {limit} {entry['unit']} | " + " | ".join(cells) + f" | {netlists.get(row, entry['netlist'])} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", action="append",
                        help="configuration to run, repeatable (default: both in crossings/)")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", default="doc/crossings.md")
    parser.add_argument("--cores", default="4")
    args = parser.parse_args(argv)
    configs = args.config or ["crossings/vco_crossings.toml", "crossings/vco_top_crossings.toml"]

    # run each configuration into its own folder
    sections = []
    missed = []
    for name in configs:
        config_path = pathlib.Path(name)
        config = tomllib.loads((ROOT / config_path).read_text())
        benches = [bench["name"] for bench in config["bench"]]
        out = pathlib.Path(args.out) / config_path.stem
        command = ["signoff", "sim", str(config_path), *benches, "--samples", "0", "-j", args.cores, "--out", str(out)]
        print("crossings: " + " ".join(command), flush=True)
        run = subprocess.run(command, cwd=ROOT)
        values = read_values(ROOT / out / "spec" / "values.csv")
        sections.append(render(config_path, config, values, " ".join(command)))
        limits = limits_of(config)
        missed += sorted({f"{row} ({config_path.stem})" for row, _, value, _, _ in values
                          if verdict(value, limits.get(row, (None, None))) == "missed"})
        print(f"crossings: {config_path} gave {len(values)} figures (signoff sim exit {run.returncode})", flush=True)

    # write one table for all of them
    header = ["# Crossings", "",
              "Generated by `vco/crossings.py` (`make crossings`); do not edit. \"Extracted\" marks a bench that runs "
              "vco_core or tune_net as its capacitance-only extraction: core_gm and cv run that block alone, and tune "
              "runs the whole VCO with the other blocks as schematics. \"Not run\" marks a corner that a row "
              "leaves out.", ""]
    (ROOT / args.table).write_text("\n".join(header) + "\n" + "\n".join(sections))
    print(f"crossings: wrote {args.table}")
    print(f"crossings: rows missed at a crossing: {', '.join(missed) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
