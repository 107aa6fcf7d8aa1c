"""The model's ngspice runs: decks written into the run folder, run in batch mode, outputs read back.

Every deck includes signoff's header (kit models, temperature, vdd and vddd) and its netlist of the
listed cells, the core among them as Magic extracted it. The analog top, circuits/afe.sp, is included
without its includes of those cells, so that the decks load each block once, from signoff's netlist, and
wire it exactly as the chain does. The blocks are driven as the ac bench drives them: code 32 from the
logic level include, the comparator idle, 50 fF on each output. Only the restore deck runs the restore
loop, as the restore_ac bench does, on the average photocurrent and from 1 kHz up.
"""

import os
import re
import resource
import subprocess

import numpy as np

from measure.common import MeasureError, read_columns
from model import specification
from model.response import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUITS = os.path.join(ROOT, "circuits")
BENCHES = os.path.join(ROOT, "benches")
KIT = "ihp-sg13g2"

# Cells that the model simulates, which signoff's netlist must hold
BLOCKS = ("core", "dac", "comparator", "bias", "coil", "restore")
ANALOG_TOP = "analog_top.sp"

# ngspice names a subcircuit's inner nets instance.net, so these reach the TIA outputs x inside the
# analog top (Xafe, its Xtop, the core's ports xsig and xdum), for probes and for the current that the
# Edwards-Sinsky run drives into x.
X_SIGNAL = "xafe.xtop.xsig"
X_DUMMY = "xafe.xtop.xdum"

SWEEP = (f"dec {specification.POINTS_PER_DECADE} {specification.SWEEP_START:g} "
         f"{specification.SWEEP_STOP:g}")
RESTORE_SWEEP = (f"dec {specification.POINTS_PER_DECADE} {specification.RESTORE_SWEEP_START:g} "
                 f"{specification.SWEEP_STOP:g}")

# Lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*error\b|aborted|doAnalyses|timestep too small|singular matrix|"
                     r"could not find|unknown subckt|no such vector", re.IGNORECASE | re.MULTILINE)


class Environment:
    """What signoff hands a command bench: the run folder, header, netlist and the corner."""

    def __init__(self, folder, header, netlist, temperature, corner):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.temperature, self.corner = temperature, corner

    @classmethod
    def from_variables(cls, variables=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
                   if not variables.get(name)]
        if missing:
            raise ModelError(f"not run by signoff: {', '.join(missing)} not set")
        try:
            temperature = float(variables["SIGNOFF_TEMP"])
        except ValueError:
            raise ModelError(f"SIGNOFF_TEMP is not a number: {variables['SIGNOFF_TEMP']}")
        return cls(variables["SIGNOFF_DIR"], variables["SIGNOFF_HEADER"], variables["SIGNOFF_NETLIST"],
                   temperature, variables.get("SIGNOFF_CORNER", ""))


# Netlists

def subcircuits(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def read_text(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        return handle.read()


def analog_top(netlist, source=os.path.join(CIRCUITS, "afe.sp")):
    """circuits/afe.sp with the includes that hold a simulated block dropped, other includes made absolute."""
    defined = subcircuits(read_text(netlist))
    missing = [block for block in BLOCKS if block not in defined]
    if missing:
        raise ModelError(f"{netlist}: signoff's netlist lacks the cells {', '.join(missing)}")
    lines = []
    for line in read_text(source).splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            path = os.path.expandvars(match.group(1).strip("\"'"))
            path = os.path.normpath(os.path.join(os.path.dirname(source), path))
            if subcircuits(read_text(path)) & set(BLOCKS):
                lines.append(f"* {line.strip()}: a cell, from signoff's netlist")
                continue
            line = f".include {path}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if "afe" not in subcircuits(text):
        raise ModelError(f"{source}: no .subckt afe")
    return text


def preamble(title, environment, photodiode=False):
    lines = [f"Nukline model: {title}",
             f".include {environment.header}",
             f".include {environment.netlist}",
             f".include {ANALOG_TOP}"]
    if photodiode:
        lines.append(f".include {os.path.join(BENCHES, 'photodiode.sp')}")
    lines += ["", "* Supplies", "Vdda vdda 0 {vdd}", "Vddd vddd 0 {vddd}"]
    return lines


# Code 32 as logic_code32.inc holds it, but with restore_en high
RESTORE_LOGIC = ["* Logic held still: code 32, swap 0, comparator clock stopped, restore loop running",
                 "Vhigh high 0 {vddd}", "Rcode5 high code5 100", "Rcode4 code4 0 100", "Rcode3 code3 0 100",
                 "Rcode2 code2 0 100", "Rcode1 code1 0 100", "Rcode0 code0 0 100", "Rswap swap 0 100",
                 "Rcmpen cmpen 0 100", "Rclk clk 0 100", "Rrestore high restore_en 100"]


def receiver(code32=True, restore=False):
    """The analog top at code 32 with the comparator idle, loaded by the next stage's 50 fF a side."""
    lines = ["", "* Front end, comparator idle",
             "Xafe vdda vddd 0 in outp outn clk code5 code4 code3 code2 code1 code0 swap cmpen cmp restore_en rssi afe"]
    if restore:
        lines += RESTORE_LOGIC
    elif code32:
        lines.append(f".include {os.path.join(BENCHES, 'logic_code32.inc')}")
    lines += ["", "* Limiting amplifier load", "Cloadp outp 0 50f", "Cloadn outn 0 50f",
              "", "* Signal-strength load", "Rrssi rssi 0 10k"]
    return lines


def control(commands):
    return ["", ".control", "set num_threads=1", *commands, ".endc", ".end", ""]


# Source impedances (a noiseless resistance in series with a capacitance) of the block simulation's noise
# runs: open, then a short, a resistance and a capacitance, which give the amplifier's correlated noise.
# The capacitance is the photodiode's, so the last run sees the ladder's source impedance at low frequency.
NOISE_SOURCES = (("open", 1e12, 1.0), ("shorted", 1e-3, 1.0), ("resistive", 100.0, 1.0),
                 ("capacitive", 1e-3, specification.PHOTODIODE_CAPACITANCE))


def blocks_deck(environment):
    """A current into `in` in place of the photodiode and coil: Zin, the TIA to x, the post-amplifier, noise."""
    lines = preamble("blocks driven by a current into in", environment)
    lines += ["", "* Photodiode and coil replaced by a current into in",
              "Iin 0 in dc 0 ac 1",
              "* Source impedance of the noise runs, open at first; it makes no noise and passes no DC.",
              "Rsource in source 1e12 noisy=0",
              "Csource source 0 1"]
    lines += receiver()
    commands = [f"ac {SWEEP}", f"wrdata blocks_ac.txt v(in) v({X_SIGNAL}) v({X_DUMMY}) v(outp) v(outn)"]
    for index, (name, resistance, capacitance) in enumerate(NOISE_SOURCES):
        commands += [f"* Output noise with the input {name}",
                     f"alter rsource = {resistance:g}", f"alter csource = {capacitance:g}",
                     f"noise v(outp,outn) iin {SWEEP}",
                     f"setplot noise{2 * index + 1}",
                     f"wrdata blocks_noise_{name}.txt onoise_spectrum"]
    return lines + control(commands)


def port2_deck(environment):
    """A current into x of the signal half, for the Z-parameters of the TIA two-port."""
    lines = preamble("a current into x of the signal half", environment)
    lines += ["", "* The input is left open; the current goes into the TIA output x",
              f"Ix 0 {X_SIGNAL} dc 0 ac 1"]
    lines += receiver()
    lines += control([f"ac {SWEEP}", f"wrdata port2_ac.txt v(in) v({X_SIGNAL})"])
    return lines


def chain_deck(environment):
    """The whole chain as the ac and noise benches have it: photodiode model, coil, analog top."""
    lines = preamble("the chain on transistors", environment, photodiode=True)
    lines += ["", "* Photodiode and coil; Rshort is altered to a short for the last run",
              "Vdrive drive 0 dc 0 ac 1",
              "Xpd vdda anode drive photodiode",
              "Xcoil anode in coil",
              "Rshort anode in 1g noisy=0"]
    lines += receiver()
    lines += control([
        f"ac {SWEEP}",
        "wrdata chain_ac.txt v(outp) v(outn)",
        f"noise v(outp,outn) vdrive {SWEEP}",
        "setplot noise1",
        "wrdata chain_noise.txt onoise_spectrum",
        "alter rshort = 1e-3",
        f"ac {SWEEP}",
        "wrdata chain_shorted_ac.txt v(outp) v(outn)"])
    return lines


def restore_deck(environment):
    """The chain with the restore loop running on the average photocurrent, from 1 kHz."""
    lines = preamble("the chain with the restore loop running", environment, photodiode=True)
    lines += ["", "* Photodiode with its average current, and coil",
              f"Vdrive drive 0 dc {specification.AVERAGE_CURRENT * 1e6:g} ac 1",
              "Xpd vdda anode drive photodiode",
              "Xcoil anode in coil"]
    lines += receiver(restore=True)
    lines += ["", "* The loop's operating point can need more than the default 100 Newton iterations.",
              ".option itl1=500"]
    # A failed operating point must stop the run, not fall back to a transient one. It still makes a
    # plot, one without vectors, so the point is good only when its outputs are there.
    return lines + control([
        "optran 1 1 1 0 0 0",
        "save outp outn",
        "set previous = $curplot",
        "op",
        "set good = 0",
        "strcmp unchanged $curplot $previous",
        "if $unchanged ne 0",
        "  if length(v(outp)) > 0",
        "    set good = 1",
        "  end",
        "end",
        "if $good = 0",
        '  echo "error: the operating point did not converge"',
        "  quit",
        "end",
        "let mean = (v(outp) - v(outn)) * 1000",
        'echo "note: output mean $&mean mV with the loop running"',
        f"ac {RESTORE_SWEEP}",
        "wrdata restore_ac.txt v(outp) v(outn)"])


OFFSET_CODES = (32, 0, 63)


def offsets_deck(environment):
    """Operating points with the photodiode dark at codes 32, 0 and 63."""
    lines = preamble("output offset at codes 32, 0 and 63, photodiode dark", environment, photodiode=True)
    lines += ["", "* Photodiode dark and coil",
              "Vdrive drive 0 dc 0",
              "Xpd vdda anode drive photodiode",
              "Xcoil anode in coil"]
    lines += receiver(code32=False)
    lines += ["", "* Logic held still, the code set by altering its levels",
              "Rswap swap 0 100", "Rcmpen cmpen 0 100", "Rclk clk 0 100", "Rrestore restore_en 0 100"]
    for bit in range(5, -1, -1):
        lines += [f"Vcode{bit} level{bit} 0 0", f"Rcode{bit} level{bit} code{bit} 100"]
    # A logic one is the level of the vddd supply.
    commands = ["save outp outn", "let high = @vddd[dc]", 'set high = "$&high"']
    for code in OFFSET_CODES:
        for bit in range(5, -1, -1):
            commands.append(f"alter vcode{bit} dc = " + ("$high" if code >> bit & 1 else "0"))
        commands += ["op", f"let output{code} = v(outp) - v(outn)", f'echo "dc_output code{code} $&output{code}"']
    return lines + control(commands)


DECKS = {
    "blocks": (blocks_deck, ["blocks_ac.txt"] + [f"blocks_noise_{name}.txt" for name, _, _ in NOISE_SOURCES]),
    "port2": (port2_deck, ["port2_ac.txt"]),
    "chain": (chain_deck, ["chain_ac.txt", "chain_noise.txt", "chain_shorted_ac.txt"]),
    "offsets": (offsets_deck, []),
    "restore": (restore_deck, ["restore_ac.txt"]),
}


# Runs

def spiceinit(folder):
    """The kit's compiled device models, and one thread."""
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT, "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder, name, lines, outputs):
    """Write NAME.sp, run it, and return its log; fail on an error in the log or a missing output."""
    deck = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines))
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log_path, "w") as log:
            status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                    stdout=log, stderr=subprocess.STDOUT, env=environment).returncode
    except OSError as error:
        raise ModelError(f"{name}: ngspice did not start: {error}")
    text = read_text(log_path)
    if status != 0:
        raise ModelError(f"{name}: ngspice exited with {status}, see {log_path}")
    failure = FAILURE.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:text.find("\n", failure.end())]
        raise ModelError(f"{name}: ngspice reported: {line.strip()} (see {log_path})")
    for output in outputs:
        if not os.path.isfile(os.path.join(folder, output)):
            raise ModelError(f"{name}: wrote no {output}")
    return text


def cpu_seconds():
    """CPU time of the finished child processes (ngspice), so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Outputs

def check_sweep(path, frequency, noise=False, start=specification.SWEEP_START):
    """The sweep's first point is its start and its last its stop (a noise sweep stops a step short)."""
    stop = specification.SWEEP_STOP
    last = stop / 10 ** (1 / specification.POINTS_PER_DECADE) if noise else stop
    if abs(frequency[0] / start - 1) > 1e-6 or frequency[-1] < last * (1 - 1e-6) or frequency[-1] > stop * (1 + 1e-6):
        raise ModelError(f"{path}: the sweep runs {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                         f"not {start:.4g} to {stop:.4g} Hz")


def read_vectors(path, count, complex_values=True, start=specification.SWEEP_START):
    """Frequency and `count` vectors of a wrdata file (frequency, real[, imaginary] for each vector)."""
    width = 3 if complex_values else 2
    try:
        data = read_columns(path, width * count)
    except MeasureError as error:
        raise ModelError(str(error))
    with open(path) as handle:
        widths = {len(line.split()) for line in handle if line.strip()}
    if widths != {width * count}:
        raise ModelError(f"{path}: rows of {sorted(widths)} columns, expected {width * count}")
    frequency = data[:, 0]
    vectors = []
    for index in range(count):
        block = data[:, width * index:width * (index + 1)]
        if not np.array_equal(block[:, 0], frequency):
            raise ModelError(f"{path}: vector {index + 1} is on other frequencies than the first")
        vectors.append(block[:, 1] + 1j * block[:, 2] if complex_values else block[:, 1])
    check_sweep(path, frequency, noise=not complex_values, start=start)
    return frequency, vectors


def read_levels(text, codes=OFFSET_CODES):
    """Differential output (V) at each code from the offsets run's log."""
    levels = {}
    for code in codes:
        found = re.findall(rf"^dc_output code{code} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"offsets: the output at code {code} is missing or repeated")
        try:
            levels[code] = float(found[0])
        except ValueError:
            raise ModelError(f"offsets: the output at code {code} is not a number: {found[0]}")
        if not np.isfinite(levels[code]):
            raise ModelError(f"offsets: the output at code {code} is not finite")
    return levels


class Simulations:
    """Every curve and level that the model reads, from the run folder's outputs."""

    def __init__(self, folder, offsets_log):
        path = lambda name: os.path.join(folder, name)
        self.frequency, (v_in, x_signal, x_dummy, out_p, out_n) = read_vectors(path("blocks_ac.txt"), 5)
        # Per ampere into `in`
        self.input_impedance = v_in
        self.x_difference = x_signal - x_dummy
        self.output = out_p - out_n
        self.x_signal = x_signal
        # Output noise is written as a density in V/sqrt(Hz); the model works in V^2/Hz.
        self.noise_frequency = None
        self.noise_densities = {}
        for name, resistance, capacitance in NOISE_SOURCES:
            output = f"blocks_noise_{name}.txt"
            frequency, (density,) = read_vectors(path(output), 1, False)
            if self.noise_frequency is None:
                self.noise_frequency = frequency
            self.same(frequency, self.noise_frequency, output)
            self.noise_densities[name] = (resistance, capacitance, density ** 2)
        # Per ampere into x
        frequency, (self.reverse_input, self.x_signal_driven) = read_vectors(path("port2_ac.txt"), 2)
        self.same(frequency, self.frequency, "port2_ac.txt")
        # Per volt on the photodiode's drive, which the bench model turns into 1 uA (benches/photodiode.sp)
        frequency, (out_p, out_n) = read_vectors(path("chain_ac.txt"), 2)
        self.same(frequency, self.frequency, "chain_ac.txt")
        self.chain_output = (out_p - out_n) / 1e-6
        frequency, (out_p, out_n) = read_vectors(path("chain_shorted_ac.txt"), 2)
        self.same(frequency, self.frequency, "chain_shorted_ac.txt")
        self.chain_shorted_output = (out_p - out_n) / 1e-6
        frequency, (self.chain_noise_density,) = read_vectors(path("chain_noise.txt"), 1, False)
        self.same(frequency, self.noise_frequency, "chain_noise.txt")
        self.chain_noise_density = self.chain_noise_density ** 2
        self.levels = read_levels(offsets_log)
        # Per ampere of photocurrent, with the restore loop running
        self.restore_frequency, (out_p, out_n) = read_vectors(path("restore_ac.txt"), 2,
                                                              start=specification.RESTORE_SWEEP_START)
        self.restore_output = (out_p - out_n) / 1e-6

    @staticmethod
    def same(frequency, reference, name):
        if len(frequency) != len(reference) or not np.allclose(frequency, reference, rtol=1e-9):
            raise ModelError(f"{name}: its frequencies differ from the other runs'")


def simulate(environment):
    """Run every deck in the run folder and read their outputs."""
    folder = environment.folder
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    with open(os.path.join(folder, ANALOG_TOP), "w") as handle:
        handle.write(analog_top(environment.netlist))
    logs = {}
    for name, (deck, outputs) in DECKS.items():
        logs[name] = run(folder, name, deck(environment), outputs)
    return Simulations(folder, logs["offsets"])
