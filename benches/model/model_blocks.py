#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "controller"))
import controller_drive  # noqa: E402

PARTS = ("weights", "comparator", "offsets", "sampled", "track", "track_check", "leak", "track_settled")
# track_settled simulates six conversions a ramp and only answers a question outside CI
DEFAULT_PARTS = [part for part in PARTS if part != "track_settled"]
PERIOD = {"fast": 62.5e-9, "slow": 625e-9}
HALVES = "pn"
BANKS = "ab"
INDICES = range(8, -1, -1)
NOMINAL = {8: 128, 7: 64, 6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1, 0: 1}
UNITS_PER_HALF = 512
BOLTZMANN = 1.380649e-23

# offset search
OFFSET_SPAN = 0.016
OFFSET_STEPS = 8
# the searches without mismatch go finer, because the slope is their difference
OFFSET_STEPS_NOMINAL = 12
OFFSET_COMMON = 0.65
OFFSET_COMMON_HIGH = 0.9

# track levels come in pairs about vicm, one on each half
TRACK_SPREADS = (0.0, 0.25, 0.5)
SINE_AMPLITUDE = 0.49
SINE_PHASES = (0, 45, 90)
NYQUIST_FRACTION = (0.98, 0.49)
LEAK_LEVELS = [round(0.1 * k, 1) for k in range(1, 13)]
# the table again from the sixth conversion, when VCM has settled (time constant 0.65 us at tt)
SETTLE_CONVERSIONS = 6
# sampling at 2.5 periods to the cycle-17 comparison at 16.5
LONGEST_HOLD_PERIODS = 14
SAMPLED_STOP = 1e12

KIT_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
LIB_LINE = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SEED_OPTION = re.compile(r"\bseed\s*=\s*\d+", re.IGNORECASE)
PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
FAILURE = re.compile(r"error|timestep too small|singular matrix|aborted|transient op|no such vector|"
                     r"not completed|cannot|fatal", re.IGNORECASE)


class BlocksError(Exception):
    pass


def group_names(half):
    return [f"{half}{bank}{index}" for bank in BANKS for index in INDICES]


def plate_nodes(half):
    return [f"plate_{name}" for name in group_names(half)]


# ngspice output

def read_printed(text, names, source="log"):
    """Values printed as 'name = number', each exactly once."""
    wanted = set(names)
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = PRINTED.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        if name in values:
            raise BlocksError(f"{source}:{number}: {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BlocksError(f"{source}:{number}: {name} is not a number")
        if not math.isfinite(value):
            raise BlocksError(f"{source}:{number}: {name} is {value}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BlocksError(f"{source}: no value for {', '.join(missing)}")
    return values


def read_table(path, names):
    """Columns of a wrdata table with vector names in its header."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlocksError(f"cannot read {path}: {error}")
    if not lines or not lines[0].split():
        raise BlocksError(f"{path} is empty")
    header = [column.lower() for column in lines[0].split()]
    index = {}
    for name in names:
        if name not in header:
            raise BlocksError(f"{path}: no column {name}")
        index[name] = header.index(name)
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise BlocksError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        for name, column in index.items():
            try:
                value = float(fields[column])
            except ValueError:
                raise BlocksError(f"{path}:{number}: {name} is not a number")
            if not math.isfinite(value):
                raise BlocksError(f"{path}:{number}: {name} is {value}")
            columns[name].append(value)
    if not columns[names[0]]:
        raise BlocksError(f"{path}: no rows")
    return columns


def check_log(text, source, transient_op=False):
    for number, line in enumerate(text.splitlines(), start=1):
        if transient_op and TRANSIENT_OP.search(line):
            continue
        if FAILURE.search(line) and not line.lstrip().lower().startswith("warning"):
            raise BlocksError(f"{source}:{number}: {line.strip()}")


TRANSIENT_OP = re.compile(r"^Note: Transient op (started|finished successfully)$")


# fits

def interpolate(levels, values, level):
    """Linear interpolation, held flat beyond the ends."""
    if len(levels) != len(values) or not levels:
        raise BlocksError("interpolation table is empty or uneven")
    pairs = sorted(zip(levels, values))
    if level <= pairs[0][0]:
        return pairs[0][1]
    if level >= pairs[-1][0]:
        return pairs[-1][1]
    for (low, below), (high, above) in zip(pairs, pairs[1:]):
        if low <= level <= high:
            if high == low:
                return below
            return below + (above - below) * (level - low) / (high - low)
    raise BlocksError(f"level {level} not in the table")


def split_slopes(rising, falling, slope):
    """Static error and lag from the errors of one level under a rising and a falling ramp of the same slope."""
    if not slope > 0:
        raise BlocksError("ramp slope must be positive")
    return (rising + falling) / 2, (falling - rising) / (2 * slope)


def step_of_charge(capacitance, other, start, charge):
    """Top-plate step for a charge on a node of linear capacitance plus other(v), which may vary with v.

    other is a table (levels, capacitances); the step solves capacitance * dv + integral(other) = charge.
    """
    levels, values = other

    def stored(step):
        count = 16
        total = 0.0
        for k in range(count):
            v = start + step * (k + 0.5) / count
            total += interpolate(levels, values, v)
        return capacitance * step + total * step / count

    low, high = sorted((0.0, charge / capacitance))
    for _ in range(60):
        middle = (low + high) / 2
        if stored(middle) > charge:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def normalise(values):
    total = sum(values.values())
    if not total > 0:
        raise BlocksError("weights do not add up to a positive total")
    return {name: UNITS_PER_HALF * value / total for name, value in values.items()}


def worst(deviations):
    """Name and magnitude of the largest absolute value."""
    if not deviations:
        raise BlocksError("nothing to pick from")
    name = max(deviations, key=lambda key: abs(deviations[key]))
    return name, abs(deviations[name])


def sigma(values):
    if len(values) < 2:
        raise BlocksError("a spread needs two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def predicted_error(table, level, slope):
    """Error of the sampled value that the static and lag tables give at this level and input slope."""
    static = interpolate(table["levels"], table["static"], level)
    lag = interpolate(table["levels"], table["lag"], level)
    return static - lag * slope


def sine_distortion(table, common, amplitude, frequency, points=256, harmonics=9):
    """Total harmonic distortion in dBc of the differential sampled value of a sine, from the fitted tables."""
    omega = 2 * math.pi * frequency
    samples = []
    for k in range(points):
        phase = 2 * math.pi * k / points
        x = amplitude * math.sin(phase)
        slope = amplitude * omega * math.cos(phase)
        positive = common + x + predicted_error(table, common + x, slope)
        negative = common - x + predicted_error(table, common - x, -slope)
        samples.append(positive - negative)
    signal, distortion = 0.0, 0.0
    for harmonic in range(1, harmonics + 1):
        real = sum(value * math.cos(2 * math.pi * harmonic * k / points) for k, value in enumerate(samples))
        imag = sum(value * math.sin(2 * math.pi * harmonic * k / points) for k, value in enumerate(samples))
        power = (real ** 2 + imag ** 2) * (2 / points) ** 2 / 2
        if harmonic == 1:
            signal = power
        else:
            distortion += power
    if not signal > 0:
        raise BlocksError("no signal in the fitted sine")
    return 10 * math.log10(max(distortion, 1e-30 * signal) / signal)


def sndr(amplitude, vref, thd_dbc, noise_v):
    """SNDR in dB of a differential sine of this peak amplitude, with 10-bit quantisation, distortion and noise."""
    signal = amplitude ** 2 / 2
    quantisation = (2 * vref / 1024) ** 2 / 12
    distortion = signal * 10 ** (thd_dbc / 10)
    return 10 * math.log10(signal / (quantisation + distortion + noise_v ** 2))


# parameter file

def write_params(path, params):
    lines = []
    for name, value in params:
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
            raise BlocksError(f"parameter name {name!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BlocksError(f"parameter {name} is {value!r}")
        text = str(value) if isinstance(value, int) else f"{value:.9g}"
        lines.append(f"{name} {text}")
    names = [name for name, _ in params]
    if len(set(names)) != len(names):
        raise BlocksError("a parameter is written twice")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split(" ")
        if len(fields) != 2 or not fields[0]:
            raise BlocksError(f"{path}:{number}: not 'name value'")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise BlocksError(f"{path}:{number}: {fields[1]!r} is not a number")
    return params


# corner and decks

class Corner:
    def __init__(self, environ):
        needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                  "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_VICM"]
        missing = [name for name in needed if not environ.get(name)]
        if missing:
            raise BlocksError(f"not set: {', '.join(missing)}")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.name = environ["SIGNOFF_CORNER"]
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vref = float(environ["SIGNOFF_VREF"])
            self.vicm = float(environ["SIGNOFF_VICM"])
        except ValueError as error:
            raise BlocksError(f"corner value: {error}")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlocksError(f"no file {path}")
        self.folder = Path(environ["SIGNOFF_DIR"]) / "blocks"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header_text = self.header.read_text()
        self.osdi = kit_osdi(self.header_text)


def kit_osdi(header_text):
    """The kit's compiled models, next to the model folder that the header's corner libraries name."""
    for line in header_text.splitlines():
        match = LIB_LINE.match(line)
        if match and Path(match.group(1)).name == KIT_LIBRARIES[0]:
            folder = Path(match.group(1)).parent.parent / "osdi"
            paths = [folder / name for name in OSDI]
            missing = [str(path) for path in paths if not path.is_file()]
            if missing:
                raise BlocksError(f"no kit model {', '.join(missing)}")
            return paths
    raise BlocksError(f"the header names no {KIT_LIBRARIES[0]}")


def mismatch_header(header_text, seed):
    """The corner's header with each kit library section NAME taken to NAME_mismatch and the seed set."""
    lines, changed, seeded = [], set(), False
    for line in header_text.splitlines():
        match = LIB_LINE.match(line)
        if match and Path(match.group(1)).name in KIT_LIBRARIES:
            section = match.group(2)
            if not section.endswith("_mismatch"):
                section += "_mismatch"
            line = f".lib {match.group(1)} {section}"
            changed.add(Path(match.group(1)).name)
        elif line.lstrip().lower().startswith(".option") and SEED_OPTION.search(line):
            line = SEED_OPTION.sub(f"seed={seed}", line)
            seeded = True
        lines.append(line)
    missing = [name for name in KIT_LIBRARIES if name not in changed]
    if missing:
        raise BlocksError(f"the header names no {', '.join(missing)}")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


class Runner:
    def __init__(self, corner):
        self.corner = corner
        self.cpu = {}

    def deck(self, title, body, control, header=None):
        osdi = [f"pre_osdi {path}" for path in self.corner.osdi]
        return "\n".join([title, f".include {header or self.corner.header}", f".include {self.corner.netlist}",
                          body, ".control", *osdi, "set num_threads=1", "set numdgt=10", control, ".endc", ".end", ""])

    def run(self, part, name, text, transient_op=False):
        folder = self.corner.folder
        (folder / f"{name}.sp").write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", "-n", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[part] = self.cpu.get(part, 0.0) + (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise BlocksError(f"{name}: ngspice exited with {result.returncode}")
        check_log(log, f"{name}.log", transient_op)
        return log


# vcm and leak

LEAK_STATES = ("precharge", "deciding")
LEAK_COLUMNS = ["v(plate)", "i(vresetp)", "i(vresetn)", "i(vcomparep)", "i(vcomparen)", "v(xcompare.latp)",
                "v(xcompare.latn)"]


def leak_deck(runner, mode, state, vcm=None):
    clock = 1 if state == "deciding" else 0
    forced = f"VFORCEVCM vcm 0 {vcm:.9g}" if vcm is not None else ""
    # The operating point of a clocked latch is its metastable one more often than not, and undecided the
    # tail stays on and the pair in triode draws nanoamperes of gate current that no decided comparator
    # draws. The latch is therefore held decided by sources.
    decided = "VLATP xcompare.latp 0 {vdd}\nVLATN xcompare.latn 0 0" if clock else ""
    fast = 1 if mode == "fast" else 0
    body = f"""
VSUPPLY supply 0 {{vdd}}
RSUPPLY supply vdd 1
VREFSOURCE refsource 0 {{vref}}
RREF refsource vref 10

* reset switches off as in the hold
VRESET rst_top_in 0 0
XBUFRESET rst_top rst_top_in vdd 0 sg13g2_buf_1
VPLATE plate 0 {{0.75 * vref}}
VRESETP plate topp 0
VRESETN plate topn 0
XRESET vref rst_top topp topn vcm vdd 0 vcm_reset
{forced}

* comparator precharged, or decided with its clock high
VCLOCK compare_clk 0 {{{clock} * vdd}}
VCOMPAREP plate inp 0
VCOMPAREN plate inn 0
VFAST fast_in 0 {{{fast} * vdd}}
XBUFFAST fast fast_in vdd 0 sg13g2_buf_1
XCOMPARE inp inn compare_clk fast outp outn vdd 0 comparator
{decided}
"""
    control = f"""
set wr_singlescale
set wr_vecnames
op
let vcm_v = v(vcm)
print vcm_v
dc vplate {LEAK_LEVELS[0]} {LEAK_LEVELS[-1]} 0.1
wrdata leak_{state}.dat v(plate) i(vresetp) i(vresetn) i(vcomparep) i(vcomparen) v(xcompare.latp) v(xcompare.latn)
"""
    return runner.deck(f"model_blocks: vcm and top-plate leakage, comparator {state}", body, control)


def leak_part(runner, mode, results, figures):
    columns = LEAK_COLUMNS
    tables = {}
    for state in LEAK_STATES:
        # At slow_cold the decided comparator's operating point fails in gmin and source stepping, since
        # its discharged integration nodes and tail are held by leakage alone. Its latch is held by
        # sources, so the transient operating point cannot leave it metastable, and every point of the
        # sweep after it is solved as DC.
        log = runner.run("leak", f"leak_{state}", leak_deck(runner, mode, state), transient_op=state == "deciding")
        if state == "precharge":
            results["vcm"] = read_printed(log, ["vcm_v"], "leak_precharge.log")["vcm_v"]
        tables[state] = read_table(runner.corner.folder / f"leak_{state}.dat", columns)
    figures["vcm_v"] = results["vcm"]
    results["leak_tables"] = tables
    results["leak"] = leak_table(tables["precharge"], tables["deciding"])
    currents = results["leak"]["current"]
    figures["leak_max_pa"] = max(abs(value) for value in currents)
    figures["leak_reset_max_pa"] = max(abs(value) * 1e12 for value in tables["precharge"]["i(vresetp)"])
    figures["leak_comparator_precharge_max_pa"] = max(abs(value) * 1e12
                                                      for value in tables["precharge"]["i(vcomparep)"])
    figures["leak_comparator_deciding_max_pa"] = max(abs(value) * 1e12 for name in ("i(vcomparep)", "i(vcomparen)")
                                                     for value in tables["deciding"][name])


def leak_table(precharge, deciding, half="p"):
    """Current into a top plate in pA against its level.

    The meters read current from the plate into the devices, so the sign is turned. The comparator
    spends about half of each cycle precharged and half decided, and an input draws alike whichever way
    it decided, so INN's current in the decided sweep stands for INP's with the other decision. The model
    takes the table of half p for both plates; half n takes its own reset switch and comparator input.
    """
    levels = precharge["v(plate)"]
    if len(deciding["v(plate)"]) != len(levels) or \
            any(abs(a - b) > 1e-6 for a, b in zip(levels, deciding["v(plate)"])):
        raise BlocksError("leak sweeps do not share their levels")
    expected = LEAK_LEVELS
    if len(levels) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(levels, expected)):
        raise BlocksError(f"leak sweep covers {levels}, not {expected}")
    current = []
    for k in range(len(levels)):
        decided = (deciding["i(vcomparep)"][k] + deciding["i(vcomparen)"][k]) / 2
        comparator = (precharge[f"i(vcompare{half})"][k] + decided) / 2
        current.append(-(precharge[f"i(vreset{half})"][k] + comparator) * 1e12)
    return {"levels": list(expected), "current": current}


# weights

def weights_deck(runner, levels):
    sources = []
    for half in HALVES:
        for name in group_names(half):
            level = "{vref}" if name[1] == "b" else "0"
            sources.append(f"VPLATE_{name.upper()} plate_{name} 0 {level}")
    body = f"""
VSUPPLY supply 0 {{vdd}}
RSUPPLY supply vdd 1
VREFSOURCE vref 0 {{vref}}

* top plates held by sources, reset switches off, comparator precharged
VTOPP topp 0 0.65 ac 1
VTOPN topn 0 0.65
VRESET rst_top 0 0
XRESET vref rst_top topp topn vcm vdd 0 vcm_reset
VCLOCK compare_clk 0 0
VFAST fast 0 {{vdd}}
XCOMPARE topp topn compare_clk fast outp outn vdd 0 comparator

* bottom plates at the start pattern
{chr(10).join(sources)}
XDACP topp {' '.join(plate_nodes('p'))} 0 cdac_half
XDACN topn {' '.join(plate_nodes('n'))} 0 cdac_half

* one kit unit
VUNIT unit 0 0 ac 1
XUNIT unit 0 cap_cmim w=1.2u l=1.2u
"""
    groups = " ".join(f"imag(i(vplate_{name}))" for half in HALVES for name in group_names(half))
    sweep = "\n".join(f"""alter vtopp dc = {level}
alter vtopn dc = {level}
ac lin 1 1meg 1meg
wrdata weights_{k}.dat imag(i(vtopp)) imag(i(vtopn)) imag(i(vunit)) {groups}
alter vtopp ac = 0
alter vtopn ac = 1
ac lin 1 1meg 1meg
wrdata weights_{k}_n.dat imag(i(vtopp)) imag(i(vtopn)) {groups}
alter vtopp ac = 1
alter vtopn ac = 0""" for k, level in enumerate(levels))
    control = f"""
set wr_singlescale
set wr_vecnames
{sweep}
"""
    return runner.deck("model_blocks: capacitance of each group to its top plate", body, control)


def capacitance(current, frequency=1e6):
    return abs(current) / (2 * math.pi * frequency)


def weights_part(runner, mode, results, figures):
    corner = runner.corner
    levels = [round(0.45 + 0.05 * k, 2) for k in range(13)]
    runner.run("weights", "weights", weights_deck(runner, levels))
    groups = [f"imag(i(vplate_{name}))" for half in HALVES for name in group_names(half)]
    capacitances = {half: {} for half in HALVES}
    other = {half: ([], []) for half in HALVES}
    unit = None
    for k, level in enumerate(levels):
        for half in HALVES:
            suffix = "" if half == "p" else "_n"
            table = read_table(corner.folder / f"weights_{k}{suffix}.dat",
                               [f"imag(i(vtop{half}))"] + ([] if half == "n" else ["imag(i(vunit))"]) + groups)
            top = capacitance(table[f"imag(i(vtop{half}))"][0])
            own = {name: capacitance(table[f"imag(i(vplate_{name}))"][0]) for name in group_names(half)}
            other[half][0].append(level)
            other[half][1].append(top - sum(own.values()))
            if k == 0:
                capacitances[half] = own
                if half == "p":
                    unit = capacitance(table["imag(i(vunit))"][0])
    results["unit_ff"] = unit * 1e15
    results["capacitance"] = capacitances
    results["other_table"] = other
    array_weights(results, figures, corner)


def array_weights(results, figures, corner):
    """Weights as the stepped top plate gives them, from the linear group capacitances and the top plate's other
    capacitance against its level.

    A group's step from the start pattern (bank A at VSS, bank B at VREF, the other bank's pattern for bank B's
    steps) is solved for charge, so the large groups see the other capacitance over their whole swing.
    """
    vcm = results["vcm"]
    figures["unit_ff"] = results["unit_ff"]
    deviation = {}
    results["weights"] = {}
    results["other_ff"] = {}
    for half in HALVES:
        own = results["capacitance"][half]
        total = sum(own.values())
        other = results["other_table"][half]
        start = vcm + step_of_charge(total, other, vcm, corner.vref * total / 2 - corner.vicm * total)
        steps = {name: step_of_charge(total, other, start, own[name] * corner.vref) for name in own}
        ratio = normalise(steps)
        scale = total / UNITS_PER_HALF / (results["unit_ff"] * 1e-15)
        results["weights"][half] = {name: ratio[name] * scale for name in own}
        results["other_ff"][half] = interpolate(other[0], other[1], start) * 1e15
        results.setdefault("start", {})[half] = start
        for name in own:
            deviation[name] = ratio[name] - NOMINAL[int(name[2])]
            figures[f"weight_{name}"] = ratio[name]
        figures[f"top_other_{half}_ff"] = results["other_ff"][half]
        figures[f"array_{half}_ff"] = total * 1e15
    name, value = worst(deviation)
    figures["weight_max_deviation_units"] = value
    results["worst_group"] = name


# comparator

COMPARATOR_SUPPLY = """
VDD supply 0 {vdd}
RDD supply vdd 1
"""


def timing_deck(runner, mode):
    fast = 1 if mode == "fast" else 0
    stop = "40n" if mode == "fast" else "150n"
    body = COMPARATOR_SUPPLY + f"""VMODE fast 0 {{{fast} * vdd}}
VCLKIN clkin 0 PULSE(0 {{vdd}} 2n 0.5n 0.5n 1u 2u)
XCLKBUF clk clkin vdd 0 sg13g2_buf_2
VINP sourcep 0 {{0.65 + 0.5m}}
VINN sourcen 0 {{0.65 - 0.5m}}
RINP sourcep inp 100k
RINN sourcen inn 100k
XTOPP inp 0 cap_cmim w=28.6u l=28.6u
XTOPN inn 0 cap_cmim w=28.6u l=28.6u
XDUT inp inn clk fast outp outn vdd 0 comparator
XLOADP bufp outp vdd 0 sg13g2_buf_1
XLOADN bufn outn vdd 0 sg13g2_buf_1
"""
    control = f"""
tran 0.02n {stop} 0 0.05n
let half = v(vdd)[0] / 2
meas tran tclk when v(clk)=$&half rise=1
meas tran tfire when v(xdut.latp)=$&half rise=1
meas tran vfirep find v(xdut.intp) at=tfire
meas tran vfiren find v(xdut.intn) at=tfire
let tint_ns = (tfire - tclk) * 1e9
let vmid_v = (v(vdd)[0] + (vfirep + vfiren) / 2) / 2
print tint_ns
print vmid_v
"""
    return runner.deck("model_blocks: comparator integration time", body, control)


def noise_deck(runner, mode, vmid, stop):
    fast = 1 if mode == "fast" else 0
    start = 1e6 if mode == "fast" else 1e5
    # the integration nodes are held at their mid-integration level by inductors that are open in the
    # noise band; a copy held this way in a transient takes ten times the timepoints, so it has its own deck
    body = COMPARATOR_SUPPLY + f"""VMODE fast 0 {{{fast} * vdd}}
VHOLD clkhold 0 {{vdd}}
VNOISEP noisep 0 0.65 ac 1
VNOISEN noisen 0 0.65
VMID mid 0 {vmid:.6g}
XNOISE noisep noisen clkhold fast noiseoutp noiseoutn vdd 0 comparator
LHOLDP xnoise.intp mid 1k
LHOLDN xnoise.intn mid 1k
XNLOADP nbufp noiseoutp vdd 0 sg13g2_buf_1
XNLOADN nbufn noiseoutn vdd 0 sg13g2_buf_1
"""
    control = f"""
noise v(xnoise.intp, xnoise.intn) vnoisep dec 50 {start:g} {stop:.6g}
setplot noise2
let cmp_noise_mv = inoise_total * 1e3
print cmp_noise_mv
"""
    return runner.deck("model_blocks: comparator input-referred noise", body, control)


def comparator_part(runner, mode, results, figures):
    log = runner.run("comparator", "comparator_timing", timing_deck(runner, mode))
    timing = read_printed(log, ["tint_ns", "vmid_v"], "comparator_timing.log")
    if not timing["tint_ns"] > 0:
        raise BlocksError(f"comparator integration time {timing['tint_ns']} ns")
    stop = 0.5e9 / timing["tint_ns"]
    log = runner.run("comparator", "comparator_noise", noise_deck(runner, mode, timing["vmid_v"], stop))
    results["cmp_noise_mv"] = read_printed(log, ["cmp_noise_mv"], "comparator_noise.log")["cmp_noise_mv"]
    figures["cmp_integration_ns"] = timing["tint_ns"]
    figures["cmp_noise_mv"] = results["cmp_noise_mv"]


def offset_deck(runner, mode, commons, steps, header=None):
    fast = 1 if mode == "fast" else 0
    stop = "20n" if mode == "fast" else "60n"
    body = COMPARATOR_SUPPLY + f"""VMODE fast 0 {{{fast} * vdd}}
VCLKIN clkin 0 PULSE(0 {{vdd}} 2n 0.5n 0.5n 1u 2u)
XCLKBUF clk clkin vdd 0 sg13g2_buf_2
VINP sourcep 0 {commons[0]}
VINN sourcen 0 {commons[0]}
RINP sourcep inp 100k
RINN sourcen inn 100k
XTOPP inp 0 cap_cmim w=28.6u l=28.6u
XTOPN inn 0 cap_cmim w=28.6u l=28.6u
XDUT inp inn clk fast outp outn vdd 0 comparator
.ic v(outp)={{vdd}} v(outn)=0
XLOADP bufp outp vdd 0 sg13g2_buf_1
XLOADN bufn outn vdd 0 sg13g2_buf_1
"""
    searches = []
    for index, common in enumerate(commons):
        searches.append(f"""
set low = {-OFFSET_SPAN}
set high = {OFFSET_SPAN}
set ups = 0
set downs = 0
set step = 0
while $step < {steps}
  let middle = ($low + $high) / 2
  let positive = {common} + middle / 2
  let negative = {common} - middle / 2
  alter vinp dc = positive
  alter vinn dc = negative
  set middle = "$&middle"
  tran 0.05n {stop} 0 0.1n
  let decision = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
  if decision > 0
    set high = $middle
    let count = $ups + 1
    set ups = "$&count"
  else
    set low = $middle
    let count = $downs + 1
    set downs = "$&count"
  end
  destroy all
  let count = $step + 1
  set step = "$&count"
end
let offset = ($low + $high) / 2 * 1e3
echo "offset_{index}_mv = $&offset"
echo "offset_{index}_ups = $ups"
echo "offset_{index}_downs = $downs"
""")
    # keep tmax near the latch time constant, or the implicit integration damps the regeneration
    control = "save v(outp) v(outn)\n" + "".join(searches)
    return runner.deck("model_blocks: comparator offset by binary search", body, control, header)


def read_offsets(log, count, source):
    """Offsets in mV of each search; a search that never went both ways ran out of its span."""
    names = []
    for index in range(count):
        names += [f"offset_{index}_mv", f"offset_{index}_ups", f"offset_{index}_downs"]
    values = read_printed(log, names, source)
    offsets = []
    for index in range(count):
        if values[f"offset_{index}_ups"] < 1 or values[f"offset_{index}_downs"] < 1:
            raise BlocksError(f"{source}: offset search {index} left its span of +-{OFFSET_SPAN * 1e3:g} mV")
        offsets.append(values[f"offset_{index}_mv"])
    return offsets


# A comparison now and then stops with "timestep too small" as the comparator's tail node jumps at the
# clock edge. Such a search is run once more with steps of half the size, and the retries are counted.
def run_offset_deck(runner, name, text, figures):
    figures.setdefault("offset_retries", 0)
    try:
        return runner.run("offsets", name, text)
    except BlocksError as error:
        if "timestep too small" not in str(error).lower():
            raise
    figures["offset_retries"] += 1
    finer = re.sub(r"tran 0\.05n (\S+) 0 0\.1n", r"tran 0.025n \1 0 0.05n", text)
    if finer == text:
        raise BlocksError(f"{name}: no transient step to refine")
    return runner.run("offsets", f"{name}_finer", finer)


def offsets_part(runner, mode, seeds, results, figures):
    commons = [OFFSET_COMMON, OFFSET_COMMON_HIGH]
    log = run_offset_deck(runner, "offset", offset_deck(runner, mode, commons, OFFSET_STEPS_NOMINAL), figures)
    nominal, high = read_offsets(log, 2, "offset.log")
    results["cmp_offset_mv"] = nominal
    results["cmp_offset_slope"] = (high - nominal) / (commons[1] - commons[0])
    figures["cmp_offset_mv"] = nominal
    figures["cmp_offset_slope"] = results["cmp_offset_slope"]
    samples = []
    for seed in range(1, seeds + 1):
        header = runner.corner.folder / f"header_seed_{seed}.spice"
        header.write_text(mismatch_header(runner.corner.header_text, seed))
        log = run_offset_deck(runner, f"offset_seed_{seed}",
                              offset_deck(runner, mode, commons[:1], OFFSET_STEPS, header), figures)
        samples += read_offsets(log, 1, f"offset_seed_{seed}.log")
    results["cmp_offset_seeds"] = samples
    if len(samples) >= 2:
        figures["cmp_offset_sigma_mv"] = sigma(samples)
        figures["cmp_offset_mean_mv"] = sum(samples) / len(samples)


# sampling network on the controller's sequence

def network(mode, inputs, extra=""):
    """Both halves with their sampling switches, drivers, extracted arrays, the reset and a precharged comparator.

    inputs holds the two source lines, VINPSOURCE and VINNSOURCE.
    """
    fast = 1 if mode == "fast" else 0
    halves = []
    for half in HALVES:
        plates = " ".join(plate_nodes(half))
        data = " ".join(f"{half}{bank}{index}" for bank in BANKS for index in INDICES)
        halves.append(f"""XSWITCH{half.upper()} vin{half} sample {plates} vddswitch 0 bootstrap_switch
XDRIVER{half.upper()} {data} drv_en {plates} vref vdd 0 cdac_driver
XDAC{half.upper()} top{half} {plates} 0 cdac_half""")
    return f"""
VSUPPLY supply 0 {{vdd}}
RSUPPLY supply vdd 1
VSWITCHSUPPLY switchsupply 0 {{vdd}}
RSWITCHSUPPLY switchsupply vddswitch 1
VREFSOURCE refsource 0 {{vref}}
RREF refsource vref 10
{inputs[0]}
RINP inpsource vinp 100 noisy=0
{inputs[1]}
RINN innsource vinn 100 noisy=0

{chr(10).join(halves)}

XRESET vref rst_top topp topn vcm vdd 0 vcm_reset
VCLOCK compare_clk 0 0
VFAST fast 0 {{{fast} * vdd}}
XCOMPARE topp topn compare_clk fast outp outn vdd 0 comparator
{extra}
"""


class Sequence:
    """Times of one conversion's sampling on the controller's edges."""

    def __init__(self, mode, earlier=0):
        edges = controller_drive.read_timing()
        self.period = PERIOD[mode]
        # the boosters charge within a few ns, so reset lasts two fast periods in either mode
        self.park = 2 * PERIOD["fast"]
        # park of the conversion that is read, after the earlier ones
        self.last_park = self.park + earlier * edges["edge_next_park"] * self.period
        self.previous_hold = self.last_park - (edges["edge_next_park"] - edges["edge_sample_fall"]) * self.period
        self.edge = self.last_park + edges["edge_rst_top_fall"] * self.period + 0.05e-9
        self.hold = self.edge - 0.5e-9
        self.read = self.last_park + edges["edge_sample_fall"] * self.period - 2e-9
        self.stop = self.read + 0.5e-9
        # 2 ns against 0.5 ns moved the plates by under 3 uV, both alike
        self.tmax = "2n" if mode == "fast" else "5n"

    def ramp(self, name, level, slope):
        start = level + slope * (self.last_park - self.edge)
        end = level + slope * (self.stop - self.edge)
        return (f"{name} {name.lower()[1:-6]}source 0 PWL(0 {start:.9g} {self.last_park:.9g} {start:.9g} "
                f"{self.stop:.9g} {end:.9g})")

    def start_level(self, level, slope):
        return level + slope * (self.last_park - self.edge)

    def sine(self, name, common, amplitude, frequency, phase):
        """A sine whose phase is phase (degrees) at the sampling edge."""
        start = (phase - 360 * frequency * self.edge) % 360
        return f"{name} {name.lower()[1:-6]}source 0 SIN({common:.9g} {amplitude:.9g} {frequency:.9g} 0 0 {start:.9g})"


def track_deck(runner, mode, sequence, inputs, drive, hold=False, extra=""):
    nodes = ["topp", "topn"] + plate_nodes("p") + plate_nodes("n")
    held = ["xswitchp.cap_top", "xswitchn.cap_top", "xreset.cap_top", "vcm"] if hold else []
    measures = [f"meas tran read_{node.replace('.', '_')} find v({node}) at={sequence.read:.9g}" for node in nodes]
    measures += [f"meas tran hold_{node.replace('.', '_')} find v({node}) at={sequence.hold:.9g}" for node in held]
    if hold and sequence.last_park > sequence.park:
        # meas prints an average with its window, which is read through print
        measures.append(f"meas tran vcm_previous_hold avg v(vcm) from={sequence.previous_hold:.9g} "
                        f"to={sequence.last_park:.9g}\nprint vcm_previous_hold")
    body = f""".param period={sequence.period:.9g} t_park={sequence.park:.9g}
.include {controller_drive.TIMING}
.include {drive}
{network(mode, inputs, extra)}
.ic v(topp)={{0.75 * vref}} v(topn)={{0.75 * vref}}

* The node between the two off reset switches of a stack has only leakage to set it, and the operating
* point took 3,500 iterations; 10 Tohm from every node cuts that to about 200 and moves a top plate by
* under 30 uV at the read.
.option rshunt=1e13
.tran 0.1n {sequence.stop:.9g} 0 {sequence.tmax}
"""
    names = [line.split()[2] for line in measures]
    control = "save " + " ".join(f"v({node})" for node in nodes + held) + "\nrun\n" + "\n".join(measures) \
        + "\nrusage traniter tranpoints\n"
    return runner.deck("model_blocks: tracking on the controller's sequence", body, control), names


def sampled_value(values, results, half):
    """The sampled input that the charge held on a top plate stands for.

    With C_i the group capacitances, C_o the top plate's other capacitance and both plates read after the reset
    switch has opened, the charge is sum C_i (V_top - V_i) + C_o V_top. The model writes it as
    sum C_i (vcm - vs) + C_o vcm, so vs = sum C_i V_i / sum C_i - (1 + C_o / sum C_i) (V_top - vcm).
    """
    own = results["capacitance"][half]
    total = sum(own.values())
    other = results["other_ff"][half] * 1e-15
    mean = sum(own[name] * values[f"read_plate_{name}"] for name in own) / total
    return mean - (1 + other / total) * (values[f"read_top{half}"] - results["vcm"])


def drive_include(runner, codes=(0,)):
    """The controller's drive of conversions at these codes, its data lines straight from their sources.

    Only SAMPLE, RST_TOP and DRV_EN keep their kit buffers, whose delay belongs to the sampling instant; the
    data lines only park and release the plates, and their buffers were a third of the deck's devices.
    """
    listed = " ".join(str(code) for code in codes)
    text = controller_drive.include(list(codes), "benches/model/model_blocks.py through benches/controller/controller_drive.py "
                                    f"--codes {listed}")
    lines = []
    data = [f"{half}{bank}{index}" for half in HALVES for bank in BANKS for index in INDICES]
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() in {f"XBUF_{name.upper()}" for name in data}:
            continue
        if words and words[0].upper() in {f"V{name.upper()}_IN" for name in data}:
            line = line.replace(f" {words[1]} ", f" {words[1][:-3]} ", 1)
        lines.append(line)
    name = "track_drive" if list(codes) == [0] else "track_drive_" + "_".join(str(code) for code in codes)
    path = runner.corner.folder / f"{name}.inc"
    path.write_text("\n".join(lines) + "\n")
    return path


def track_part(runner, mode, results, figures, want_track=True, want_sampled=True, want_check=True):
    corner = runner.corner
    sequence = Sequence(mode)
    drive = drive_include(runner)
    frequencies = [fraction / (2 * 16 * sequence.period) for fraction in NYQUIST_FRACTION]
    slope = SINE_AMPLITUDE * 2 * math.pi * frequencies[0]
    errors = {}

    # ramps, one half rising and the other falling, then the other way round
    runs = [(spread, sign) for spread in TRACK_SPREADS for sign in (1, -1)] if want_track else [(0.0, 1)]
    for index, (spread, sign) in enumerate(runs):
        ramp_slope = sign * slope if want_track else 0.0
        levels = {"p": corner.vicm + spread, "n": corner.vicm - spread}
        slopes = {"p": ramp_slope, "n": -ramp_slope}
        inputs = [sequence.ramp("VINPSOURCE", levels["p"], slopes["p"]),
                  sequence.ramp("VINNSOURCE", levels["n"], slopes["n"])]
        hold = want_sampled and index == 0
        text, names = track_deck(runner, mode, sequence, inputs, drive, hold=hold)
        log = runner.run("track" if want_track else "sampled", f"track_ramp_{index}", text)
        values = read_printed(log, names, f"track_ramp_{index}.log")
        if hold:
            results["held"] = values
            results["held_inputs"] = levels
        for half in HALVES:
            error = sampled_value(values, results, half) - levels[half]
            errors.setdefault(round(levels[half], 6), {})[(half, slopes[half] > 0)] = error
    if not want_track:
        return

    table = track_table(errors, slope)
    results["track"] = table
    results["reset_offset_mv"] = table["reset_offset_mv"]
    figures["track_static_max_mv"] = max(abs(value) for value in table["static"]) * 1e3
    figures["track_static_spread_mv"] = (max(table["static"]) - min(table["static"])) * 1e3
    figures["track_lag_max_ns"] = max(abs(value) for value in table["lag"]) * 1e9
    figures["track_lag_spread_ns"] = (max(table["lag"]) - min(table["lag"])) * 1e9
    figures["reset_offset_mv"] = table["reset_offset_mv"]

    if not want_check:
        return

    # sines at two frequencies against the fitted tables
    misfits = []
    for frequency in frequencies:
        measured, predicted = [], []
        for phase in SINE_PHASES:
            inputs = [sequence.sine("VINPSOURCE", corner.vicm, SINE_AMPLITUDE, frequency, phase),
                      sequence.sine("VINNSOURCE", corner.vicm, -SINE_AMPLITUDE, frequency, phase)]
            name = f"track_sine_{frequency / 1e3:.0f}k_{phase}"
            text, names = track_deck(runner, mode, sequence, inputs, drive)
            values = read_printed(runner.run("track", name, text), names, f"{name}.log")
            x = SINE_AMPLITUDE * math.sin(math.radians(phase))
            dx = SINE_AMPLITUDE * 2 * math.pi * frequency * math.cos(math.radians(phase))
            error_p = sampled_value(values, results, "p") - (corner.vicm + x)
            error_n = sampled_value(values, results, "n") - (corner.vicm - x)
            measured.append(error_p - error_n)
            predicted.append(predicted_error(table, corner.vicm + x, dx) - predicted_error(table, corner.vicm - x, -dx))
        misfit = sine_misfit(measured, predicted)
        misfits.append(misfit)
        figures[f"track_sine_{frequency / 1e3:.0f}k_peak_mv"] = max(abs(value) for value in measured) * 1e3
        figures[f"track_sine_{frequency / 1e3:.0f}k_misfit_pct"] = misfit
    figures["track_sine_misfit_pct"] = max(misfits)


def code_of(difference, vref):
    """The code of a differential input, within the range."""
    return min(1023, max(0, math.floor(difference * 512 / vref + 512)))


def track_runs(corner, sequence, slope):
    """Ramp pairs of the tracking table: the levels and slopes of each half at the sampling instant."""
    for spread in TRACK_SPREADS:
        for sign in (1, -1):
            levels = {"p": corner.vicm + spread, "n": corner.vicm - spread}
            slopes = {"p": sign * slope, "n": -sign * slope}
            yield levels, slopes


def settled_part(runner, mode, results, figures):
    """The tracking table from the last of SETTLE_CONVERSIONS conversions, and the leak table at that VCM.

    The earlier conversions hold the input at the level where the last one starts to track, and
    convert it to its own code, so the plates end each conversion where a conversion leaves them.
    """
    corner = runner.corner
    sequence = Sequence(mode, earlier=SETTLE_CONVERSIONS - 1)
    slope = SINE_AMPLITUDE * 2 * math.pi * NYQUIST_FRACTION[0] / (2 * 16 * sequence.period)
    errors, vcm_sampled, vcm_held = {}, [], []
    for index, (levels, slopes) in enumerate(track_runs(corner, sequence, slope)):
        start = {half: sequence.start_level(levels[half], slopes[half]) for half in HALVES}
        code = code_of(start["p"] - start["n"], corner.vref)
        drive = drive_include(runner, [code] * SETTLE_CONVERSIONS)
        inputs = [sequence.ramp("VINPSOURCE", levels["p"], slopes["p"]),
                  sequence.ramp("VINNSOURCE", levels["n"], slopes["n"])]
        text, names = track_deck(runner, mode, sequence, inputs, drive, hold=True)
        name = f"track_settled_{index}"
        values = read_printed(runner.run("track_settled", name, text), names, f"{name}.log")
        vcm_sampled.append(values["hold_vcm"])
        # with no earlier conversion the hold is this one's own start
        vcm_held.append(values.get("vcm_previous_hold", values["hold_vcm"]))
        for half in HALVES:
            error = sampled_value(values, results, half) - levels[half]
            errors.setdefault(round(levels[half], 6), {})[(half, slopes[half] > 0)] = error
    settled = track_table(errors, slope)
    first = results["track"]
    lsb = corner.vref / 512
    figures["vcm_settled_sample_v"] = sum(vcm_sampled) / len(vcm_sampled)
    figures["vcm_settled_hold_v"] = sum(vcm_held) / len(vcm_held)
    if "held" in results:
        figures["vcm_first_sample_v"] = results["held"]["hold_vcm"]
    for name, value in table_difference(first, settled).items():
        figures[f"track_settled_{name}"] = value
    frequency = NYQUIST_FRACTION[0] / (2 * 16 * sequence.period)
    figures["track_settled_sine_diff_lsb"] = sine_difference(first, settled, corner.vicm, SINE_AMPLITUDE,
                                                             frequency) / lsb
    figures["track_settled_dc_diff_lsb"] = sine_difference(first, settled, corner.vicm, SINE_AMPLITUDE, 0.0) / lsb
    figures["track_settled_thd_dbc"] = sine_distortion(settled, corner.vicm, SINE_AMPLITUDE, frequency)
    figures["track_settled_sndr_db"] = sndr(2 * SINE_AMPLITUDE, corner.vref, figures["track_settled_thd_dbc"], 0.0)
    figures["track_first_sndr_db"] = sndr(2 * SINE_AMPLITUDE, corner.vref,
                                          sine_distortion(first, corner.vicm, SINE_AMPLITUDE, frequency), 0.0)
    results["track_settled"] = settled

    # leak at the settled VCM of the hold, and the table of half n against that of half p
    tables = {}
    for state in LEAK_STATES:
        text = leak_deck(runner, mode, state, vcm=figures["vcm_settled_hold_v"])
        text = text.replace(f"leak_{state}.dat", f"leak_settled_{state}.dat")
        runner.run("leak_settled", f"leak_settled_{state}", text, transient_op=state == "deciding")
        tables[state] = read_table(corner.folder / f"leak_settled_{state}.dat", LEAK_COLUMNS)
    settled_leak = leak_table(tables["precharge"], tables["deciding"])
    own_n = leak_table(results["leak_tables"]["precharge"], results["leak_tables"]["deciding"], "n")
    hold = LONGEST_HOLD_PERIODS * sequence.period
    array = min(sum(results["capacitance"][half].values()) for half in HALVES)
    settled_diff = max(abs(a - b) for a, b in zip(settled_leak["current"], results["leak"]["current"]))
    half_diff = max(abs(a - b) for a, b in zip(own_n["current"], results["leak"]["current"]))
    figures["leak_settled_diff_max_pa"] = settled_diff
    figures["leak_n_diff_max_pa"] = half_diff
    figures["leak_settled_droop_lsb"] = droop_lsb(settled_diff, hold, array, corner.vref)
    figures["leak_n_droop_lsb"] = droop_lsb(half_diff, hold, array, corner.vref)
    results["leak_settled"] = settled_leak


def table_difference(first, settled):
    """Largest differences of static error (mV) and lag (ns), settled less first, at the shared levels."""
    if [round(level, 6) for level in first["levels"]] != [round(level, 6) for level in settled["levels"]]:
        raise BlocksError("the two tracking tables do not share their levels")
    static = [1e3 * (b - a) for a, b in zip(first["static"], settled["static"])]
    lag = [1e9 * (b - a) for a, b in zip(first["lag"], settled["lag"])]
    return {"static_diff_max_mv": max(static, key=abs), "lag_diff_max_ns": max(lag, key=abs),
            "reset_offset_diff_mv": settled["reset_offset_mv"] - first["reset_offset_mv"]}


def sine_difference(first, settled, common, amplitude, frequency, points=64):
    """Largest difference of the differential sampling error that the two tables give over a sine, in V.

    With frequency 0 the sine is swept slowly: the static errors alone across the span.
    """
    omega = 2 * math.pi * frequency
    largest = 0.0
    for k in range(points):
        phase = 2 * math.pi * k / points
        x = amplitude * math.sin(phase)
        slope = amplitude * omega * math.cos(phase)
        errors = [predicted_error(table, common + x, slope) - predicted_error(table, common - x, -slope)
                  for table in (first, settled)]
        largest = max(largest, abs(errors[1] - errors[0]))
    return largest


def droop_lsb(current_pa, seconds, array_f, vref):
    """Droop of one plate in input LSB from a current over a hold, with C the array of a half."""
    return current_pa * 1e-12 * seconds / (array_f * vref / 512)


def track_table(errors, slope):
    """Static error and lag against level from the ramp errors.

    errors maps a level to {(half, rising): error}. A level met by both halves (vicm) takes their mean, and
    their difference there is the reset offset, the one asymmetry that the shared table cannot hold.
    """
    levels, statics, lags = [], [], []
    offset = None
    for level in sorted(errors):
        found = errors[level]
        pairs = []
        for half in HALVES:
            if (half, True) in found and (half, False) in found:
                pairs.append((half, split_slopes(found[(half, True)], found[(half, False)], slope)))
            elif (half, True) in found or (half, False) in found:
                raise BlocksError(f"level {level} V of half {half} has one ramp direction only")
        if not pairs:
            raise BlocksError(f"level {level} V has no ramp pair")
        levels.append(level)
        statics.append(sum(pair[1][0] for pair in pairs) / len(pairs))
        lags.append(sum(pair[1][1] for pair in pairs) / len(pairs))
        if len(pairs) == 2:
            offset = (pairs[0][1][0] - pairs[1][1][0]) * 1e3
    if len(levels) < 5:
        raise BlocksError(f"{len(levels)} track levels, at least 5 needed")
    if offset is None:
        raise BlocksError("no level was met by both halves")
    return {"levels": levels, "static": statics, "lag": lags, "reset_offset_mv": offset}


def sine_misfit(measured, predicted):
    """Largest miss of the prediction, in percent of the largest measured error."""
    if len(measured) != len(predicted) or not measured:
        raise BlocksError("sine samples and predictions do not pair up")
    peak = max(abs(value) for value in measured)
    if not peak > 0:
        raise BlocksError("the sine left no tracking error to compare")
    return 100 * max(abs(a - b) for a, b in zip(measured, predicted)) / peak


# noise of the sampled charge

def sampled_deck(runner, mode, results, extra=""):
    held = results["held"]
    levels = results["held_inputs"]
    start = 1e6 if mode == "fast" else 1e5
    terms = []
    for half in HALVES:
        own = results["capacitance"][half]
        total = sum(own.values())
        gain = 1 + results["other_ff"][half] * 1e-15 / total
        plates = " + ".join(f"{own[name] / total:.9g} * v(plate_{name})" for name in own)
        terms.append(f"({gain:.9g} * v(top{half}) - ({plates}))")
    controls = ["VSAMPLE sample 0 {vdd}", "VRST_TOP rst_top 0 {vdd}", "VDRV_EN drv_en 0 0"]
    controls += [f"V{name.upper()} {name} 0 0" for half in HALVES for name in group_names(half)]
    holds = []
    for node, key in (("xswitchp.cap_top", "hold_xswitchp_cap_top"), ("xswitchn.cap_top", "hold_xswitchn_cap_top"),
                      ("xreset.cap_top", "hold_xreset_cap_top"), ("vcm", "hold_vcm")):
        label = node.replace(".", "_").upper()
        holds.append(f"VHOLD_{label} held_{label.lower()} 0 {held[key]:.9g}")
        holds.append(f"LHOLD_{label} {node} held_{label.lower()} 1k")
    inputs = [f"VINPSOURCE inpsource 0 {levels['p']:.9g} ac 1", f"VINNSOURCE innsource 0 {levels['n']:.9g}"]
    body = network(mode, inputs, extra) + f"""
* the sampling instant held: switches on, drivers off
{chr(10).join(controls)}

* The booster plates and VCM are held at their levels from the transient by inductors, which are open in
* the noise band; the booster plates have no DC path of their own.
{chr(10).join(holds)}

* the held differential charge over the array, as an input voltage
BSAMPLED sampled 0 V = {terms[0]} - {terms[1]}
"""
    control = f"""
noise v(sampled) vinpsource dec 10 {start:g} {SAMPLED_STOP:g}
setplot noise2
let sampled_noise_mv = onoise_total * 1e3
print sampled_noise_mv
"""
    return runner.deck("model_blocks: noise of the sampled charge", body, control)


def sampled_part(runner, mode, results, figures, extra=""):
    log = runner.run("sampled", "sampled_noise", sampled_deck(runner, mode, results, extra))
    results["sampled_noise_mv"] = read_printed(log, ["sampled_noise_mv"], "sampled_noise.log")["sampled_noise_mv"]
    figures["sampled_noise_mv"] = results["sampled_noise_mv"]
    figures["sampled_ktc_mv"] = ktc_mv(results, runner.corner.temp)


def ktc_mv(results, temp):
    """The frozen charge kT C_top of each top plate, both halves, over the array, as a differential input."""
    variance = 0.0
    for half in HALVES:
        total = sum(results["capacitance"][half].values())
        top = total + results["other_ff"][half] * 1e-15
        variance += BOLTZMANN * (temp + 273.15) * top / total ** 2
    return math.sqrt(variance) * 1e3


# whole call

def parse_parts(text):
    parts = [part.strip() for part in text.split(",") if part.strip()]
    unknown = [part for part in parts if part not in PARTS]
    if unknown or not parts:
        raise argparse.ArgumentTypeError(f"parts are {', '.join(PARTS)}; got {text!r}")
    return parts


def params_list(corner, parts, seeds, results):
    params = [("vref", corner.vref), ("vcm", results["vcm"])]
    if "unit_ff" in results:
        params.append(("unit_ff", results["unit_ff"]))
    if "weights" in parts:
        for half in HALVES:
            for bank in BANKS:
                for index in INDICES:
                    params.append((f"weight_{half}_{bank}{index}", results["weights"][half][f"{half}{bank}{index}"]))
        for half in HALVES:
            params.append((f"top_other_{half}_ff", results["other_ff"][half]))
    if "comparator" in parts:
        params.append(("cmp_noise_mv", results["cmp_noise_mv"]))
    if "offsets" in parts:
        params += [("cmp_offset_mv", results["cmp_offset_mv"]), ("cmp_offset_cm_v", OFFSET_COMMON),
                   ("cmp_offset_slope", results["cmp_offset_slope"])]
        params += [(f"cmp_offset_seed_{k + 1}", value) for k, value in enumerate(results["cmp_offset_seeds"])]
    if "sampled" in parts:
        params.append(("sampled_noise_mv", results["sampled_noise_mv"]))
    if "track" in parts:
        table = results["track"]
        params.append(("reset_offset_mv", results["reset_offset_mv"]))
        params.append(("track_level_count", len(table["levels"])))
        params += [(f"track_level_{k}", value) for k, value in enumerate(table["levels"])]
        params += [(f"track_static_mv_{k}", value * 1e3) for k, value in enumerate(table["static"])]
        params += [(f"track_lag_ns_{k}", value * 1e9) for k, value in enumerate(table["lag"])]
    if "leak" in parts:
        leak = results["leak"]
        params.append(("leak_level_count", len(leak["levels"])))
        params += [(f"leak_level_{k}", value) for k, value in enumerate(leak["levels"])]
        params += [(f"leak_pa_{k}", value) for k, value in enumerate(leak["current"])]
    return params


def run_parts(corner, mode, parts, seeds, extra=""):
    runner = Runner(corner)
    results, figures = {}, {}
    leak_part(runner, mode, results, figures)
    if {"weights", "track", "sampled"} & set(parts):
        weights_part(runner, mode, results, figures)
    if "comparator" in parts:
        comparator_part(runner, mode, results, figures)
    if "offsets" in parts:
        offsets_part(runner, mode, seeds, results, figures)
    if "track" in parts or "sampled" in parts:
        track_part(runner, mode, results, figures, want_track="track" in parts, want_sampled="sampled" in parts,
                   want_check="track_check" in parts)
    if "sampled" in parts:
        sampled_part(runner, mode, results, figures, extra)
    if "track_settled" in parts:
        settled_part(runner, mode, results, figures)
    if "track" in parts:
        noise = math.hypot(results.get("cmp_noise_mv", 0.0), results.get("sampled_noise_mv", 0.0)) * 1e-3
        frequency = NYQUIST_FRACTION[0] / (2 * 16 * PERIOD[mode])
        thd = sine_distortion(results["track"], corner.vicm, SINE_AMPLITUDE, frequency)
        figures["track_thd_dbc"] = thd
        figures["track_sndr_db"] = sndr(2 * SINE_AMPLITUDE, corner.vref, thd, noise)
    return runner, results, figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=sorted(PERIOD), required=True)
    parser.add_argument("--parts", type=parse_parts, default=DEFAULT_PARTS)
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--out", required=True)
    parser.add_argument("--settled-out", help="parameters with the tables of part track_settled")
    args = parser.parse_args(argv)
    if args.seeds < 0:
        parser.error("--seeds must not be negative")
    if args.settled_out and "track_settled" not in args.parts:
        parser.error("--settled-out needs part track_settled")
    if "track_settled" in args.parts and not {"weights", "track", "leak"} <= set(args.parts):
        parser.error("part track_settled compares with parts weights, track and leak")

    try:
        corner = Corner(os.environ)
        runner, results, figures = run_parts(corner, args.mode, args.parts, args.seeds)
        write_params(args.out, params_list(corner, args.parts, args.seeds, results))
        if args.settled_out:
            settled = dict(results, track=results["track_settled"], leak=results["leak_settled"],
                           reset_offset_mv=results["track_settled"]["reset_offset_mv"])
            write_params(args.settled_out, params_list(corner, args.parts, args.seeds, settled))
    except BlocksError as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    for part, seconds in runner.cpu.items():
        print(f"blocks_cpu_{part}_s = {seconds:.1f}")
    print(f"blocks_cpu_s = {sum(runner.cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
