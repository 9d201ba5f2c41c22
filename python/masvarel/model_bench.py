# Tuning and phase-noise model bench

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from masvarel import meas, model  # noqa: E402
from masvarel.post import read_window, settle_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TARGET = 4.9e9
TAIL_CODE = 4
CTRL_MID = 0.6
ENDS = (model.CTRL_LOW, model.CTRL_HIGH)
AC_SWEEP = (3.8e9, 6.4e9, 27)
STOP = "15.1n"
STOP_LOW_SUPPLY = "22.1n"  # the 1.08 V corners settle by 21 ns, as in the tune bench
# The transients are most of the bench's CPU, and a fault reruns the bench at three corners at once,
# so they are split over four ngspice runs of one thread each.
TRANSIENT_WORKERS = 4
ENABLE_LINE = "VEN enin 0 PWL(0 0 {ten} 0 {ten+20p} {vdd})"
INDUCTOR_LINE = "XIND lp ln 0 inductor"


class BenchError(Exception):
    pass


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def _say(name, value):
    print(f"{name} = {value:.6g}")


def _label(band, ctrl):
    return f"b{band:02d}_c{ctrl:.1f}".replace(".", "p")


# simulation outputs

def read_table(path, scale, columns):
    """Columns of a wrdata file with its vector names; the first column must be the scale."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data row")

    # Some noise sources are named with spaces (the kit's resistors), so a header word that starts
    # no vector name is joined to the name before it.
    starts = (scale, "onoise_", "inoise_") + tuple(name.lower() for name in columns)
    names = []
    for word in lines[0].lower().split():
        if names and not word.startswith(starts):
            names[-1] += " " + word
        else:
            names.append(word)
    if names[0] != scale:
        raise BenchError(f"{path} does not start with a {scale} column")

    # parse every row, so that a garbled file fails whatever is asked of it
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path} line {number} has {len(fields)} values, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric") from None
    data = np.array(rows).T

    # keep the first column of each name
    table = {}
    for name, values in zip(names, data):
        table.setdefault(name, values)
    wanted = [scale] + [name.lower() for name in columns]
    absent = [name for name in wanted if name not in table]
    if absent:
        raise BenchError(f"{path} has no column {', '.join(absent)}")
    for name in wanted:
        if not np.all(np.isfinite(table[name])):
            raise BenchError(f"{path} column {name} holds a value that is not finite")
    return table


def read_records(text, labels, names):
    """Scalars echoed by a deck as 'record LABEL NAME VALUE'."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 4 or fields[0] != "record":
            continue
        try:
            value = float(fields[3])
        except ValueError:
            raise BenchError(f"record {fields[1]} {fields[2]} is not a number: {fields[3]}") from None
        if not math.isfinite(value):
            raise BenchError(f"record {fields[1]} {fields[2]} is not finite")
        found.setdefault(fields[1], {})[fields[2]] = value
    for label in labels:
        for name in names:
            if name not in found.get(label, {}):
                raise BenchError(f"the deck printed no record {name} for {label}")
    return found


def device_totals(table):
    """Each device's own output noise from a noise plot written whole, without its partial sources."""
    names = [name for name in table if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    known = set(names)
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter == "_" and index > len("onoise_")]
        if any(name[:index] in known for index in cuts):
            continue
        values = table[name]
        if not np.all(np.isfinite(values)):
            raise BenchError(f"noise of {name} is not finite")
        totals[name[len("onoise_"):]] = float(values[0]) ** 2
    if not totals:
        raise BenchError("the noise plot holds no device contribution")
    return totals


# devices found by their connections

def _subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    body = match.group(1).replace("\n+", " ")
    devices = []
    for line in body.splitlines()[1:]:
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and re.fullmatch(r"sg13_lv_[np]mos", fields[5].lower()):
            devices.append((fields[0].lower(), [field.lower() for field in fields[1:5]], fields[5].lower()))
    return devices


def core_pairs(text):
    # NMOS pair: gate on one tank node, channel from the other to TAIL; PMOS pair: the same to VDD
    pairs = {"sg13_lv_nmos": [], "sg13_lv_pmos": []}
    rails = {"sg13_lv_nmos": "tail", "sg13_lv_pmos": "vdd"}
    for name, (drain, gate, source, _), kind in _subcircuit(text, "vco_core"):
        if gate not in ("lp", "ln"):
            continue
        other = "ln" if gate == "lp" else "lp"
        if {drain, source} == {other, rails[kind]}:
            pairs[kind].append(name)
    for kind, names in pairs.items():
        if len(names) != 2:
            raise BenchError(f"found {len(names)} cross-coupled {kind} devices in vco_core, expected 2: {names}")
    return pairs["sg13_lv_nmos"], pairs["sg13_lv_pmos"]


def hold_devices(text):
    # X holds: NMOS from xp or xn to VSS with the gate on VDD
    holds = {}
    for name, (drain, gate, source, _), kind in _subcircuit(text, "vco_series"):
        if kind != "sg13_lv_nmos" or gate != "vdd":
            continue
        for side in ("xp", "xn"):
            if {drain, source} == {side, "vss"}:
                holds.setdefault(side, []).append(name)
    if sorted(holds) != ["xn", "xp"]:
        raise BenchError(f"found no X hold on both sides of vco_series: {holds}")
    return holds


# decks

def _replace(text, old, new, source):
    if old not in text:
        raise BenchError(f"{source} no longer holds the line '{old}'")
    return text.replace(old, new)


class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.running = []
        self.vdd = float(_environment("SIGNOFF_VDD"))
        self.temperature = model.kelvin(_environment("SIGNOFF_TEMP"))
        self.netlist_path = _environment("SIGNOFF_NETLIST")
        netlist = Path(self.netlist_path).read_text()
        self.nmos, self.pmos = core_pairs(netlist)
        self.holds = hold_devices(netlist)
        self.header = Path(_environment("SIGNOFF_HEADER")).read_text()
        supply = re.search(r"(?mi)^\.param vdd\s*=\s*(\S+)", self.header)
        if not supply or not math.isclose(float(supply.group(1)), self.vdd):
            raise BenchError("the header's vdd differs from SIGNOFF_VDD")
        self.stdcells = Path(_environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

        # load the kit's compiled models
        osdi = Path(_environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in OSDI]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def _gm(self, device):
        kind = "nsg13_lv_nmos" if device in self.nmos else "nsg13_lv_pmos"
        return f"@n.xdut.xcore.{device}.{kind}[gm]"

    def _ids(self, device):
        return f"@n.xdut.xcore.{device}.nsg13_lv_nmos[ids]"

    def circuit(self, kind):
        top = (ROOT / "ip/masvarel_vco.sp").read_text()
        top = "\n".join(line for line in top.splitlines() if not line.lower().startswith(".include"))
        stimulus = (ROOT / "bench/stimulus.sp").read_text()
        pins = (ROOT / "bench/pins.sp").read_text()
        extra = ""
        if kind != "tran":
            # hold EN high, so that the operating point is the running circuit's
            pins = _replace(pins, ENABLE_LINE, "VEN enin 0 {vdd}", "bench/pins.sp")
            extra = TAIL_COPY
        if kind == "tank":
            stimulus = _replace(stimulus, INDUCTOR_LINE, INDUCTOR_LINE, "bench/stimulus.sp")
            extra += TANK_PROBE
        elif kind == "held":
            stimulus = _replace(stimulus, INDUCTOR_LINE, HELD_PROBE, "bench/stimulus.sp")
        parts = [self.header, f".include {self.netlist_path}", top]
        parts += [(ROOT / name).read_text() for name in ("ip/inductor.sp", "bench/div2_load.sp")]
        parts += [stimulus, pins, extra, f".include {self.stdcells}", ".param ten=0.1n kick=0.45"]
        return "\n".join(parts)

    def run(self, name, title, kind, control):
        return self.run_together([(name, title, kind, control)])[0]

    def folder_of(self, name, count):
        return self.folder if count == 1 else self.folder / name

    def run_together(self, runs):
        return self.finish(self.start(runs))

    def start(self, runs, shared=True):
        # each deck in its own folder, all at once, one ngspice thread each; a group that runs
        # beside another keeps its own folders (shared=False)
        started = []
        for name, title, kind, control in runs:
            folder = self.folder_of(name, len(runs)) if shared else self.folder / name
            folder.mkdir(exist_ok=True)
            if folder != self.folder:
                (folder / ".spiceinit").write_text((self.folder / ".spiceinit").read_text())
            deck = f"{title}\n{self.circuit(kind)}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n"
            (folder / f"{name}.sp").write_text(deck)
            # straight to a file: a run's output passes a pipe's buffer, and a pipe read only
            # after the run before it would hold each run until then
            with open(folder / f"{name}.log", "w") as log:
                process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT)
            started.append((name, folder, process))
            self.running.append(process)
        return started

    def stop(self):
        # a failure elsewhere leaves no ngspice run behind
        for process in self.running:
            if process.poll() is None:
                process.kill()
                process.wait()

    def finish(self, started):
        # wait for every run, then check each
        outputs = []
        for name, folder, process in started:
            process.wait()
            self.running.remove(process)
            output = (folder / f"{name}.log").read_text()
            outputs.append((name, process.returncode, output))
        for name, code, output in outputs:
            if code != 0:
                raise BenchError(f"ngspice failed on {name}, see {name}.log")
            failures = [line for line in output.splitlines()
                        if re.search(r"(?i)simulation\(s\) aborted|no such vector|is not available|error:", line)]
            if failures:
                raise BenchError(f"{name}: {failures[0].strip()} (see {name}.log)")
        return [output for _, _, output in outputs]

    @staticmethod
    def _codes(band, tail, ctrl):
        settings = [f"alterparam b{k} = {(band >> k) & 1}" for k in range(4)]
        settings += [f"alterparam t{k} = {(tail >> k) & 1}" for k in range(3)]
        return "\n".join(settings + [f"alterparam ctrl = {ctrl}", "reset"])

    def _sources(self, band, tail, ctrl):
        # Each reset reloads the kit's models, so the small-signal decks alter the code sources instead.
        settings = [f"alter vb{k} dc = {((band >> k) & 1) * self.vdd}" for k in range(4)]
        for k in range(3):
            level = ((tail >> k) & 1) * self.vdd
            settings += [f"alter vt{k} dc = {level}", f"alter vt{k}copy dc = {level}"]
        return "\n".join(settings + [f"alter vctrl dc = {ctrl}"])

    def _operating_point(self, label):
        # core gm, tail current and TAIL voltage at the bias point
        lines = []
        for key, device in zip(("gm_n1", "gm_n2", "gm_p1", "gm_p2"), self.nmos + self.pmos):
            lines += [f"let value = {self._gm(device)}", f'echo "record {label} {key} $&value"']
        lines += [f"let value = abs({self._ids(self.nmos[0])}) + abs({self._ids(self.nmos[1])})",
                  f'echo "record {label} itail $&value"']
        return lines

    # AC runs of the tank, tail code 4
    def tank(self):
        start, stop, points = AC_SWEEP
        lines = []
        for band in range(16):
            for ctrl in ENDS:
                label = _label(band, ctrl)
                lines += [self._sources(band, TAIL_CODE, ctrl), f"ac lin {points} {start} {stop}"]
                lines += TANK_VECTORS + [f"wrdata ac_{label}.txt gext bext gind bind"]
                lines += self._operating_point(label)

        # tail current of every code
        for tail in range(8):
            lines += [self._sources(8, tail, CTRL_MID), "op"] + self._operating_point(f"t{tail}")
        output = self.run("tank", "Masvarel model: AC runs of the tank", "tank", "\n".join(lines))

        labels = [_label(band, ctrl) for band in range(16) for ctrl in ENDS]
        records = read_records(output, labels + [f"t{tail}" for tail in range(8)], ["gm_n1", "gm_n2", "gm_p1", "gm_p2", "itail"])
        tables = {label: read_table(self.folder / f"ac_{label}.txt", "frequency", ["gext", "bext", "gind", "bind"]) for label in labels}
        return tables, records

    # AC runs of the tank held at differential levels along its swing
    def held(self, points):
        lines = []
        for label, band, ctrl, f0, levels in points:
            lines.append(self._sources(band, TAIL_CODE, ctrl))
            for index, level in enumerate(levels):
                lines += [f"alter vprobe dc = {level:.6g}", f"ac lin 1 {f0:.6g} {f0:.6g}",
                          f"let value = imag(-i(vprobe)) / (2 * pi * {f0:.6g})", f'echo "record {label} c{index} $&value"']
            lines.append("alter vprobe dc = 0")
        output = self.run("held", "Masvarel model: tank held along its swing", "held", "\n".join(lines))
        records = read_records(output, [point[0] for point in points], ["c0", "c1"])
        return {label: (records[label]["c0"], records[label]["c1"]) for label in records}

    # noise at the bias point
    def noise(self, points):
        lines = []
        for label, band, tail, ctrl, f0, whole in points:
            summary = " 1" if whole else ""
            keep = "all" if whole else "onoise_spectrum inoise_spectrum"
            lines += [self._sources(band, tail, ctrl), "op", "let value = v(xdut.tail)",
                      f'echo "record {label} vtail $&value"', "alter vtcopy dc = $&value"]
            lines += self._operating_point(label)
            lines += [f"ac lin 1 {f0} {f0}"] + TANK_VECTORS + [f"wrdata nac_{label}.txt gext bext gind bind"]
            lines += [f"noise v(lp,ln) iprobe lin 1 {f0} {f0}{summary}", f"wrdata tank_{label}.txt {keep}"]
            for node, name in (("v(ctrl)", "ctrl"), ("v(xdut.xseries.xp)", "xp"), ("v(xdut.xseries.xn)", "xn")):
                lines += [f"noise {node} iprobe lin 1 {model.OFFSET} {model.OFFSET}{summary}",
                          f"wrdata {name}_{label}.txt {'all' if whole else 'onoise_spectrum'}"]
            for frequency, name in ((model.OFFSET, "tail"), (2 * f0, "tailhf")):
                lines += [f"noise v(tailsense) vtcopy lin 1 {frequency} {frequency}{summary}",
                          f"wrdata {name}_{label}.txt {'all' if whole else 'onoise_spectrum'}"]
        output = self.run("noise", "Masvarel model: noise at the bias point", "tank", "\n".join(lines))

        labels = [point[0] for point in points]
        records = read_records(output, labels, ["vtail", "gm_n1", "gm_n2", "gm_p1", "gm_p2", "itail"])
        results = {}
        for label, *_ in points:
            results[label] = {
                "ac": read_table(self.folder / f"nac_{label}.txt", "frequency", ["gext", "bext", "gind", "bind"]),
                "tank": read_table(self.folder / f"tank_{label}.txt", "frequency", ["onoise_spectrum", "inoise_spectrum"]),
                **{name: read_table(self.folder / f"{name}_{label}.txt", "frequency", ["onoise_spectrum"])
                   for name in ("ctrl", "xp", "xn", "tail", "tailhf")},
                "op": records[label],
            }
        return results

    # transients, as the tune bench runs them, split over a few workers; started here and read
    # by read_transients, so that other runs can go on beside them
    def start_transients(self, readings, workers, prefix):
        stop = STOP_LOW_SUPPLY if self.vdd < 1.1 else STOP
        currents = " ".join(self._ids(device) for device in self.nmos)
        shares = [readings[worker::workers] for worker in range(workers)]
        runs = []
        for worker, share in enumerate(shares, start=1):
            lines = ["option method=gear"]
            for label, band, tail, ctrl in share:
                lines += [self._codes(band, tail, ctrl),
                          f"save v(lp) v(ln) v(xdut.xseries.xp) v(xdut.xseries.xn) {currents}",
                          f"tran 4p {stop} 0 4p",
                          f"let itail = {' + '.join(self._ids(device) for device in self.nmos)}",
                          "let xp = v(xdut.xseries.xp)", "let xn = v(xdut.xseries.xn)",
                          f"wrdata tran_{label}.txt v(lp) v(ln) itail xp xn",
                          f'echo "record {label} done 1"', "destroy all"]
            runs.append((f"{prefix}{worker}", "Masvarel model: transients at both ends of the control range", "tran", "\n".join(lines)))
        print(f"{len(readings)} transients to {stop}s on {workers} workers", file=sys.stderr)
        return readings, shares, self.start(runs, shared=False)

    def read_transients(self, handle):
        readings, shares, started = handle
        outputs = self.finish(started)
        for share, output in zip(shares, outputs):
            read_records(output, [reading[0] for reading in share], ["done"])
        where = {reading[0]: folder for share, (_, folder, _) in zip(shares, started) for reading in share}

        # frequency and tail current over each read window
        results = {}
        for label, *_ in readings:
            table = meas.read_wrdata(where[label] / f"tran_{label}.txt")
            t, differential = table["time"], table["v(lp)"] - table["v(ln)"]
            frequency, t_from, t_mid, t_to = read_window(t, differential)
            settle = settle_figures(table, t, t_from, t_mid, t_to)
            results[label] = (frequency, settle["itail_ma"] * 1e-3)
        return results


# The inductor is kept, so that LP and LN share their DC level as in the running circuit, and a
# copy of it driven alone gives its own admittance to take away from the whole.
TANK_PROBE = """
IPROBE ln lp dc 0 ac 1
XINDCOPY la lb 0 inductor
VLA la 0 dc 0 ac 0.5
VLB lb 0 dc 0 ac 0.5 180
"""

# The held tank has no inductor: a source across LP and LN sets its differential level and drives it.
HELD_PROBE = "VPROBE lp ln dc 0 ac 1"

# A copy of the tail with TAIL held at the running circuit's voltage gives the tail's own output
# noise current.
TAIL_COPY = """
ICOPY vdd irefcopy 100u
XRCOPY vdd irefcopy 0 rhigh w=0.5u l=70u
VENCOPY encopy 0 {vdd}
VT0COPY t0copy 0 {t0*vdd}
VT1COPY t1copy 0 {t1*vdd}
VT2COPY t2copy 0 {t2*vdd}
XTAILCOPY tailcopy irefcopy encopy t0copy t1copy t2copy vdd 0 vco_tail
VTSENSE tailcopy tailhold dc 0
VTCOPY tailhold 0 dc 0.25 ac 1
HTSENSE tailsense 0 VTSENSE 1
"""

TANK_VECTORS = [
    "let yind = -i(vla)",
    "let yext = 1 / (v(lp) - v(ln)) - yind",
    "let gext = real(yext)", "let bext = imag(yext)",
    "let gind = real(yind)", "let bind = imag(yind)",
]

GROUPS = (("xdut.xcore.", "core"), ("xdut.xtail.", "tail_dc"), ("xdut.xcoarse.", "coarse"),
          ("xdut.xseries.", "series"), ("xdut.xbuf", "buffers"), ("xind.", "inductor"))


def _at(table, name, frequency):
    return float(np.interp(frequency, table["frequency"], table[name]))


def _density(table):
    return float(table["onoise_spectrum"][0]) ** 2


def tank_law(table, gm, swing=None):
    """f, Rp and L of one AC run, and of the held tank's capacitance along the swing where given."""
    frequencies = table["frequency"]
    inductances = [model.inductance(f, b) for f, b in zip(frequencies, table["bind"])]
    capacitances = np.array([model.capacitance(f, b) for f, b in zip(frequencies, table["bext"])])
    f0 = model.tuned_frequency(frequencies, inductances, capacitances)

    # scale the small-signal capacitance to its first-harmonic value over the swing
    if swing is not None:
        small = float(np.interp(f0, frequencies, capacitances))
        f0 = model.tuned_frequency(frequencies, inductances, capacitances * model.swing_capacitance(small, *swing) / small)
    loss = model.loss_conductance(_at(table, "gext", f0), *gm)
    rp = model.parallel_resistance(loss, _at(table, "gind", f0))
    return f0, rp, float(np.interp(f0, frequencies, inductances))


def _pair_gm(record):
    return (record["gm_n1"] + record["gm_n2"]) / 2, (record["gm_p1"] + record["gm_p2"]) / 2


def phase_noise(result, f0, kvco_hz_v, tail_hz_a, temperature):
    # tank and swing at this point
    ac, record = result["ac"], result["op"]
    inductance = model.inductance(f0, ac["bind"][0])
    rp = model.parallel_resistance(model.loss_conductance(ac["gext"][0], *_pair_gm(record)), ac["gind"][0])
    q = model.quality(rp, f0, inductance)
    amplitude = model.amplitude(record["itail"], rp)

    # noise factor: devices at the tank, then the tail's 2 f0 term
    for name, frequency in (("tank", f0), ("ctrl", model.OFFSET), ("xp", model.OFFSET), ("xn", model.OFFSET),
                            ("tail", model.OFFSET), ("tailhf", 2 * f0)):
        if not math.isclose(result[name]["frequency"][0], frequency, rel_tol=1e-6):
            raise BenchError(f"the {name} noise run is not at {frequency:.6g} Hz")
    devices = model.noise_factor(float(result["tank"]["inoise_spectrum"][0]) ** 2, rp, temperature)
    tail_factor = model.tail_factor(_density(result["tailhf"]), rp, temperature)
    factor = devices + tail_factor

    # Leeson and the FM terms
    terms = {
        "thermal": model.leeson(factor, temperature, amplitude, rp, f0, q),
        "ctrl": model.fm_term(kvco_hz_v, _density(result["ctrl"])),
        "xp": model.fm_term(kvco_hz_v / 2, _density(result["xp"])),
        "xn": model.fm_term(kvco_hz_v / 2, _density(result["xn"])),
        "tail": model.fm_term(tail_hz_a, _density(result["tail"])),
    }
    return {"total": model.power_sum(list(terms.values())), "terms": terms, "rp": rp, "q": q, "inductance": inductance,
            "amplitude": amplitude, "factor": factor, "devices": devices, "tail_factor": tail_factor}


def factor_groups(result, rp, temperature):
    # each device's share of the noise factor, by block
    tank = result["tank"]
    impedance = (float(tank["onoise_spectrum"][0]) / float(tank["inoise_spectrum"][0])) ** 2
    totals = device_totals(tank)
    summed = sum(totals.values())
    if not math.isclose(summed, float(tank["onoise_spectrum"][0]) ** 2, rel_tol=0.02):
        raise BenchError("device noise does not add up to the tank's output noise")
    groups = {name: 0.0 for _, name in GROUPS}
    groups["bench"] = 0.0
    for device, density in totals.items():
        path = device.split(".", 1)[1]
        group = next((name for prefix, name in GROUPS if path.startswith(prefix)), "bench")
        groups[group] += model.noise_factor(density / impedance, rp, temperature) if density > 0 else 0.0
    return groups


def noisy(totals, device, what):
    # a device that must make noise
    value = totals.get(device)
    if value is None:
        raise BenchError(f"the noise run holds no contribution of {device} ({what})")
    if not value > 0 or not math.isfinite(value):
        raise BenchError(f"{what} makes no noise in .noise ({device}: {value})")
    return math.sqrt(value)


def main():
    bench = Bench(Path(_environment("SIGNOFF_DIR")))
    try:
        return measure(bench)
    finally:
        bench.stop()


def measure(bench):
    temperature = bench.temperature
    print("Phase noise is an estimate from .noise at the bias point, because ngspice has no periodic noise analysis.")

    # The band transients need nothing from the small-signal runs, so they run beside them.
    readings = [(_label(b, c), b, TAIL_CODE, c) for b in range(16) for c in ENDS]
    band_runs = bench.start_transients(readings, TRANSIENT_WORKERS, "tran")

    # tuning law from the AC runs alone
    print("AC runs of the tank in 16 bands at both control ends", file=sys.stderr)
    tables, records = bench.tank()
    points = []
    for band in range(16):
        for ctrl in ENDS:
            label = _label(band, ctrl)
            f0, rp, _ = tank_law(tables[label], _pair_gm(records[label]))
            points.append((label, band, ctrl, f0, model.swing_offsets(model.amplitude(records[label]["itail"], rp))))

    # The cores and buffers' capacitance falls as they swing, so the law takes the tank's
    # first-harmonic capacitance over the swing of the current-limited law.
    print("AC runs of the tank held along its swing", file=sys.stderr)
    held = bench.held(points)
    law, rp_code4, change = {}, {}, []
    for label, band, ctrl, f0, _ in points:
        law[band, ctrl], rp_code4[band, ctrl], _ = tank_law(tables[label], _pair_gm(records[label]), held[label])
        change.append((law[band, ctrl] / f0 - 1) * 100)
    f_low = [law[band, model.CTRL_LOW] for band in range(16)]
    f_high = [law[band, model.CTRL_HIGH] for band in range(16)]
    for band in range(16):
        _say(f"f_b{band:02d}_c0p2_ghz", f_low[band] / 1e9)
        _say(f"f_b{band:02d}_c1p0_ghz", f_high[band] / 1e9)
        _say(f"kvco_b{band:02d}_mhz_v", model.kvco(f_low[band], f_high[band]) / 1e6)
    _say("swing_shift_min_pct", min(change))
    _say("swing_shift_max_pct", max(change))

    # the model's own trim
    band = model.pick_band(TARGET, f_low, f_high)
    ctrl = model.ctrl_for(TARGET, f_low[band], f_high[band])
    share = (ctrl - model.CTRL_LOW) / (model.CTRL_HIGH - model.CTRL_LOW)
    rp_target = rp_code4[band, model.CTRL_LOW] + share * (rp_code4[band, model.CTRL_HIGH] - rp_code4[band, model.CTRL_LOW])
    amplitudes = [model.amplitude(records[f"t{code}"]["itail"], rp_target) for code in range(8)]
    tail = model.pick_tail(amplitudes)
    _say("band", band)
    _say("tail", tail)
    for code, value in enumerate(amplitudes):
        _say(f"amplitude_t{code}_v", value)

    # noise at each band's centre and where 4.9 GHz falls
    holding = model.bands_holding(TARGET, f_low, f_high)
    points = [(f"c{b:02d}", b, tail, CTRL_MID, model.centre(f_low[b], f_high[b]), False) for b in range(16)]
    points += [(f"h{b:02d}", b, tail, round(model.ctrl_for(TARGET, f_low[b], f_high[b]), 4), TARGET, True) for b in holding]
    print(f"noise at {len(points)} bias points, tail code {tail}", file=sys.stderr)
    noise = bench.noise(points)

    # the tail gain at the trimmed band, beside the band transients still running
    low_code = max(tail - 1, 0)
    codes = (low_code, min(low_code + 2, 7))
    gains = [(f"gain_t{code}", band, code, CTRL_MID) for code in codes]
    gain_runs = bench.start_transients(gains, len(gains), "gain")
    transients = bench.read_transients(band_runs)
    transients.update(bench.read_transients(gain_runs))
    for b in range(16):
        for c in ENDS:
            _say(f"tran_{_label(b, c)}_ghz", transients[_label(b, c)][0] / 1e9)
    (f_first, i_first), (f_second, i_second) = (transients[f"gain_t{code}"] for code in codes)
    tail_hz_a = model.tail_gain(f_first, i_first, f_second, i_second)
    _say("df_ditail_mhz_ma", tail_hz_a / 1e9)

    # phase noise in every band, each with the trimmed band's pushing (measured there alone)
    per_band = []
    for b in range(16):
        estimate = phase_noise(noise[f"c{b:02d}"], model.centre(f_low[b], f_high[b]), model.kvco(f_low[b], f_high[b]), tail_hz_a, temperature)
        per_band.append(estimate["total"])
        _say(f"pn_b{b:02d}_dbc", estimate["total"])

    # phase noise at 4.9 GHz, worst of the bands that reach it
    estimates = [phase_noise(noise[f"h{b:02d}"], TARGET, model.kvco(f_low[b], f_high[b]), tail_hz_a, temperature) for b in holding]
    index, pn = model.worst([estimate["total"] for estimate in estimates])
    worst_band, estimate = holding[index], estimates[index]
    _say("pn_band", worst_band)
    _say("pn_dbc", pn)
    terms = estimate["terms"]
    _say("pn_thermal_dbc", terms["thermal"])
    _say("pn_ctrl_dbc", terms["ctrl"])
    _say("pn_x_dbc", model.power_sum([terms["xp"], terms["xn"]]))
    _say("pn_xp_dbc", terms["xp"])
    _say("pn_xn_dbc", terms["xn"])
    _say("pn_tail_dbc", terms["tail"])
    _say("noise_factor", estimate["factor"])
    _say("noise_factor_tail", estimate["tail_factor"])
    for group, value in factor_groups(noise[f"h{worst_band:02d}"], estimate["rp"], temperature).items():
        _say(f"noise_factor_{group}", value)
    _say("q", estimate["q"])
    _say("l_nh", estimate["inductance"] * 1e9)
    _say("rp_ohm", estimate["rp"])
    _say("amplitude_v", estimate["amplitude"])
    _say("pn_spread_db", model.spread(per_band))

    # resistors and holds that must make noise
    worst_noise = noise[f"h{worst_band:02d}"]
    _say("ctrl_rppd_nv", 1e9 * noisy(device_totals(worst_noise["ctrl"]), "n.xrctrl.nr1", "the CTRL resistor"))
    for side in ("xp", "xn"):
        totals = device_totals(worst_noise[side])
        for device in bench.holds[side]:
            _say(f"{side}_hold_nv", 1e9 * noisy(totals, f"n.xdut.xseries.{device}.nsg13_lv_nmos", f"the {side} hold"))
    _say("tail_rhigh_pa", 1e12 * noisy(device_totals(worst_noise["tail"]), "n.xrcopy.nr1", "the IREF source resistor"))

    # model against the transistors
    transistor_low = [transients[_label(b, model.CTRL_LOW)][0] for b in range(16)]
    transistor_high = [transients[_label(b, model.CTRL_HIGH)][0] for b in range(16)]
    _say("fc_error_pct", model.centre_error_pct(f_low, f_high, transistor_low, transistor_high))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, meas.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
