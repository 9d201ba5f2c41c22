# Wiring resistance in a copy of the extracted cells

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    cell: str
    model: str
    terminal: int
    net: str
    count: int
    ohms: float
    path: str


def read_rules(path):
    # one rule a line: cell, model, terminal index, net pattern, device count, ohms, then the path
    rules = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split(None, 6)
        try:
            cell, model, terminal, net, count, ohms, label = words
            rule = Rule(cell, model, int(terminal), net, int(count), float(ohms), label)
            re.compile(net)
        except (ValueError, re.error):
            raise RuleError(f"{path} line {number} is garbled: {line}") from None
        if rule.ohms <= 0 or rule.count < 1 or rule.terminal < 0:
            raise RuleError(f"{path} line {number} needs positive ohms and count: {line}")
        rules.append(rule)
    if not rules:
        raise RuleError(f"{path} holds no rule")
    return rules


def _split(words):
    # a device line is its name, its terminals, its model and then its parameters
    first = next((i for i, word in enumerate(words) if "=" in word), len(words))
    return words[1:first - 1], words[first - 1]


def rewrite(text, rules):
    # route each matched device terminal through a resistor to its net
    lines, cell, added, found = [], None, 0, {rule: 0 for rule in rules}
    devices = [rule for rule in rules if rule.model != "port"]
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = None
        elif words and words[0][0] in "Xx" and cell is not None:
            terminals, model = _split(words)
            for rule in devices:
                if rule.cell != cell or rule.model != model or rule.terminal >= len(terminals):
                    continue
                net = terminals[rule.terminal]
                if not re.fullmatch(rule.net, net):
                    continue
                added += 1
                found[rule] += 1
                inner = f"{net}_rf{added}"
                words[1 + rule.terminal] = inner
                lines.append(f"Rrf{added} {net} {inner} {rule.ohms:g}")
            line = " ".join(words)
        lines.append(line)

    # put a shared strap between a cell's port and everything inside that touches it
    for rule in (rule for rule in rules if rule.model == "port"):
        added += 1
        inner = f"{rule.net}_rf{added}"
        inside, result = False, []
        for line in lines:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                inside = words[1] == rule.cell
                if inside and rule.net not in words[2:]:
                    raise RuleError(f"cell {rule.cell} has no port {rule.net}")
                found[rule] += inside
            elif words and words[0].lower() == ".ends":
                if inside:
                    result.append(f"Rrf{added} {rule.net} {inner} {rule.ohms:g}")
                inside = False
            elif inside and words and words[0][0] in "XxCcRr":
                count = len(_split(words)[0]) if words[0][0] in "Xx" else 2
                words[1:1 + count] = [inner if net == rule.net else net for net in words[1:1 + count]]
                line = " ".join(words)
            result.append(line)
        lines = result
    for rule, count in found.items():
        if count != rule.count:
            raise RuleError(f"rule for {rule.path} matched {count} devices, not {rule.count}")
    return "\n".join(lines) + "\n", added


def rerun(folder, target, rules):
    # copy one bench run, put the resistors in its cells and run it again
    folder, target = Path(folder), Path(target)
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(folder, target, ignore=shutil.ignore_patterns("*.txt"))
    text, added = rewrite((folder / "cells.spice").read_text(), rules)
    (target / "cells.spice").write_text(text)
    init = next((p / "spice/.spiceinit" for p in folder.parents if (p / "spice/.spiceinit").exists()), None)
    if init is None:
        raise RuleError(f"no spice/.spiceinit above {folder}")
    shutil.copy(init, target / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True)
    (target / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuleError(f"ngspice failed in {target}: see run.log")

    return added, post(target, folder.parent.name)


def post(folder, bench):
    # read a run's figures with the bench's own post-processing, at the run's own supply
    vdd = re.search(r"^\.param vdd=([0-9.eE+-]+)", (folder / "run.sp").read_text(), re.M)
    if vdd is None:
        raise RuleError(f"{folder}/run.sp sets no vdd")
    result = subprocess.run([sys.executable, str(ROOT / "python/masvarel/post.py"), bench], cwd=ROOT,
                            capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd.group(1)))
    if result.returncode != 0:
        raise RuleError(f"post-processing of {folder} failed: {result.stderr.strip()}")
    return figures(result.stdout)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+|nan|inf)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise RuleError("the bench printed no figure")
    return found


def main(argv):
    if len(argv) != 4:
        print("usage: rf_loss.py SIGNOFF_RUN RULES OUT", file=sys.stderr)
        return 2
    run, rules, out = Path(argv[1]), read_rules(argv[2]), Path(argv[3])
    folders = sorted(p.parent for p in run.glob("spec/*/*/cells.spice"))
    if not folders:
        print(f"rf_loss: {run} holds no bench run", file=sys.stderr)
        return 1
    for folder in folders:
        bench, corner = folder.parent.name, folder.name
        print(f"rf_loss: {bench} at {corner}, with the wiring resistance", flush=True)
        base = post(folder, bench)
        added, loss = rerun(folder, out / bench / corner, rules)
        print(f"  {added} resistors")
        for name in sorted(base):
            if name in loss:
                print(f"  {name}: {base[name]:.6g} without, {loss[name]:.6g} with wiring")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
