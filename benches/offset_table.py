#!/usr/bin/env python3
"""Untrimmed output offset of the analog top at DC, by device family and by HBT group."""

import argparse
import concurrent.futures
import datetime
import os
import shutil
import statistics
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.offsets import (OffsetError, compact_names, hbt_groups, read_cells, read_results, reach, summarize,
                             without_mismatch)

KIT = "ihp-sg13g2"
MAX_JOBS = 2
CODES = {"code32": 32, "code0": 0, "code63": 63}

# Crossings of the specification's ranges
# The logic supply sits at the same end of its range as the analog supply.
CROSSINGS = [
    {"name": "cold_crossed", "process": "ss", "hbt": "wcs", "res": "bcs", "cap": "bcs", "vdd": 2.375, "temp": -40},
    {"name": "hot_crossed", "process": "ff", "hbt": "bcs", "res": "wcs", "cap": "wcs", "vdd": 2.375, "temp": 85},
    {"name": "slow_hot", "process": "ss", "hbt": "wcs", "res": "wcs", "cap": "wcs", "vdd": 2.375, "temp": 85},
    {"name": "fast_hot_low", "process": "ff", "hbt": "bcs", "res": "bcs", "cap": "bcs", "vdd": 2.375, "temp": 85},
    {"name": "fast_cold", "process": "ff", "hbt": "bcs", "res": "bcs", "cap": "bcs", "vdd": 2.625, "temp": -40},
]
LOGIC_SUPPLY = {2.375: 1.08, 2.5: 1.2, 2.625: 1.32}

FAMILIES = {"hbt": "HBT alone", "res": "Resistors alone", "mos": "MOS alone", "cap": "Capacitors alone"}


# Corners

def corners(root):
    found = {}
    for crossing in CROSSINGS:
        found[crossing["name"]] = dict(crossing, params={"vddd": LOGIC_SUPPLY[crossing["vdd"]]})
    for name in ("nukline.limits.toml", "crossings.toml"):
        path = os.path.join(root, "signoff", name)
        if not os.path.isfile(path):
            continue
        with open(path, "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                found[corner["name"]] = corner
    return found


def model_sections(corner, families):
    """The kit's corner sections in signoff's order, with mismatch on for the given families."""
    process = corner["process"]
    if process not in ("tt", "ss", "ff"):
        raise OffsetError(f"the kit has no diode section for process {process}")
    models = os.path.join(os.environ["PDK_ROOT"], KIT, "libs.tech", "ngspice", "models")

    def section(family, name):
        return name + ("_mismatch" if family in families else "")

    lines = [
        f".lib {models}/cornerMOSlv.lib {section('mos', 'mos_' + process)}",
        f".lib {models}/cornerMOShv.lib {section('mos', 'mos_' + process)}",
        f".lib {models}/cornerRES.lib {section('res', 'res_' + corner.get('res', 'typ'))}",
        f".lib {models}/cornerCAP.lib {section('cap', 'cap_' + corner.get('cap', 'typ'))}",
        f".lib {models}/cornerHBT.lib {section('hbt', 'hbt_' + corner.get('hbt', 'typ'))}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
    ]
    return "\n".join(lines)


# Decks

def deck(corner, families, sample, netlists, codes):
    """Operating points of afe with the photodiode dark, one for each code, mismatch drawn from sample's seed.

    The circuit's elements come in the order of the dc bench, so that a seed gives the same draw
    as signoff's sample of that number."""
    vddd = corner["params"]["vddd"]
    bits = [f"Vcode{bit} drive{bit} 0 {vddd if (32 >> bit) & 1 else 0}\nRcode{bit} drive{bit} code{bit} 100"
            for bit in range(5, -1, -1)]
    control = []
    for name, code in codes.items():
        for bit in range(6):
            control.append(f"alter vcode{bit} dc={vddd if (code >> bit) & 1 else 0}")
        control += ["op", f"let {name} = (v(outp) - v(outn))*1000", f'echo "{name}_mv = $&{name}"']
    benches = os.path.join(ROOT, "benches")
    return f"""* Nukline offset table at {corner['name']}, sample {sample}
{model_sections(corner, families)}
.option seed={sample}
.temp {corner['temp']}
.param vdd={corner['vdd']}
.param vddd={vddd}
.include {netlists}/afe.sp
.include {netlists}/coil.sp
.include {benches}/photodiode.sp

* Supplies
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}

* Photodiode dark, coil
Vdrive drive 0 dc 0
Xpd vdda anode drive photodiode
Xcoil anode in coil

* Front end, comparator idle
Xafe vdda vddd 0 in outp outn clk code5 code4 code3 code2 code1 code0 swap cmpen cmp restore_en rssi afe

* Code bits
{chr(10).join(bits)}
Rswap swap 0 100
Rcmpen cmpen 0 100
Rclk clk 0 100
Rrestore restore_en 0 100

* Limiting amplifier load
Cloadp outp 0 50f
Cloadn outn 0 50f

* Signal-strength load
Rrssi rssi 0 10k

.control
set num_threads=1
{chr(10).join(control)}
.endc
.end
"""


def write_netlists(folder, source, keep=None):
    """Copy the circuits, with every HBT outside keep (instances) stripped of its mismatch."""
    os.makedirs(folder)
    keep_lines = {}
    for instance in keep or []:
        keep_lines.setdefault(instance.path, set()).add(instance.line)
    for name in sorted(os.listdir(source)):
        path = os.path.join(source, name)
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            text = handle.read()
        if keep is not None and name.endswith(".sp"):
            text = without_mismatch(text, keep_lines.get(path, set()))
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    return folder


# Runs

class Run:
    def __init__(self, mode, sample, folder, names):
        self.mode, self.sample, self.folder, self.names = mode, sample, folder, names
        self.values, self.error, self.cpu_seconds = None, None, None

    def execute(self, spiceinit, environment):
        shutil.copy(spiceinit, os.path.join(self.folder, ".spiceinit"))
        try:
            with open(os.path.join(self.folder, "run.log"), "w") as log:
                process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder, stdin=subprocess.DEVNULL,
                                           stdout=log, stderr=subprocess.STDOUT, env=environment)
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
            self.cpu_seconds = usage.ru_utime + usage.ru_stime
            with open(os.path.join(self.folder, "run.log"), errors="replace") as log:
                text = log.read()
            if process.returncode != 0:
                raise OffsetError(f"ngspice exited with {process.returncode}")
            self.values = read_results(text, self.names)
        except (OSError, OffsetError) as error:
            self.error = str(error)
        return self

    def value(self, name):
        return self.error if self.error else self.values[name]


def plan(parts):
    """Mode label, families with mismatch, kept HBTs (None for all) and codes, for each mode."""
    modes = []
    if "all" in parts:
        modes.append(("Every device", set(FAMILIES), None, CODES))
    if "families" in parts:
        for family, label in FAMILIES.items():
            modes.append((label, {family}, None, {"code32": 32}))
    if "groups" in parts:
        for label, instances in hbt_groups(read_cells(os.path.join(ROOT, "circuits"))).items():
            modes.append((label, {"hbt"}, instances, {"code32": 32}))
    return modes


def slug(label):
    return "".join(character if character.isalnum() else "_" for character in label.lower())


def prepare(corner, samples, parts, folder):
    shutil.rmtree(folder, ignore_errors=True)
    circuits = os.path.join(ROOT, "circuits")
    plain = write_netlists(os.path.join(folder, "netlists", "plain"), circuits)
    runs, groups = [], {}
    for label, families, keep, codes in plan(parts):
        netlists = plain
        if keep is not None:
            netlists = write_netlists(os.path.join(folder, "netlists", slug(label)), circuits, keep)
            groups[label] = keep
        for sample in range(1, samples + 1):
            run_folder = os.path.join(folder, slug(label), f"sample_{sample}")
            os.makedirs(run_folder)
            with open(os.path.join(run_folder, "run.sp"), "w") as handle:
                handle.write(deck(corner, families, sample, netlists, codes))
            runs.append(Run(label, sample, run_folder, [f"{name}_mv" for name in codes]))
    return runs, groups


def execute(runs, jobs):
    spiceinit = os.path.join(os.environ["PDK_ROOT"], KIT, "libs.tech", "ngspice", ".spiceinit")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda run: run.execute(spiceinit, environment), runs))


# Table

def describe(corner):
    devices = [f"MOS {corner['process']}"]
    devices += [f"{label} {corner[family]}" for family, label in (("hbt", "HBT"), ("res", "res"), ("cap", "cap"))
                if family in corner]
    return ", ".join(devices + [f"{corner['vdd']} V", f"{corner['temp']} C"])


def number(value, digits=1):
    return "failed" if value != value else f"{value:.{digits}f}"


def table(corner, samples, runs, groups, date):
    lines = [
        f"Untrimmed output offset v(outp) - v(outn) at code 32, photodiode dark, outputs loaded with 50 fF. "
        f"Schematic, corner {corner['name']} ({describe(corner)}), "
        f"{samples} fixed-seed samples, operating point, {date}. "
        f"With every mismatch on, sample N is the draw of signoff's sample N.",
        "",
    ]
    by_mode = {}
    for run in runs:
        by_mode.setdefault(run.mode, []).append(run)
    if set(by_mode) - {"Every device"}:
        lines[0] += (" The other rows draw afresh from the same seeds, so their samples are other devices than "
                     "with every mismatch on, and the rows add in quadrature only within their sampling error.")

    def summary(mode, name="code32_mv"):
        return summarize({run.sample: run.value(name) for run in by_mode[mode]})

    def counted(result):
        return f"{result.count} of {result.count + len(result.failed)}"

    families = [mode for mode in by_mode if mode not in groups]
    if families:
        lines += ["| Mismatch on | Mean (mV) | Sigma (mV) | Samples |", "|---|---|---|---|"]
        for mode in families:
            result = summary(mode)
            lines.append(f"| {mode} | {number(result.mean)} | {number(result.sigma, 2)} | {counted(result)} |")
        lines.append("")

    if groups:
        results = {mode: summary(mode) for mode in groups}

        # Failed groups first, then the largest sigma
        ranked = sorted(groups, key=lambda mode: (results[mode].sigma == results[mode].sigma, -results[mode].sigma))
        lines += ["| HBT mismatch on alone | Instances | Mean (mV) | Sigma (mV) | Samples |", "|---|---|---|---|---|"]
        for mode in ranked:
            result = results[mode]
            names = compact_names([instance.name for instance in groups[mode]])
            lines.append(f"| {mode} | {names} | {number(result.mean)} | {number(result.sigma, 2)} | {counted(result)} |")
        lines.append("")

    if "Every device" in by_mode:
        lines += ["Every mismatch on, output at each code and trim reach:", "",
                  "| Sample | Code 32 (mV) | Code 0 (mV) | Code 63 (mV) | Reach (mV) |", "|---|---|---|---|---|"]
        reaches = {}
        for run in sorted(by_mode["Every device"], key=lambda run: run.sample):
            if run.error:
                lines.append(f"| {run.sample} | failed | failed | failed | failed |")
                reaches[run.sample] = run.error
                continue
            reaches[run.sample] = reach(run.values["code0_mv"], run.values["code63_mv"])
            figures = [run.values[name] for name in ("code32_mv", "code0_mv", "code63_mv")] + [reaches[run.sample]]
            lines.append(f"| {run.sample} | " + " | ".join(number(value) for value in figures) + " |")
        measured = {sample: value for sample, value in reaches.items() if not isinstance(value, str)}
        lines.append("")
        if measured:
            worst = min(measured, key=measured.get)
            lines.append(f"Smallest reach: {number(measured[worst], 2)} mV (sample {worst}, over {len(measured)} of "
                         f"{len(reaches)} samples).")
        else:
            lines.append("Smallest reach: every run failed.")
        lines.append("")

    failed = [run for run in runs if run.error]
    if failed:
        lines += [f"Failed runs ({len(failed)} of {len(runs)}), left out of the figures above:", ""]
        lines += [f"- {run.mode}, sample {run.sample}: {run.error} ({os.path.relpath(run.folder, ROOT)})"
                  for run in failed]
        lines.append("")

    single = [run.cpu_seconds for run in runs if run.cpu_seconds is not None and len(run.names) == 1]
    triple = [run.cpu_seconds for run in runs if run.cpu_seconds is not None and len(run.names) == 3]
    if single:
        lines.append(f"ngspice CPU time for one operating point run: median {statistics.median(single):.2f} s "
                     f"over {len(single)} runs.")
    if triple:
        lines.append(f"With three codes in one run: median {statistics.median(triple):.2f} s.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset contribution table of the analog top at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--parts", default="all,families,groups",
                        help="comma-separated: all (every mismatch, codes 32, 0 and 63), families, groups")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--list-groups", action="store_true", help="print the HBT groups and stop")
    arguments = parser.parse_args(argv)

    if arguments.list_groups:
        for label, instances in hbt_groups(read_cells(os.path.join(ROOT, "circuits"))).items():
            print(f"{label}: {compact_names([instance.name for instance in instances])}")
        return 0

    known = corners(ROOT)
    if arguments.corner not in known:
        parser.error(f"no corner {arguments.corner}; known: {', '.join(known)}")
    parts = set(arguments.parts.split(","))
    if not parts or parts - {"all", "families", "groups"}:
        parser.error(f"--parts takes all, families and groups, not {arguments.parts}")
    if arguments.samples < 2:
        parser.error("a sigma needs at least two samples")
    if not 1 <= arguments.jobs <= MAX_JOBS:
        parser.error(f"--jobs is 1 to {MAX_JOBS}")
    if "PDK_ROOT" not in os.environ:
        parser.error("PDK_ROOT is not set")

    corner = known[arguments.corner]
    folder = os.path.join(ROOT, "build", "offset_table", corner["name"])
    runs, groups = prepare(corner, arguments.samples, parts, folder)
    print(f"{len(runs)} runs in {os.path.relpath(folder, ROOT)}, {arguments.jobs} at a time", file=sys.stderr)
    execute(runs, arguments.jobs)

    text = table(corner, arguments.samples, runs, groups, datetime.date.today().isoformat())
    with open(os.path.join(folder, "table.md"), "w") as handle:
        handle.write(text)
    print(text, end="")
    return 1 if any(run.error for run in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
