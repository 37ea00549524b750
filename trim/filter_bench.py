import os
import re
import select
import subprocess
import sys
import time
from pathlib import Path

from .dcbench import ERRORS, NUMBER, SimulationError
from .search import TrimError, code_bits, trim_search

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("ota", "cmfb", "bias", "clkgen", "tgate")
PARENTS = ("netlists/capsizes.inc", "netlists/integ1.sp", "netlists/integ2.sp", "netlists/vasbq.sp")

PERIOD = 1e-6
START_US = 150.0      # power-up and first settling before code 0 is read
WAIT_US = 125.0       # at least 5.5 filter time constants after every code change
SAMPLES = 10          # clocks averaged in one read
SAMPLE_AT = 0.48e-6   # within each clock, just before p1 ends
DC_GAIN = 1.0         # the filter's nominal DC gain, C1 / C2
STEP_MINUTES = 60
# Solver settings, tried in order: a run that stalls ("timestep too small") starts the whole search
# again with the next one, as in the other clocked benches. Gear holds where the trapezoidal rule stalls.
SETTINGS = ("method=gear reltol=3e-4", "method=gear reltol=1e-4")
STALL = re.compile(r"timestep too small", re.IGNORECASE)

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

* FILTER AND PORT LOAD
xdut inp inn outp outn clk ibias trim_s trim5 trim4 trim3 trim2 trim1 trim0 vcm vdd 0 vasbq
cloadp outp 0 2p
cloadn outn 0 2p
.end
"""


def defines(text, cell):
    return bool(re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", text))


class Stalled(SimulationError):
    pass


def deck_text(header, netlist, setting=SETTINGS[0]):
    text = Path(netlist).read_text()
    lines = [f'.include "{(ROOT / path).resolve()}"' for path in PARENTS]
    for cell in (*CELLS, "trimdac"):
        if not defines(text, cell):
            path = ROOT / "cells" / f"{cell}.sp"
            if not path.is_file():
                raise SimulationError(f"{cell} is neither in the bench's netlist nor in {path}")
            lines.insert(0, f'.include "{path}"')
    return DECK.replace("@SETTING@", setting).replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist)).replace("@CELLS@", "\n".join(lines))


class Session:
    """One ngspice process in pipe mode, driven command by command."""

    def __init__(self, deck, folder, log="filtrim.log"):
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=0)
        self.count = 0
        self.log = open(Path(folder) / log, "w")

    def command(self, text, minutes=1):
        self.count += 1
        marker = f"@@done{self.count}"
        self.process.stdin.write(f"{text}\necho {marker}\n".encode())
        self.process.stdin.flush()
        deadline = time.monotonic() + 60 * minutes
        output = b""
        while marker.encode() not in output.split(b"echo " + marker.encode())[-1]:
            if time.monotonic() > deadline:
                raise SimulationError(f"ngspice gave no answer to '{text}' within {minutes} minutes")
            ready, _, _ = select.select([self.process.stdout], [], [], 1.0)
            if ready:
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    raise SimulationError(f"ngspice ended during '{text}'")
                output += chunk
        reply = output.decode(errors="replace")
        self.log.write(reply)
        self.log.flush()
        if STALL.search(reply):
            raise Stalled(f"ngspice stalled during '{text}'")
        found = ERRORS.search(reply)
        if found:
            line = reply[reply.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
            raise SimulationError(f"ngspice: {line}")
        return reply

    def value(self, name, reply):
        matches = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})", reply)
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


class FilterTrim:
    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.now_us = 0.0
        self.code = 0
        self.cache = {}
        self.running = False

    def run_to(self, stop_us):
        # The stops are deleted by number: "delete all" would also drop the save, and the run would
        # then keep every node, about 20 GB over the trim.
        status = self.session.command("status")
        if not re.search(r"(?m)^\s*\d+\s+save\b", status):
            raise SimulationError("ngspice no longer lists the save of the outputs")
        for number in re.findall(r"(?m)^\s*(\d+)\s+stop when", status):
            self.session.command(f"delete {number}")
        self.session.command(f"stop when time > {stop_us}u")
        if self.running:
            self.session.command("resume", STEP_MINUTES)
        else:
            self.session.command("tran 20n 20m 0 20n uic", STEP_MINUTES)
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

    def read(self, code):
        """Filter offset referred to its input, in mV, sampled at the end of p1."""
        if code in self.cache:
            return self.cache[code]
        if self.running:
            self.set_code(code)
            settle_us = WAIT_US
        else:
            settle_us = START_US
        first = int(self.now_us + settle_us) + 1
        self.run_to(first + SAMPLES)
        total = 0.0
        for index in range(SAMPLES):
            at = (first + index) * PERIOD + SAMPLE_AT
            for node, weight in (("outp", 1.0), ("outn", -1.0)):
                name = f"read{len(self.cache)}_{index}_{node}"
                reply = self.session.command(f"meas tran {name} find v({node}) at={at:.9g}")
                total += weight * self.session.value(name, reply)
        offset_mv = 1e3 * total / SAMPLES / DC_GAIN
        print(f"code {code:+d} read at {first} us: {offset_mv:.5f} mV", flush=True)
        self.cache[code] = offset_mv
        return offset_mv


def main():
    started = time.monotonic()
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for index, setting in enumerate(SETTINGS, 1):
        deck = folder / f"filtrim_{index}.sp"
        deck.write_text(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], setting))
        session = Session(deck, folder, f"filtrim_{index}.log")
        try:
            session.command("set num_threads=1")
            # only the outputs are kept: every node over 1200 clocks would fill the memory
            session.command("save v(outp) v(outn)")
            trim = FilterTrim(session, float(os.environ["SIGNOFF_VDD"]))
            result = trim_search(trim.read)
            break
        except Stalled as error:
            print(f"note: {error} with {setting}; see filtrim_{index}.log", file=sys.stderr)
        finally:
            session.close()
    else:
        raise SimulationError(f"every solver setting stalled: {', '.join(SETTINGS)}")
    print(f"solver_attempts = {index}")
    clocks = trim.now_us * 1e-6 / PERIOD
    seconds = time.monotonic() - started
    print(f"{len(trim.cache)} reads over {clocks:.0f} clocks in {seconds:.0f} s ({seconds / clocks:.2f} s a clock)")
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
