import math
import os
import re
import select
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .dcbench import ERRORS, NUMBER, SimulationError, defines, signoff_environment
from .search import TrimError, code_bits, trim_search

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("ota", "cmfb", "bias", "clkgen", "tgate")
PARENTS = ("netlists/capsizes.inc", "netlists/integ1.sp", "netlists/integ2.sp", "netlists/vasbq.sp")
BREAKPOINTS = ROOT / "benches" / "breakpoints.inc"

PERIOD = 1e-6
SAMPLE_AT = 0.48e-6   # within each clock, just before p1 ends
DC_GAIN = 1.0         # the filter's nominal DC gain, C1 / C2

# READ SCHEDULE
# A read fits the filter's own step transient instead of waiting for it to die out. The pole pair is
# the middle of the response bench's fits over the five corners (10.00 to 10.05 kHz, Q 0.706 to 0.707).
POLE_HZ = 10.025e3
POLE_Q = 0.7065
START = 40            # clocks of power-up before the first window
WINDOW = 24           # clocks fitted in one window
SETTLE_MIN = 4        # clocks after a code change before its window, for the OTAs and the DAC pins
SETTLE_PER_DOUBLING = 6
MIN_SAMPLES = 8
# A model pole at the edge of that spread leaves at most 2.2e-3 of the transient's amplitude (at the
# window's first sample) in the fitted constant. A window whose bound exceeds the tolerance is
# followed by another one, fitted alone.
ERROR_SHARE = 3e-3
TOLERANCE_MV = 0.02   # a tenth of half a trim step at the filter input
MAX_RESIDUAL_MV = 0.01
MAX_WINDOWS = 6
MAX_CLOCKS = 1000     # the transient's stop time

# SOLVER SETTINGS
# Tried in order: a run that stalls ("timestep too small") starts the whole search again with the next.
SETTINGS = ("method=trap reltol=1e-3", "method=gear reltol=1e-4")
STALL = re.compile(r"timestep too small", re.IGNORECASE)
USAGE = {"points": "Transient timepoints", "iterations": "Transient iterations", "rejected": "Rejected timepoints"}

DECK = """* vasbq filter trim, inputs shorted
.include "@HEADER@"
.include "@NETLIST@"
@CELLS@

* 1 TOhm from every node to ground. The floating switched-capacitor nodes otherwise leave the matrix
* near-singular and the solver stalls (it names ibias). The leak is a few pA a node.
.option rshunt=1e12 @SETTING@

* SUPPLY AND BENCH CURRENT
vdd vdd 0 pwl(0 0 0.1u {vdd})
iref vdd ibias pwl(0 0 0.1u 10u)
cref ibias 0 1p
rref ibias 0 100meg

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_src clk 1k

* SHORTED INPUTS AT VCM
bsrc src 0 v = v(vcm)
rsrcp src inp 1k
rsrcn src inn 1k

* TRIM CODE
vts ts_src 0 0
vt5 t5_src 0 0
vt4 t4_src 0 0
vt3 t3_src 0 0
vt2 t2_src 0 0
vt1 t1_src 0 0
vt0 t0_src 0 0
rts ts_src trim_s 1k
rt5 t5_src trim5 1k
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k

* POWER-DOWN
* held low, so the filter runs
rpd 0 pd 1k

* FILTER AND PORT LOAD
xdut inp inn outp outn clk pd ibias trim_s trim5 trim4 trim3 trim2 trim1 trim0 vcm vdd 0 vasbq
cloadp outp 0 2p
cloadn outn 0 2p
.end
"""


class Stalled(SimulationError):
    pass


# READ ALGORITHM

@dataclass
class Fit:
    constant: float   # V
    amplitude: float  # V, of the pole pair at the first sample
    residual: float   # V RMS

    @property
    def bound_mv(self):
        return 1e3 * ERROR_SHARE * self.amplitude


def sampled_pole(frequency=POLE_HZ, quality=POLE_Q, period=PERIOD):
    """Pole of the sampled output for an analog pole pair, by the bilinear map of the capacitor design."""
    s = 2 * math.pi * frequency * complex(-1 / (2 * quality), math.sqrt(1 - 1 / (4 * quality**2)))
    return (1 + s * period / 2) / (1 - s * period / 2)


def fit_read(values, pole=None):
    """Constant under a decaying pole pair, from output samples one clock apart."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < MIN_SAMPLES:
        raise SimulationError(f"a read needs {MIN_SAMPLES} or more samples in a row, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise SimulationError("a read holds a sample that is not finite")
    pole = sampled_pole() if pole is None else pole
    step = np.arange(values.size)
    envelope = abs(pole) ** step
    angle = np.angle(pole) * step
    matrix = np.column_stack((np.ones(values.size), envelope * np.cos(angle), envelope * np.sin(angle)))
    coefficients = np.linalg.lstsq(matrix, values, rcond=None)[0]
    residual = values - matrix @ coefficients
    return Fit(float(coefficients[0]), math.hypot(coefficients[1], coefficients[2]),
               math.sqrt(float(np.mean(residual**2))))


def settle_clocks(change):
    """Clocks from a code change of this many codes to the start of its window."""
    if not isinstance(change, int) or change < 1:
        raise TrimError(f"code change {change!r} is not a positive number of codes")
    return SETTLE_MIN + SETTLE_PER_DOUBLING * int(math.log2(change))


# DECK

def deck_text(header, netlist, setting=SETTINGS[0]):
    text = Path(netlist).read_text()
    lines = [f'.include "{(ROOT / path).resolve()}"' for path in PARENTS]
    for cell in (*CELLS, "trimdac"):
        if not defines(text, cell):
            path = ROOT / "cells" / f"{cell}.sp"
            if not path.is_file():
                raise SimulationError(f"{cell} is neither in the bench's netlist nor in {path}")
            lines.insert(0, f'.include "{path}"')
    # the response bench's solver breakpoints
    if not BREAKPOINTS.is_file():
        raise SimulationError(f"{BREAKPOINTS} is missing")
    lines.append(f'.include "{BREAKPOINTS.resolve()}"')
    deck = DECK
    for key, value in {"SETTING": setting, "HEADER": str(header), "NETLIST": str(netlist),
                       "CELLS": "\n".join(lines)}.items():
        deck = deck.replace(f"@{key}@", value)
    return deck


def usage(reply):
    """Time points, Newton iterations and rejected points from ngspice's rusage."""
    figures = {}
    for key, label in USAGE.items():
        matches = re.findall(rf"(?m)^\s*{label}\s*=\s*(\S+)\s*$", reply)
        if len(matches) != 1 or not re.fullmatch(r"\d+", matches[0]):
            raise SimulationError(f"rusage printed '{label}' {len(matches)} times, as {matches}")
        figures[key] = int(matches[0])
    if figures["points"] < 1:
        raise SimulationError("rusage counts no transient time point")
    return figures


# NGSPICE SESSION

class Session:
    """One ngspice process in pipe mode, driven command by command."""

    def __init__(self, deck, folder, log="filtrim.log"):
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=0)
        self.count = 0
        self.log = open(Path(folder) / log, "w")

    def command(self, text):
        self.count += 1
        marker = f"@@done{self.count}"
        self.process.stdin.write(f"{text}\necho {marker}\n".encode())
        self.process.stdin.flush()
        output = b""
        while marker.encode() not in output.split(b"echo " + marker.encode())[-1]:
            ready, _, _ = select.select([self.process.stdout], [], [], 1.0)
            if ready:
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    raise SimulationError(f"ngspice ended during '{text.splitlines()[0]}'")
                output += chunk
        reply = output.decode(errors="replace")
        self.log.write(reply)
        self.log.flush()
        if STALL.search(reply):
            raise Stalled(f"ngspice stalled during '{text.splitlines()[0]}'")
        found = ERRORS.search(reply)
        if found:
            line = reply[reply.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
            raise SimulationError(f"ngspice: {line}")
        return reply

    def value(self, name, reply):
        matches = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", reply)
        if len(matches) != 1:
            raise SimulationError(f"{name} printed {len(matches)} times")
        return float(matches[0])

    def close(self):
        try:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


# TRIM ON THE CLOCKED FILTER

class FilterTrim:
    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.now_us = 0.0
        self.code = 0
        self.cache = {}
        self.fits = []
        self.running = False

    def run_to(self, stop_us):
        if stop_us > MAX_CLOCKS:
            raise SimulationError(f"the trim needs {stop_us:.0f} clocks, over the {MAX_CLOCKS} of the transient")

        # The stops are deleted by number: "delete all" would also drop the save, and the run would
        # then keep every node, about 20 GB over the trim.
        status = self.session.command("status")
        if not re.search(r"(?m)^\s*\d+\s+save\b", status):
            raise SimulationError("ngspice no longer lists the save of the outputs")
        for number in re.findall(r"(?m)^\s*(\d+)\s+stop when", status):
            self.session.command(f"delete {number}")
        self.session.command(f"stop when time > {stop_us:.6f}u")

        if self.running:
            self.session.command("resume")
        else:
            self.session.command(f"tran 5n {MAX_CLOCKS}u 0 5n uic")
            self.running = True
        reply = self.session.command("print time[length(time)-1]")
        self.now_us = 1e6 * self.session.value("time[length(time)-1]", reply)
        if self.now_us < stop_us:
            raise SimulationError(f"the transient stopped at {self.now_us:.3f} us, before {stop_us:.3f} us")

    def set_code(self, code):
        sign, bits = code_bits(code)
        levels = {"vts": sign, **{f"vt{bit}": value for bit, value in enumerate(bits)}}
        for source, level in levels.items():
            self.session.command(f"alter {source} dc = {self.vdd if level else 0}")
        self.code = code

    def samples(self, first, count):
        """Differential output at the end of p1 of clocks first to first + count - 1, in V."""
        names, lines = [], []
        for clock in range(first, first + count):
            at = clock * PERIOD + SAMPLE_AT
            for node in ("outp", "outn"):
                name = f"c{clock}_{node}"
                names.append(name)
                lines.append(f"meas tran {name} find v({node}) at={at:.9g}")
        reply = self.session.command("\n".join(lines))
        values = [self.session.value(name, reply) for name in names]
        return [values[index] - values[index + 1] for index in range(0, len(values), 2)]

    def read(self, code):
        """Filter offset referred to its input, in mV, from the fit of one window at the end of p1."""
        if code in self.cache:
            return self.cache[code]
        if self.running:
            settle = settle_clocks(abs(code - self.code))
            self.set_code(code)
        else:
            settle = START
        first = math.floor(self.now_us) + 1 + settle

        for window in range(1, MAX_WINDOWS + 1):
            self.run_to(first + WINDOW - 1 + 1e6 * SAMPLE_AT)
            fit = fit_read(self.samples(first, WINDOW))
            if 1e3 * fit.residual > MAX_RESIDUAL_MV:
                raise SimulationError(f"code {code:+d}: the fit leaves {1e3 * fit.residual:.4f} mV RMS, over "
                                      f"{MAX_RESIDUAL_MV} mV, so the output is not the filter's step transient")
            if fit.bound_mv <= TOLERANCE_MV:
                break
            first += WINDOW
        else:
            raise SimulationError(f"code {code:+d}: the transient left {1e3 * fit.amplitude:.3f} mV after "
                                  f"{MAX_WINDOWS} windows")

        offset_mv = 1e3 * fit.constant / DC_GAIN
        print(f"code {code:+d}: {offset_mv:.5f} mV from clocks {first} to {first + WINDOW - 1}, transient "
              f"{1e3 * fit.amplitude:.4f} mV, fit residual {1e3 * fit.residual:.5f} mV RMS", flush=True)
        self.cache[code] = offset_mv
        self.fits.append(fit)
        return offset_mv


def main():
    folder, header, netlist, vdd, seed = signoff_environment()
    print(f"filter trim of mismatch seed {seed}" if seed else "filter trim of the nominal circuit, no mismatch",
          flush=True)

    for index, setting in enumerate(SETTINGS, 1):
        started = time.monotonic()
        deck = folder / f"filtrim_{index}.sp"
        deck.write_text(deck_text(header, netlist, setting))
        session = Session(deck, folder, f"filtrim_{index}.log")
        try:
            session.command("set num_threads=1")
            # only the outputs are kept: every node over the whole trim would fill the memory
            session.command("save v(outp) v(outn)")
            trim = FilterTrim(session, vdd)
            result = trim_search(trim.read)
            counts = usage(session.command("rusage all"))
            break
        except Stalled as error:
            print(f"note: {error} with {setting}; see filtrim_{index}.log", file=sys.stderr, flush=True)
        finally:
            session.close()
    else:
        raise SimulationError(f"every solver setting stalled: {', '.join(SETTINGS)}")
    seconds = time.monotonic() - started

    clocks = trim.now_us * 1e-6 / PERIOD
    print(f"{len(trim.cache)} reads over {clocks:.0f} clocks with {setting}, {counts['rejected']} time points "
          f"rejected", flush=True)
    print(f"solver_attempts = {index}")
    print(f"clocks = {clocks:.6g}")
    print(f"points_per_clock = {counts['points'] / clocks:.6g}")
    print(f"iterations_per_point = {counts['iterations'] / counts['points']:.6g}")
    print(f"seconds_per_clock = {seconds / clocks:.6g}")
    print(f"read_bound_max_mv = {max(fit.bound_mv for fit in trim.fits):.6g}")
    print(f"fit_residual_max_mv = {1e3 * max(fit.residual for fit in trim.fits):.6g}")
    print(f"code = {result.code}")
    print(f"offset_untrimmed_mv = {result.reads[0][1]:.6g}")
    print(f"offset_mv = {result.residual_mv:.6g}")
    print(f"offset_abs_mv = {abs(result.residual_mv):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TrimError, OSError) as error:
        print(f"filter trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
