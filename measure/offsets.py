"""Offset contribution tables: HBT groups read from the netlists, run results and their statistics."""

import math
import os
import re
from dataclasses import dataclass, field

TOP_CELL = "afe"
HBT_MODELS = ("npn13g2", "npn13g2v", "npn13g2l")

# Cells whose HBTs count as one group, whatever their names
LUMPED_CELLS = ("bias",)

SIDES = {"p": "n", "n": "p", "a": "b", "b": "a"}

# Failure marks in an ngspice log
# An operating point that only the transient fallback found counts as failed, because it can leave
# the comparator's latches half-way and is then no longer the circuit's DC solution.
FAILURES = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*error\b",
    r"\baborted\b",
    r"singular matrix",
    r"timestep too small",
    r"iteration limit",
    r"transient op",
    r"no convergence",
)]


class OffsetError(Exception):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    model: str
    path: str
    line: int


@dataclass
class Cell:
    name: str
    instances: list = field(default_factory=list)


# Netlist reading

def strip_comment(raw):
    return raw.split(" $")[0].split("\t$")[0].split(";")[0].rstrip()


def logical_lines(text):
    """(first, last physical line index, text) of each statement, comments and continuations resolved."""
    statements = []
    for index, raw in enumerate(text.splitlines()):
        line = strip_comment(raw)
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and statements:
            first, _, joined = statements[-1]
            statements[-1] = (first, index, joined + " " + line.lstrip()[1:].strip())
        else:
            statements.append((index, index, line.strip()))
    return statements


def statement_fields(line):
    """Fields of a statement, with 'name = value' closed up to 'name=value'."""
    return re.sub(r"\s*=\s*", "=", line).split()


def instance_model(fields):
    """The subcircuit an X line calls: the last field before its parameters."""
    nodes = [item for item in fields[1:] if "=" not in item]
    if not nodes:
        raise OffsetError(f"instance {fields[0]} names no subcircuit")
    return nodes[-1]


def read_cells(folder):
    """Every subcircuit defined in the .sp files of folder, with its X instances."""
    cells = {}
    for file_name in sorted(os.listdir(folder)):
        if not file_name.endswith(".sp"):
            continue
        path = os.path.join(folder, file_name)
        with open(path) as handle:
            text = handle.read()
        current = None
        for index, _, line in logical_lines(text):
            fields = statement_fields(line)
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise OffsetError(f"{path}:{index + 1}: .subckt {fields[1]} inside {current.name}")
                current = Cell(fields[1])
                if current.name in cells:
                    raise OffsetError(f"{path}:{index + 1}: subcircuit {current.name} defined twice")
                cells[current.name] = current
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x") and current is not None:
                current.instances.append(Instance(current.name, fields[0], instance_model(fields), path, index))
    return cells


def copies(cells, top=TOP_CELL):
    """How many times each subcircuit is placed under top, counting every level."""
    if top not in cells:
        raise OffsetError(f"no subcircuit {top} in the netlists")
    found = {}

    def walk(name, count, trail):
        if name in trail:
            raise OffsetError(f"subcircuit {name} instantiates itself")
        found[name] = found.get(name, 0) + count
        for instance in cells[name].instances:
            if instance.model in cells:
                walk(instance.model, count, trail + (name,))

    walk(top, 1, ())
    return found


def is_hbt(instance):
    return instance.model.lower() in HBT_MODELS


# HBT groups

def strip_index(name):
    return re.sub(r"_?\d+$", "", name)


def group_stem(name, names):
    """An instance name without its unit number and its side letter.

    The side letter goes only where the cell also holds the other side, so tia's XQin stays XQin
    while postamp's XQinp and XQinn both become XQin."""
    stems = {strip_index(other).lower() for other in names}
    stem = strip_index(name)
    while len(stem) > 1 and stem[-1].lower() in SIDES:
        partner = (stem[:-1] + SIDES[stem[-1].lower()]).lower()
        if partner not in stems:
            break
        stem = strip_index(stem[:-1].rstrip("_"))
    return stem


def hbt_groups(cells, top=TOP_CELL, lumped=LUMPED_CELLS):
    """Label to the list of HBT instances in that group, over every cell placed under top."""
    placed = copies(cells, top)
    groups = {}
    for cell_name in placed:
        devices = [instance for instance in cells[cell_name].instances if is_hbt(instance)]
        names = [instance.name for instance in devices]
        for instance in devices:
            if cell_name in lumped:
                label = cell_name
            else:
                label = f"{cell_name} {group_stem(instance.name, names)}"
            groups.setdefault(label, []).append(instance)
    return groups


def compact_names(names):
    """Names with runs of unit numbers closed up, XQwide1 to XQwide16 as XQwide1-16."""
    runs = []
    for name in names:
        match = re.match(r"^(.*?)(\d+)$", name)
        if match and runs and runs[-1][0] == match.group(1) and runs[-1][2] == int(match.group(2)) - 1:
            runs[-1][2] = int(match.group(2))
        elif match:
            runs.append([match.group(1), int(match.group(2)), int(match.group(2))])
        else:
            runs.append([name, None, None])
    words = []
    for stem, first, last in runs:
        if first is None:
            words.append(stem)
        elif first == last:
            words.append(f"{stem}{first}")
        else:
            words.append(f"{stem}{first}-{last}")
    return " ".join(words)


def without_mismatch(text, keep_lines):
    """The netlist text with mm_ok=0 on every HBT statement whose first line index is not in keep_lines."""
    lines = text.splitlines()
    for first, last, statement in logical_lines(text):
        fields = statement_fields(statement)
        if not fields[0].lower().startswith("x") or first in keep_lines:
            continue
        if instance_model(fields).lower() not in HBT_MODELS:
            continue
        setting = re.compile(r"\bmm_ok\s*=\s*[^\s$;]+", re.IGNORECASE)
        carrying = [index for index in range(first, last + 1) if setting.search(strip_comment(lines[index]))]
        if carrying:
            index = carrying[-1]
            body = strip_comment(lines[index])
            lines[index] = setting.sub("mm_ok=0", body) + lines[index][len(body):]
        else:
            body = strip_comment(lines[last])
            lines[last] = body + " mm_ok=0" + lines[last][len(body):]
    return "\n".join(lines) + "\n"


# Run results

def read_results(log_text, names):
    """The named figures printed as 'name = value' in an ngspice log, each exactly once."""
    for line in log_text.splitlines():
        for pattern in FAILURES:
            if pattern.search(line):
                raise OffsetError(f"ngspice: {line.strip()[:80]}")
    values = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in values:
            raise OffsetError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise OffsetError(f"{name} is not a number: {text[:40]}")
        if not math.isfinite(value):
            raise OffsetError(f"{name} is {text}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise OffsetError(f"not printed: {', '.join(missing)}")
    return values


# Statistics

@dataclass
class Summary:
    count: int
    mean: float
    sigma: float
    failed: dict

    @property
    def complete(self):
        return not self.failed


def summarize(results):
    """Mean and sample sigma of sample -> value, where a failed sample holds its reason as a string.

    Failed samples stay listed in the summary, so a table built from it always shows them."""
    values = [value for value in results.values() if not isinstance(value, str)]
    failed = {sample: value for sample, value in results.items() if isinstance(value, str)}
    if len(values) < 2:
        return Summary(len(values), math.nan, math.nan, failed)
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return Summary(len(values), mean, sigma, failed)


def reach(code0, code63):
    """How far the DAC moves the output past zero on the side it reaches least."""
    return min(code0, -code63)
