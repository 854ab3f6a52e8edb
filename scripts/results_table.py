"""Print the README's results tables from a signoff run.

Usage: python3 scripts/results_table.py BUILD_SIGNOFF_DIR

Reads spec/table.md of rotlyn and rotlyn_crossed under BUILD_SIGNOFF_DIR (the build/signoff
folder of a CI run) and adds one column, View, naming what the row's bench simulates:
the whole regulator or the reference with the bandgap core extracted and every other
block from its schematic, the level shifter alone, the RTL, the model, the routed
sequencer, or the drawn core. The row's
bench is found from its 'about' text and 'figure' in the configuration files. The tables
in the README's Results section are this script's output.
"""
import sys
import tomllib
from pathlib import Path

CONFIGS = ["signoff/rotlyn.limits.toml", "signoff/rotlyn.toml", "signoff/rotlyn_crossed.toml"]
VIEW = {
    "level_shifter": "schematic",
    "seq_rtl": "RTL",
    "seq_reset": "RTL",
    "core_rules": "drawn core",
    "model": "model against transistors (core extracted)",
    "seq_bench": "RTL around the model",
    "seq_flow": "routed sequencer",
}
EXTRACTED = "core extracted, rest schematic"


def benches():
    """Map each row's 'about' text to its bench."""
    out = {}
    for name in CONFIGS:
        for row in tomllib.load(open(name, "rb")).get("spec", []):
            out[row["about"]] = row["figure"].split(".")[0]
    return out


def table(path, bench_of):
    lines = Path(path).read_text().strip().split("\n")
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        sys.exit(f"error: {path} is not a signoff results table")
    out = [lines[0] + " View |", lines[1] + "---|"]
    for line in lines[2:]:
        about = line.split("|")[1].strip()
        if about not in bench_of:
            sys.exit(f"error: no row of the configuration is about '{about}'")
        if "not measured" in line and "(stretch)" not in line:
            view = "not built"
        else:
            view = VIEW.get(bench_of[about], EXTRACTED)
        out.append(f"{line} {view} |")
    return "\n".join(out)


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    root = Path(sys.argv[1])
    bench_of = benches()
    print(table(root / "rotlyn/spec/table.md", bench_of))
    print()
    print(table(root / "rotlyn_crossed/spec/table.md", bench_of))


if __name__ == "__main__":
    main()
