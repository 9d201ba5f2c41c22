# Production trim on the transistors

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from masvarel import meas, trim  # noqa: E402
from masvarel.post import READ_PERIODS, read_window, settle_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
TESTER_TEMP = 27
TESTER_VDD = 1.2
ENABLE = 0.1e-9
TESTER_STOP = "15.1n"  # settled at the tester's 27 C and 1.2 V on every process corner, as in the tune bench
PART_STOP = "22.1n"  # the 1.08 V corners settle by 21 ns, as in the osc bench
LEGS = " ".join([f"@n.xdut.xtail.xml{k}.nsg13_lv_nmos[ids]" for k in range(1, 15)] + [f"@n.xdut.xtail.xmlb{k}.nsg13_lv_nmos[ids]" for k in range(1, 13)])
TAIL_SUM = " + ".join(LEGS.split())
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set: run this bench through signoff")
    return value


def _circuit():
    # collect the top level and the bench parts that signoff does not supply
    top = (ROOT / "ip/masvarel_vco.sp").read_text()
    top = "\n".join(line for line in top.splitlines() if not line.lower().startswith(".include"))
    parts = [top]
    for name in ("ip/inductor.sp", "bench/div2_load.sp", "bench/stimulus.sp", "bench/pins.sp"):
        parts.append((ROOT / name).read_text())
    stdcells = Path(_environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    parts.append(f".include {stdcells}")
    return "\n".join(parts)


class Transistors:
    def __init__(self, folder, temp, vdd, stop, prefix):
        self.folder = folder
        self.stop = stop
        self.prefix = prefix
        self.temp = temp
        self.vdd = vdd
        self.runs = 0
        header = Path(_environment("SIGNOFF_HEADER")).read_text()

        # move the header to the chosen temperature and supply
        header = re.sub(r"(?mi)^\.temp .*$", f".temp {temp}", header)
        header = re.sub(r"(?mi)^\.param vdd=.*$", f".param vdd={vdd}", header)
        self.head = header + f"\n.include {_environment('SIGNOFF_NETLIST')}\n" + _circuit()

        # load the kit's compiled models
        osdi = Path(_environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in OSDI]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def run(self, band, tail, ctrl):
        self.runs += 1
        name = f"{self.prefix}_{self.runs:02d}"
        bits = {f"b{k}": (band >> k) & 1 for k in range(4)}
        bits.update({f"t{k}": (tail >> k) & 1 for k in range(3)})
        settings = " ".join(f"{key}={value}" for key, value in bits.items())
        deck = f"""Masvarel trim reading {name}
{self.head}
.param ten={ENABLE} kick=0.45
.param {settings} ctrl={ctrl}
.control
option method=gear
save v(lp) v(ln) i(vdd) v(xdut.xseries.xp) v(xdut.xseries.xn)
save {LEGS}
tran 4p {self.stop} 0 4p
let itail = {TAIL_SUM}
let xp = v(xdut.xseries.xp)
let xn = v(xdut.xseries.xn)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(lp) v(ln) i(vdd) itail xp xn
.endc
.end
"""
        (self.folder / f"{name}.sp").write_text(deck)
        print(f"{name}: band {band} tail {tail} CTRL {ctrl} V at {self.temp} C, {self.vdd} V", file=sys.stderr)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed on {name}, see {name}.log")
        table = meas.read_wrdata(self.folder / f"{name}.txt")
        t, differential = table["time"], table["v(lp)"] - table["v(ln)"]
        frequency, t_from, t_mid, t_to = read_window(t, differential)
        swing = meas.swing(t, differential, periods=READ_PERIODS)
        power = meas.power(t, table["i(vdd)"], self.vdd, frequency, periods=READ_PERIODS)
        return frequency, swing, power, settle_figures(table, t, t_from, t_mid, t_to)


def main():
    folder = Path(_environment("SIGNOFF_DIR"))
    temp = float(_environment("SIGNOFF_TEMP"))
    vdd = float(_environment("SIGNOFF_VDD"))

    # trim as the tester does, at its own temperature and supply
    tester = Transistors(folder, TESTER_TEMP, TESTER_VDD, TESTER_STOP, "tester")

    def read(band, tail, ctrl):
        frequency, swing, _, _ = tester.run(band, tail, ctrl)
        return trim.Reading(frequency, swing)

    result = trim.trim(read, target_v=trim.PRODUCTION_SWING)
    print(f"band = {result.band}")
    print(f"tail = {result.tail}")
    print(f"reads = {result.reads}")

    # measure the trimmed part at this corner's own temperature and supply
    part = Transistors(folder, temp, vdd, PART_STOP, "part")
    frequency, swing, power, settle = part.run(result.band, result.tail, trim.CTRL_MID)
    print(f"freq_ghz = {frequency / 1e9:.6g}")
    print(f"swing_v = {swing:.6g}")
    print(f"power_mw = {power * 1e3:.6g}")

    # tail current and X over the part's read window
    for key, value in settle.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (meas.MeasurementError, trim.TrimError, RuntimeError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
