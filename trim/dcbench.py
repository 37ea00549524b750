import math
import os
import re
import subprocess
from pathlib import Path

from .search import code_bits

OWN_CELLS = ("ota", "bias")
CM_ERROR_LIMIT_MV = 20.0
FIRST_START = (0.0, -300.0)  # cmc at cmref, and the common-mode slope seen at tt, 27 C
NGSPICE_MINUTES = 10

DECK = """* vasbq trim read, code @CODE@ at @TEMP@ C
.include "@HEADER@"
.temp @TEMP@
.include "@NETLIST@"
@CELLS@

* SUPPLY AND BENCH CURRENT
vdd vdd 0 {vdd}
iref vdd ibias 10u

* BIAS, OTA1 AND DAC
xbias ibias 0 vbn vbcn vbp vbcp cmref vbn2 vbp2 cmref2 idac vcm vdd 0 bias
xota inp inn outp outn cmc foldp foldn vbp vbcp vbcn vbn vdd 0 ota
xdac trim_s trim5 trim4 trim3 trim2 trim1 trim0 foldp foldn idac vbcp vdd 0 trimdac

* UNITY FEEDBACK
rfbp outp inn 1e12
rfbn outn inp 1e12

* CMFB CONTROL NODE
vcmc cmc_src 0 {vdd/2}
rcmc cmc_src cmc 1k

* TRIM CODE
vts ts_src 0 @S@
vt5 t5_src 0 @B5@
vt4 t4_src 0 @B4@
vt3 t3_src 0 @B3@
vt2 t2_src 0 @B2@
vt1 t1_src 0 @B1@
vt0 t0_src 0 @B0@
rts ts_src trim_s 1k
rt5 t5_src trim5 1k
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k

* gmin well below the 1 TOhm feedback conductance, which fails to converge at -40 C otherwise
.option gmin=1e-15

.control
set num_threads=1
set numdgt=12
let vsup = @VDD@
let lo = 0
let hi = vsup
let found_lo = 0
let found_hi = 0
let grow = 0.002
let c_try = 0
let c_ref = 0
let next = 0
let slope = @SLOPE@
let err = 1
let err_last = 0
let c_last = 0
let iter = 0
let offset = 0
op
let c_try = v(cmref) + @GUESS@
destroy all

* CMC SEARCH
* walk out from the guess until the CMFB condition changes sign, then bisect with Newton steps
while iter < 60 and abs(err) > 1e-5
  alter vcmc dc = c_try
  op
  let err = (v(outp) + v(outn)) / 2 - v(cmc) - (v(vcm) - v(cmref))
  let offset = 1e3 * (v(outp) - v(outn))
  let c_ref = v(cmref)
  destroy all
  if err > 0
    let lo = c_try
    let found_lo = 1
  else
    let hi = c_try
    let found_hi = 1
  end
  if iter > 0 and abs(err) < 0.5 and abs(err_last) < 0.5 and c_try ne c_last
    if (err - err_last) / (c_try - c_last) < 0
      let slope = (err - err_last) / (c_try - c_last)
    end
  end
  let err_last = err
  let c_last = c_try
  let next = c_try - err / slope
  if found_lo = 1 and found_hi = 1
    if next <= lo or next >= hi or abs(err) > 0.5
      let next = (lo + hi) / 2
    end
  else
    if abs(err) > 0.5
      if abs(next - c_try) < grow
        if err > 0
          let next = c_try + grow
        else
          let next = c_try - grow
        end
      end
      let grow = 4 * grow
    end
    if next < 0
      let next = 0
    end
    if next > vsup
      let next = vsup
    end
  end
  let c_try = next
  let iter = iter + 1
end

let read_offset_mv = offset
let read_cm_err_mv = 1e3 * err
let read_above_cmref = c_last - c_ref
let read_slope = slope
let read_ops = iter
print read_offset_mv read_cm_err_mv read_above_cmref read_slope read_ops
.endc
.end
"""

FIGURES = ("read_offset_mv", "read_cm_err_mv", "read_above_cmref", "read_slope", "read_ops")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(
    r"^[ \t]*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such (command|vector)|is not a valid|undefined parameter|unable to (open|find)|"
    r"stepping failed|singular matrix|too (few|many) parameters|unknown model type|can't evaluate",
    re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def signoff_environment():
    """Run folder, header, netlist, supply and seed that signoff gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED", "SIGNOFF_VDD")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: run this bench through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise SimulationError(f"{name} names no file: {os.environ[name]}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise SimulationError("SIGNOFF_VDD must be a number") from None
    seed = os.environ["SIGNOFF_SEED"].strip()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if seed and "_mismatch" not in header:
        raise SimulationError(f"seed {seed} is set, but the header loads no mismatch models")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, seed


def defines(text, cell):
    return bool(re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", text))


def own_cells(netlist, root):
    """Includes for OTA1 and the bias cell where the bench's netlist lacks them, from the project's
    schematics. The netlist must hold the DAC itself."""
    text = Path(netlist).read_text()
    if not defines(text, "trimdac"):
        raise SimulationError(f"{netlist} holds no trimdac")
    lines = []
    for cell in OWN_CELLS:
        if not defines(text, cell):
            path = Path(root) / "cells" / f"{cell}.sp"
            if not path.is_file():
                raise SimulationError(f"{cell} is neither in the bench's netlist nor in {path}")
            lines.append(f'.include "{path.resolve()}"')
    return "\n".join(lines)


def deck_text(code, temp, header, netlist, vdd, guess, slope, cells=""):
    """guess is cmc above cmref, where the search starts."""
    sign, bits = code_bits(code)
    fields = {"CODE": str(code), "TEMP": f"{temp:g}", "HEADER": str(header), "NETLIST": str(netlist), "CELLS": cells,
              "VDD": repr(float(vdd)), "GUESS": repr(float(guess)), "SLOPE": repr(float(slope)),
              "S": "{vdd}" if sign else "0"}
    fields |= {f"B{bit}": "{vdd}" if value else "0" for bit, value in enumerate(bits)}
    text = DECK
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    return text


def first_error(text):
    return next((line.strip() for line in text.split("\n") if ERRORS.search(line)), "")


def parse_log(text, temp):
    """The read's figures from an ngspice log. Any error line, a missing, repeated or garbled figure,
    or an analysis at another temperature fails."""
    if error := first_error(text):
        raise SimulationError(f"ngspice: {error}")
    temperatures = {float(value) for value in re.findall(rf"Doing analysis at TEMP = ({NUMBER})", text)}
    if not temperatures:
        raise SimulationError("ngspice ran no analysis")
    if any(abs(value - temp) > 1e-6 for value in temperatures):
        raise SimulationError(f"ngspice ran at {sorted(temperatures)} C, not {temp:g} C")
    figures = {}
    for name in FIGURES:
        matches = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(matches) != 1:
            raise SimulationError(f"{name} printed {len(matches)} times")
        if not re.fullmatch(NUMBER, matches[0]) or not math.isfinite(float(matches[0])):
            raise SimulationError(f"{name} = {matches[0]} is not a number")
        figures[name] = float(matches[0])
    return figures


def drift(offsets_mv):
    """Highest minus lowest offset over the temperature sweep."""
    values = [float(value) for value in offsets_mv]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise ValueError(f"drift needs two or more finite offsets, got {offsets_mv!r}")
    return max(values) - min(values)


class Reader:
    """Reads the offset of one mismatch sample at a trim code and temperature, one ngspice run a read."""

    def __init__(self, folder, header, netlist, vdd, root="."):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.cells = own_cells(netlist, root)
        self.start = {}  # temperature: (cmc above cmref, slope) from the last read there
        self.vdd = vdd
        self.runs = 0
        self.worst_cm_err_mv = 0.0

    def read(self, code, temp, name=None):
        guess, slope = self.start.get(temp, self.start.get(27.0, FIRST_START))
        figures = self.run(deck_text(code, temp, self.header, self.netlist, self.vdd, guess, slope, self.cells),
                           temp, name)
        if abs(figures["read_cm_err_mv"]) > CM_ERROR_LIMIT_MV:
            raise SimulationError(f"output common mode misses the CMFB condition by {figures['read_cm_err_mv']:.3g} mV "
                                  f"at code {code}, {temp:g} C")
        self.worst_cm_err_mv = max(self.worst_cm_err_mv, abs(figures["read_cm_err_mv"]))
        self.start[temp] = (figures["read_above_cmref"], figures["read_slope"])
        print(f"read code {code:+d} at {temp:g} C: offset {figures['read_offset_mv']:.6f} mV, "
              f"cm error {figures['read_cm_err_mv']:.2e} mV, {figures['read_ops']:.0f} operating points", flush=True)
        return figures["read_offset_mv"]

    def run(self, text, temp, name=None):
        self.runs += 1
        deck = self.folder / f"{name or f'read{self.runs:02d}'}.sp"
        deck.write_text(text)
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                                  timeout=NGSPICE_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck.name} ran over {NGSPICE_MINUTES} minutes") from None
        log = done.stdout + done.stderr
        deck.with_suffix(".log").write_text(log)
        if done.returncode != 0:
            error = first_error(log)
            raise SimulationError(f"ngspice exited with {done.returncode} on {deck.name}" + (f": {error}" if error else ""))
        return parse_log(log, temp)
