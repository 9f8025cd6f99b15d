"""Datasheet and README results from signoff's values files."""

import argparse
import csv
import fnmatch
import pathlib
import re
import shlex
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NOT_MEASURED = "not measured in this run"
README_BEGIN = "<!-- results begin -->"
README_END = "<!-- results end -->"

# Netlist behind each bench's figures
# signoff writes 'schematic' for every row of a kind-models configuration, and 'layout' for a drawn
# block's own rows, so the datasheet marks a row by its bench. tune, startup and loops run the whole
# VCO with vco_core and tune_net as the extraction that signoff/vco.toml names. bias_ac runs the bias
# block's schematic alone. core_gm and cv are the drawn blocks' own benches on their extraction.
NETLIST = {
    "tune": "extracted",
    "startup": "extracted",
    "loops": "extracted",
    "bias_ac": "schematic",
    "core_gm": "extracted",
    "cv": "extracted",
    "model": "model",
    "pnoise": "model",
}

# Words for the bench parameters in a point
POINT_WORDS = {
    "band": lambda value: {"0": "high band", "1": "low band"}.get(value, f"BAND {value}"),
    "vtune": lambda value: f"VTUNE {value} V",
    "hold": lambda value: "TAIL held" if value == "1" else "TAIL free",
}

# Where a row's figure was read when its row sets no point, and what no run has shown
ROW_NOTES = {
    "tail_loop_margin": "high band, VTUNE 2.2 V; the low band at ss_hot not shown",
    "cm_loop_margin": "high band, VTUNE 2.2 V",
}


class DatasheetError(ValueError):
    pass


def worst(results, figure, pick):
    """The result with the lowest (pick='min') or highest (pick='max') figure."""
    if not results:
        raise ValueError("no results to compare")
    if pick not in ("min", "max"):
        raise ValueError(f"pick must be min or max, not {pick!r}")
    chooser = min if pick == "min" else max
    return chooser(results, key=lambda result: result[figure])


def margin(spec, value):
    """Distance from the limit, positive when met; the nearer bound of a two-sided row."""
    distances = []
    if spec.get("min") is not None:
        distances.append(value - spec["min"])
    if spec.get("max") is not None:
        distances.append(spec["max"] - value)
    return min(distances)


def worst_figure(spec, figures):
    """The figure nearest to failing the row: least for a min row, greatest for a max row."""
    picks = [pick for pick in ("min", "max") if spec.get(pick) is not None]
    candidates = [worst(figures, "value", pick) for pick in picks]
    return min(candidates, key=lambda figure: margin(spec, figure["value"]))


# Inputs

def read_values(path):
    """Figures of one values.csv as dicts of row, where, corner, value, unit, netlist."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: values file is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise DatasheetError(f"{path}: empty values file")
    if lines[0] != COLUMNS:
        raise DatasheetError(f"{path}: header {lines[0]} is not {COLUMNS}")

    figures = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS) or not fields[0] or not fields[1].strip():
            raise DatasheetError(f"{path}:{number}: garbled line {','.join(fields)!r}")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {value!r} is not a number") from None
        if number_value != number_value:
            raise DatasheetError(f"{path}:{number}: value is nan")
        figures.append({"row": row, "where": where.strip(), "corner": where.split()[0],
                        "value": number_value, "unit": unit, "netlist": netlist})
    if not figures:
        raise DatasheetError(f"{path}: holds no figures")
    return figures


def read_config(path, root=ROOT):
    """Corners and rows of a signoff configuration, its includes first, marking the project's own rows."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: configuration is missing")
    config = tomllib.loads(path.read_text())
    corners, specs = [], []

    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = read_config(root / include, root)
        corners += included["corners"]
        specs += [dict(spec, project=False) for spec in included["specs"]]

    corners += config.get("corner", [])
    for spec in config.get("spec", []):
        if spec.get("min") is None and spec.get("max") is None:
            raise DatasheetError(f"{path}: row {spec.get('name')} has neither min nor max")
        specs.append(dict(spec, project=True))
    return {"corners": corners, "specs": specs}


def read_pending(path):
    """Keys and reasons of the pending list, in its order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: pending list is missing")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}:{number}: key {parts[0]!r} has no reason")
        entries.append((parts[0], parts[1].strip()))
    return entries


def is_pending(pending, name, row):
    key = f"{name}:spec:{row}"
    return any(fnmatch.fnmatchcase(key, pattern) for pattern, _ in pending)


def source_name(argument):
    """Configuration name and path of one --values argument, NAME=PATH or build/signoff/NAME/spec/values.csv."""
    if "=" in argument:
        name, path = argument.split("=", 1)
        return name, pathlib.Path(path)
    path = pathlib.Path(argument)
    return path.resolve().parent.parent.name, path


# Rows with their figures

def build_rows(sources, pending):
    """One entry per row of every configuration, with its figures, summary and state."""
    rows = []
    main_name = sources[0][0]
    for name, config, figures in sources:
        known = {spec["name"]: spec for spec in config["specs"]}
        for figure in figures:
            if figure["row"] not in known:
                raise DatasheetError(f"{name}: values name row {figure['row']!r}, which signoff/{name}.toml lacks")
        for spec in config["specs"]:
            own = [figure for figure in figures if figure["row"] == spec["name"]]
            entry = summarize(name, spec, own, is_pending(pending, name, spec["name"]))
            entry["main"] = name == main_name
            rows.append(entry)
    return rows


def summarize(name, spec, figures, pending=False):
    bench = spec["figure"].split(".")[0]
    if bench not in NETLIST:
        raise DatasheetError(f"row {spec['name']}: bench {bench!r} has no netlist entry in vco/datasheet.py")
    unit = spec.get("unit", "")
    for figure in figures:
        if figure["unit"] != unit:
            raise DatasheetError(f"row {spec['name']}: figure in {figure['unit']!r}, limit in {unit!r}")

    entry = {"config": name, "spec": spec, "netlist": NETLIST[bench], "unit": unit, "figures": figures,
             "pending": pending}
    if figures:
        typical = [figure for figure in figures if figure["corner"] == "tt"]
        entry["least"] = min(figure["value"] for figure in figures)
        entry["greatest"] = max(figure["value"] for figure in figures)
        entry["typical"] = worst_figure(spec, typical) if typical else None
        entry["worst"] = worst_figure(spec, figures)
        entry["margin"] = margin(spec, entry["worst"]["value"])
    entry["state"] = state(entry)
    return entry


def state(entry):
    if "worst" not in entry:
        words = NOT_MEASURED
    else:
        words = "met" if entry["margin"] >= 0 else "missed"
    if entry["spec"].get("stretch"):
        return f"{words}, stretch (gates nothing)"
    if entry["pending"]:
        return "pending" if "worst" not in entry else f"{words}, pending"
    return words


# Text

def number(value):
    return f"{value:.4g}"


def limit_text(spec):
    unit = spec.get("unit", "")
    bounds = []
    if spec.get("min") is not None:
        bounds.append(f"at least {number(spec['min'])} {unit}")
    if spec.get("max") is not None:
        bounds.append(f"at most {number(spec['max'])} {unit}")
    return " and ".join(bounds).strip()


def where_text(where):
    """'tt band=1 vtune=0.2 sample 2' as 'tt, low band, VTUNE 0.2 V, sample 2'."""
    words = where.split()
    parts = [words[0]]
    index = 1
    while index < len(words):
        key, _, value = words[index].partition("=")
        if value:
            parts.append(POINT_WORDS[key](value) if key in POINT_WORDS else words[index])
        elif index + 1 < len(words):
            parts.append(f"{key} {words[index + 1]}")
            index += 1
        else:
            parts.append(key)
        index += 1
    return ", ".join(parts)


def row_label(entry):
    spec = entry["spec"]
    notes = [ROW_NOTES[spec["name"]]] if spec["name"] in ROW_NOTES else []
    if spec.get("corners"):
        notes.append(", ".join(spec["corners"]))
    if spec.get("samples"):
        notes.append(f"{spec['samples']} mismatch samples")
    if not entry.get("main", True):
        notes.append(f"{entry['config']} alone")
    elif spec["project"]:
        notes.append("project row")
    if spec.get("stretch"):
        notes.append("stretch")
    return spec["name"] + (f" ({'; '.join(notes)})" if notes else "")


def cell(text):
    return str(text).replace("|", "\\|")


def electrical_table(rows):
    lines = ["| Parameter | Row | Min | Typ | Max | Unit | Limit | Netlist |",
             "|---|---|---|---|---|---|---|---|"]
    for entry in rows:
        spec = entry["spec"]
        if entry["figures"]:
            typical = number(entry["typical"]["value"]) if entry["typical"] else "no tt point"
            figures = [number(entry["least"]), typical, number(entry["greatest"])]
        else:
            figures = [NOT_MEASURED, "", ""]
        lines.append("| " + " | ".join(cell(text) for text in [
            spec.get("about", ""), row_label(entry), *figures, entry["unit"], limit_text(spec), entry["netlist"]]) + " |")
    return "\n".join(lines)


def margin_table(rows):
    lines = ["| Row | Limit | Worst | Where | Margin | State |", "|---|---|---|---|---|---|"]
    for entry in rows:
        if entry["figures"]:
            figures = [f"{number(entry['worst']['value'])} {entry['unit']}", where_text(entry["worst"]["where"]),
                       f"{entry['margin']:+.3g} {entry['unit']}"]
        else:
            figures = [NOT_MEASURED, "", ""]
        lines.append("| " + " | ".join(cell(text) for text in [
            row_label(entry), limit_text(entry["spec"]), *figures, entry["state"]]) + " |")
    return "\n".join(lines)


def pending_table(pending):
    lines = ["| Key | Reason |", "|---|---|"]
    lines += [f"| {cell(key)} | {cell(reason)} |" for key, reason in pending]
    return "\n".join(lines)


def corners_table(corners):
    lines = ["| Corner | Process | Supply | Temperature | res / cap / hbt | EN and BAND high level |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        passives = " / ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        level = corner.get("params", {}).get("vlogic")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | "
                     f"{passives} | {'' if level is None else f'{level} V'} |")
    return "\n".join(lines)


def results_table(rows):
    """The README's results: one line per row, with its worst figure."""
    lines = ["| Row | Limit | Worst figure, where | Netlist | State |", "|---|---|---|---|---|"]
    for entry in rows:
        if entry["figures"]:
            figure = f"{number(entry['worst']['value'])} {entry['unit']} at {where_text(entry['worst']['where'])}"
        else:
            figure = NOT_MEASURED
        lines.append("| " + " | ".join(cell(text) for text in [
            row_label(entry), limit_text(entry["spec"]), figure, entry["netlist"], entry["state"]]) + " |")
    return "\n".join(lines)


def range_text(rows, name):
    """A row's figures as 'least to greatest unit (netlist)', for a sentence of the template."""
    matches = [entry for entry in rows if entry["spec"]["name"] == name]
    if not matches:
        raise DatasheetError(f"template names row {name!r}, which no configuration has")
    entry = matches[0]
    if not entry["figures"]:
        return NOT_MEASURED
    span = number(entry["least"])
    if entry["greatest"] != entry["least"]:
        span += f" to {number(entry['greatest'])}"
    return f"{span} {entry['unit']} ({entry['netlist']})"


def figure_text(folder, file_name, caption):
    """An image if its file exists beside the datasheet, else a line saying it is not yet generated."""
    if (folder / file_name).is_file():
        return f"![{caption}]({file_name})"
    return f"*{caption} ({file_name}): not yet generated.*"


MARKER = re.compile(r"<!-- (generated|range|figure): ?(.*?) -->")


def fill_template(template, rows, pending, corners, run, values_paths, command, folder):
    texts = {
        "run": (f"Every figure in the tables below comes from the {run}, read from "
                + ", ".join(f"`{path}`" for path in values_paths) + "."),
        "run name": run,
        "electrical": electrical_table(rows),
        "margins": margin_table(rows),
        "pending": pending_table(pending),
        "corners": corners_table(corners),
    }
    used = set()

    def replace(match):
        kind, argument = match.group(1), match.group(2).strip()
        if kind == "generated":
            if argument not in texts:
                raise DatasheetError(f"template marker 'generated: {argument}' is unknown")
            used.add(argument)
            return texts[argument]
        if kind == "range":
            return range_text(rows, argument)
        file_name, _, caption = argument.partition("|")
        return figure_text(folder, file_name.strip(), caption.strip())

    body = MARKER.sub(replace, template)
    missing = {"run", "electrical", "margins", "pending"} - used
    if missing:
        raise DatasheetError(f"template lacks the markers {', '.join(sorted(missing))}")

    title, _, rest = body.partition("\n")
    notice = f"Generated by `{command}` from `doc/datasheet_template.md`; edit the template, not this file."
    return f"{title}\n\n{notice}\n{rest}"


def fill_readme(text, rows, run, command):
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1 or text.index(README_BEGIN) > text.index(README_END):
        raise DatasheetError(f"README needs one {README_BEGIN} followed by one {README_END}")
    head, _, rest = text.partition(README_BEGIN)
    _, _, tail = rest.partition(README_END)
    table = (f"{README_BEGIN}\n<!-- generated by `{command}`, as doc/datasheet.md; do not edit -->\n\n"
             f"Figures from the {run}, as in `doc/datasheet.md`.\n\n{results_table(rows)}\n\n{README_END}")
    return head + table + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", action="append", required=True,
                        help="signoff's spec/values.csv, as NAME=PATH or build/signoff/NAME/spec/values.csv")
    parser.add_argument("--run", required=True, help="words naming the run, e.g. 'clean-clone .ci/run of commit X'")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--configs", default="signoff", help="folder of the NAME.toml configurations")
    parser.add_argument("--template", default="doc/datasheet_template.md")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--readme", help="README whose results table is rewritten between its markers")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run that made the values files")
    command = "python3 -m vco.datasheet " + shlex.join(sys.argv[1:] if argv is None else argv)

    try:
        pending = read_pending(args.pending)
        sources, corners, values_paths = [], None, []
        for argument in args.values:
            name, path = source_name(argument)
            config = read_config(pathlib.Path(args.configs) / f"{name}.toml")
            figures = read_values(path)
            print(f"datasheet: {len(figures)} figures for {name} from {path}", flush=True)
            sources.append((name, config, figures))
            values_paths.append(path)
            corners = corners or config["corners"]
        rows = build_rows(sources, pending)

        out = pathlib.Path(args.out)
        text = fill_template(pathlib.Path(args.template).read_text(), rows, pending, corners, args.run,
                             values_paths, command, out.parent)
        out.write_text(text)
        measured = sum(1 for entry in rows if entry["figures"])
        print(f"datasheet: wrote {out}, {measured} of {len(rows)} rows measured, {len(pending)} pending items")
        if args.readme:
            readme = pathlib.Path(args.readme)
            readme.write_text(fill_readme(readme.read_text(), rows, args.run, command))
            print(f"datasheet: wrote the results table of {readme}")
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
