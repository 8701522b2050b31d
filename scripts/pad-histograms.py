import argparse
import csv
import json
import math
import pathlib
import statistics

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

KIT_HEADER = ["cell", "corner", "arc_class", "related_pin", "pin", "timing_type", "table", "slew_ns", "load_pf",
              "ours_ns", "kit_ns", "rel_err"]
CLASSES = {("OUT", "PAD"): "output", ("OE_N", "PAD"): "three_state", ("PAD", "IN"): "input"}
TITLES = {"output": "pad output, OUT to PAD", "three_state": "pad enable and disable, OE_N to PAD",
          "input": "pad input, PAD to IN"}
PADS = {"sky130_fd_io__top_gpiov2", "sky130_fd_io__top_gpio_ovtv2"}
SOURCES = {"kit": "ours / kit - 1", "signoff": "table / ngspice - 1"}
PATH_HEADER = ["cell", "pin", "corner", "edge", "ngspice_ps", "sta_ps", "rel_err"]
PATH_TITLES = {"core_path": "core cell into the pad pin, OpenSTA against ngspice",
               "wire": "wire delay, OpenSTA against ngspice on a ramp"}
PATH_WORDS = {"pin": ["out", "oe_n"], "corner": ["mean", "low", "high"], "edge": ["rise", "fall"]}

# a written rel_err may differ from the one its two written times give by the rounding of the three numbers
REL_ERR_AGREEMENT = 1e-4


def fail(message):
    raise SystemExit(f"pad-histograms: {message}")


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        fail(f"{path}: cannot open: {error.strerror}")


def number(path, line, name, text):
    try:
        value = float(text)
    except ValueError:
        fail(f"{path}:{line}: {name} '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{path}:{line}: {name} '{text}' is not finite")
    return value


def read_kit(path):
    rows = list(csv.reader(read_text(path).splitlines()))
    if not rows or rows[0] != KIT_HEADER:
        fail(f"{path}:1: expected the header '{','.join(KIT_HEADER)}'")
    entries = []
    for line, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(KIT_HEADER):
            fail(f"{path}:{line}: expected {len(KIT_HEADER)} fields, found {len(row)}")
        field = dict(zip(KIT_HEADER, row))
        if field["arc_class"] not in TITLES:
            fail(f"{path}:{line}: arc_class '{field['arc_class']}' is not output, three_state or input")
        pins = (field["related_pin"], field["pin"])
        if CLASSES.get(pins) != field["arc_class"]:
            fail(f"{path}:{line}: {pins[0]} to {pins[1]} is no arc of class {field['arc_class']}")
        for name in ("slew_ns", "load_pf"):
            number(path, line, name, field[name])
        ours = number(path, line, "ours_ns", field["ours_ns"])
        kit = number(path, line, "kit_ns", field["kit_ns"])
        written = number(path, line, "rel_err", field["rel_err"])
        if ours <= 0.0 or kit <= 0.0:
            fail(f"{path}:{line}: ours_ns and kit_ns must be positive")
        error = ours / kit - 1.0
        if abs(written - error) > REL_ERR_AGREEMENT:
            fail(f"{path}:{line}: rel_err {field['rel_err']} is not ours_ns / kit_ns - 1 = {error:.6g}")
        where = (f"{field['cell']} {field['corner']} {field['table']} at {field['slew_ns']} ns, "
                 f"{field['load_pf']} pF")
        entries.append((field["arc_class"], error, where))
    return entries


def read_path(path, arc_class):
    rows = list(csv.reader(read_text(path).splitlines()))
    if not rows or rows[0] != PATH_HEADER:
        fail(f"{path}:1: expected the header '{','.join(PATH_HEADER)}'")
    entries = []
    for line, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(PATH_HEADER):
            fail(f"{path}:{line}: expected {len(PATH_HEADER)} fields, found {len(row)}")
        field = dict(zip(PATH_HEADER, row))
        if not field["cell"]:
            fail(f"{path}:{line}: the cell is empty")
        for name, words in PATH_WORDS.items():
            if field[name] not in words:
                fail(f"{path}:{line}: {name} '{field[name]}' is not {', '.join(words[:-1])} or {words[-1]}")
        simulated = number(path, line, "ngspice_ps", field["ngspice_ps"])
        timed = number(path, line, "sta_ps", field["sta_ps"])
        written = number(path, line, "rel_err", field["rel_err"])
        if simulated <= 0.0 or timed <= 0.0:
            fail(f"{path}:{line}: ngspice_ps and sta_ps must be positive")
        error = timed / simulated - 1.0
        if abs(written - error) > REL_ERR_AGREEMENT:
            fail(f"{path}:{line}: rel_err {field['rel_err']} is not sta_ps / ngspice_ps - 1 = {error:.6g}")
        where = f"{field['cell']}.{field['pin']}.{field['corner']}.{field['edge']} in {path}"
        entries.append((arc_class, error, where))
    if not entries:
        fail(f"{path}:{len(rows)}: no row after the header")
    return entries


def read_signoff(path):
    try:
        report = json.loads(read_text(path))
        items = report["checks"]["arcs"]["items"]
    except json.JSONDecodeError as error:
        fail(f"{path}:{error.lineno}: not JSON: {error.msg}")
    except (KeyError, TypeError):
        fail(f"{path}: no items of an arcs check")
    if not isinstance(items, list):
        fail(f"{path}: the arcs check's items are not a list")
    entries = []
    ignored = 0
    for item in items:
        name = item.get("name", "") if isinstance(item, dict) else ""
        parts = name.split("/")
        if len(parts) < 3:
            fail(f"{path}: arcs item '{name}' is not CELL/CORNER/KIND/...")
        if parts[2] not in ("delay", "slew"):
            continue
        if parts[0] not in PADS:
            ignored += 1
            continue
        if len(parts) < 5 or parts[3].count("-") != 1:
            fail(f"{path}: arcs item '{name}' is not CELL/CORNER/KIND/RELATED-PIN/EDGE")
        related, pin = parts[3].split("~")[0].split("-")
        if (related, pin) not in CLASSES:
            fail(f"{path}: arcs item '{name}' is of no pad arc class")
        table = item.get("table_ps")
        simulated = item.get("ngspice_ps")
        if not isinstance(simulated, list):
            simulated = [simulated]
        values = [table] + simulated
        if not simulated or not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0.0
                                    for value in values):
            fail(f"{path}: arcs item '{name}' has no positive table_ps and ngspice_ps")
        # signoff runs an arc from several starting states, and the farthest run is taken so that none is hidden
        errors = [table / value - 1.0 for value in simulated]
        error = max(errors, key=abs)
        entries.append((CLASSES[(related, pin)], error, f"{name} in {path}"))
    return entries, ignored


def draw(target, title, ratio, errors):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.hist([100.0 * error for error in errors], bins=30, histtype="stepfilled", alpha=0.6)
    axes.set_xlabel(f"relative error, {ratio} (%)")
    axes.set_ylabel("entries")
    axes.set_title(f"{title}, {len(errors)} entries", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    return target


def summarise(prefix, found, target, title, ratio):
    errors = [entry[1] for entry in found]
    worst = max(found, key=lambda entry: abs(entry[1]))
    print(f"{prefix}.count = {len(found)}")
    print(f"{prefix}.median_abs_rel_err = {statistics.median(abs(error) for error in errors):.6g}")
    print(f"{prefix}.worst_rel_err = {worst[1]:.6g}")
    print(f"{prefix}.worst_at = {worst[2]}")
    print(f"{prefix}.histogram = {draw(target, title, ratio, errors)}")


def main():
    parser = argparse.ArgumentParser(description="Error histograms of the pad arcs, core paths and wire delays.")
    parser.add_argument("output_folder")
    parser.add_argument("--kit", nargs="+", default=[], metavar="CSV", help="kit comparison files")
    parser.add_argument("--signoff", nargs="+", default=[], metavar="REPORT", help="signoff's report.json")
    parser.add_argument("--paths", nargs="+", default=[], metavar="CSV", help="core path delays of core-path-check")
    parser.add_argument("--wires", nargs="+", default=[], metavar="CSV", help="wire delays of core-wires-check")
    arguments = parser.parse_args()
    if not (arguments.kit or arguments.signoff or arguments.paths or arguments.wires):
        fail("give kit comparison files (--kit), signoff reports (--signoff), core path delays (--paths) "
             "or wire delays (--wires)")

    entries = {"kit": [], "signoff": []}
    for path in arguments.kit:
        entries["kit"] += read_kit(path)
    ignored = 0
    for path in arguments.signoff:
        found, skipped = read_signoff(path)
        entries["signoff"] += found
        ignored += skipped
    path_entries = {"core_path": [], "wire": []}
    for path in arguments.paths:
        path_entries["core_path"] += read_path(path, "core_path")
    for path in arguments.wires:
        path_entries["wire"] += read_path(path, "wire")

    given = [source for source in SOURCES if getattr(arguments, source)]
    for arc_class in TITLES:
        if given and not any(entry[0] == arc_class for source in given for entry in entries[source]):
            fail(f"class {arc_class} has no entry in any source given ({', '.join(given)})")

    output_folder = pathlib.Path(arguments.output_folder)
    output_folder.mkdir(parents=True, exist_ok=True)
    for arc_class in TITLES:
        drawn = []
        for source in given:
            found = [entry for entry in entries[source] if entry[0] == arc_class]
            if not found:
                continue
            summarise(f"{arc_class}.{source}", found, output_folder / f"pad_{arc_class}_{source}.png",
                      f"{TITLES[arc_class]}, {source}", SOURCES[source])
            drawn.append(source)
        if len(drawn) == 1:
            print(f"{arc_class}.drawn_from = {drawn[0]} only")
    for arc_class, found in path_entries.items():
        if found:
            summarise(arc_class, found, output_folder / f"path_{arc_class}.png", PATH_TITLES[arc_class],
                      "OpenSTA / ngspice - 1")
    if arguments.signoff:
        print(f"signoff.items_of_other_cells = {ignored}")


if __name__ == "__main__":
    main()
