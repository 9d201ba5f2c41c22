# Merged against per-finger extraction

import re
import subprocess
import sys
from pathlib import Path

TOLERANCE_PCT = 0.5

# each drawn cell's own bench, and the figures that must agree
CHECKS = {
    "vco_core": ("gneg", ("gneg_ms", "cdiff_ff", "c_lp_ff", "c_ln_ff")),
    "vco_coarse": ("coarse_ratio", ("c_on_ff", "c_off_ff", "on_off_ratio")),
    "vco_series": ("span", ("span_b15_ff", "span_b0_ff")),
}


def figures(output, bench):
    # read the bench's line "BENCH typical: name=value, ..." from signoff sim's output
    lines = [line for line in output.splitlines() if line.startswith(f"{bench} typical: ")]
    if len(lines) != 1:
        raise ValueError(f"expected one line of {bench} figures, found {len(lines)}")
    found = {}
    for item in lines[0].split(": ", 1)[1].split(", "):
        match = re.fullmatch(r"(\w+)=([-+0-9.eE]+)", item.strip())
        if not match:
            raise ValueError(f"unreadable figure {item!r}")
        found[match.group(1)] = float(match.group(2))
    return found


def compare(fingers, merged, names):
    # every named figure must be in both runs and agree within the tolerance
    rows = []
    for name in names:
        if name not in fingers or name not in merged:
            raise ValueError(f"figure {name} is missing from a run")
        if fingers[name] == 0:
            raise ValueError(f"figure {name} is zero in the per-finger run")
        error = 100.0 * (merged[name] - fingers[name]) / abs(fingers[name])
        rows.append((name, fingers[name], merged[name], error, abs(error) <= TOLERANCE_PCT))
    return rows


def simulate(config, bench, out):
    result = subprocess.run(["signoff", "sim", str(config), bench, "--corner", "typical", "--out", str(out)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"signoff sim {config} {bench} failed:\n{result.stdout}{result.stderr}")
    return figures(result.stdout, bench)


def main(argv):
    cells = argv[1:] or list(CHECKS)
    root = Path("build/merge-check")
    root.mkdir(parents=True, exist_ok=True)
    failed = 0
    for cell in cells:
        bench, names = CHECKS[cell]

        # point a copy of the cell's configuration at the merged netlist
        config = root / f"{cell}.toml"
        text = Path(f"signoff/{cell}.toml").read_text()
        config.write_text(f'{text}\n[[cell]]\nname = "{cell}"\nextracted = "build/merged/{cell}.spice"\n')

        print(f"merge_check: {cell}: {bench} at typical, per-finger and merged")
        fingers = simulate(f"signoff/{cell}.toml", bench, root / f"{cell}-fingers")
        merged = simulate(config, bench, root / f"{cell}-merged")
        for name, first, second, error, good in compare(fingers, merged, names):
            print(f"  {name}: per-finger {first:.6g}, merged {second:.6g}, {error:+.3f}% {'ok' if good else 'DIFFERS'}")
            failed += not good
    print(f"merge_check: {failed} figures differ by more than {TOLERANCE_PCT}%")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
