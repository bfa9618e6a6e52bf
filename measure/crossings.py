"""Table of every row's figure at the crossings of the corners, from one 'signoff sim' of tb/crossings.toml."""
import csv
import re
import sys
import tomllib
from pathlib import Path

from measure.common import MeasureError, main_guard

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = ("cold_fast_passives", "hot_low_supply", "hot_low_supply_slow_passives",
             "slow_mos_fast_passives", "fast_mos_slow_passives")
# figures printed by the benches that no row judges
EXTRA = (("transfer", "run.log", "tau_f_over_tpeak_low", "at least 110"),
         ("transfer", "run.log", "tau_f_over_tpeak_high", "at least 110"),
         *(("transfer", "run.log", f"tau_f_over_tpeak_{setting}_{range_name}", "none")
           for setting in ("050", "150", "200") for range_name in ("low", "high")),
         ("stability", "command.log", "pm_csa_open_low_deg", "none"),
         ("stability", "command.log", "pm_csa_open_high_deg", "none"))


def read_values(path, corners):
    """Row name to corner to the list of values that signoff wrote for it (one a sample), and the netlists."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing; did the crossings run finish?")
    values = {}
    netlists = set()
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path} has no row, where and value columns")
        for line in reader:
            corner = line["where"].split()[0].rstrip(",")
            if corner not in corners:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: {line['row']} at {line['where']} is not a number") from None
            values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
            netlists.add(line.get("netlist") or "unknown")
    return values, netlists


def read_figure(path, name):
    """The last value printed as 'name = number' in a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", path.read_text(), re.M)
    if not found:
        raise MeasureError(f"{path} prints no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {found[-1]} is not a number") from None


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def outside(row, values):
    """True where any value falls outside the row's limits."""
    return any(("min" in row and value < row["min"]) or ("max" in row and value > row["max"]) for value in values)


def cell(values):
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


HEADER = """# Crossings of the corners

The sign-off corners move process, passives, supply and temperature together. These runs cross them, as the
specification's ranges allow: slow transistors cold at low supply with fast passives, fast transistors hot at low
supply with fast and with slow passives, and each kind of transistor with the other kind of passives at 3.3 V and
27 C. Rows bound at the typical corner alone and the stretch row are left out. The locked rows come first, then
the project's own rows (baseline and the other peaking settings), and the last lines are figures that no row
judges.

| Crossing | Transistors | Passives | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| cold_fast_passives | ss | bcs | 3.0 | -40 |
| hot_low_supply | ff | bcs | 3.0 | 85 |
| hot_low_supply_slow_passives | ff | wcs | 3.0 | 85 |
| slow_mos_fast_passives | ss | bcs | 3.3 | 27 |
| fast_mos_slow_passives | ff | wcs | 3.3 | 27 |

"""


def table(spec, rows, corners):
    values, netlists = read_values(spec / "values.csv", corners)
    missed = []
    lines = ["| Figure | Unit | Limit | " + " | ".join(corners) + " |", "|---" * (3 + len(corners)) + "|"]
    for row in rows:
        if row.get("corners") == ["tt"] or row.get("stretch"):
            continue
        found = values.get(row["name"])
        if not found or set(found) != set(corners):
            raise MeasureError(f"row {row['name']} has no value at every crossing")
        missed += [f"{row['name']} at {corner}" for corner in corners if outside(row, found[corner])]
        lines.append(f"| {row['about']} | {row.get('unit', '')} | {limit_text(row)} | "
                     + " | ".join(cell(found[corner]) for corner in corners) + " |")
    for bench, log, name, limit in EXTRA:
        figures = [read_figure(spec / bench / corner / log, name) for corner in corners]
        if limit.startswith("at least"):
            bound = float(limit.split()[-1])
            missed += [f"{name} at {corner}" for corner, figure in zip(corners, figures) if figure < bound]
        lines.append(f"| `{bench}.{name}` |  | {limit} | " + " | ".join(f"{figure:.4g}" for figure in figures) + " |")
    source = (f"Generated by measure/crossings.py from `make crossings`, which runs `signoff sim tb/crossings.toml` "
              f"with every channel bench at the five crossings; netlist: {', '.join(sorted(netlists))}, as signoff "
              f"labels a run while any block is simulated from its schematic. The drawn core (`csa`) is simulated "
              f"from its extraction, as in the sign-off.")
    verdict = ("Every row and both time-constant ratios hold at every crossing." if not missed
               else "Missed: " + ", ".join(missed) + ".")
    return HEADER + source + " " + verdict + "\n\n" + "\n".join(lines) + "\n"


def main():
    spec = Path(sys.argv[1])
    limits = tomllib.loads((ROOT / "signoff/channel.limits.toml").read_text())
    own = tomllib.loads((ROOT / "signoff/channel.toml").read_text())
    rows = [row for row in limits["spec"] + own.get("spec", []) if not row["name"].startswith("model")]
    print(table(spec, rows, CROSSINGS), end="")


if __name__ == "__main__":
    main_guard(main)
