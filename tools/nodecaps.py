#!/usr/bin/env python3
"""Capacitance of the matched nodes of the extracted OTA at 100 MHz, one pair to a line."""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

PAIRS = [("foldp", "foldn"), ("loadn", "loadp"), ("inp", "inn"), ("outp", "outn")]
FREQUENCY = 100e6
LIMIT = 1.0  # percent
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class CapsError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise CapsError(f"value {text!r} is not a number with a unit prefix")
    return float(match[1]) * UNITS[match[2]]


# NETLIST
def opened(text):
    """The extracted subcircuit with every inner net made a port, its ports and its nets."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise CapsError("the netlist must hold exactly one subcircuit")
    head = lines[heads[0]].split()
    name, ports = head[1], head[2:]
    nets = set(ports)
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[5] in MODELS:
            nets.update(fields[1:5])
        elif len(fields) >= 4 and fields[0][0] in "Cc":
            nets.update(fields[1:3])
    inner = sorted(nets - set(ports))
    lines[heads[0]] = " ".join([".subckt", name, *ports, *inner])
    return "\n".join(lines) + "\n", name, ports + inner


def wiring(text):
    """Wiring capacitance on each net, from the extractor's capacitors."""
    total = defaultdict(float)
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "Cc":
            for net in fields[1:3]:
                total[net] += value(fields[3])
    return total


def junctions(text):
    """Drain and source areas (um2) of the input pair's two sides, taken finger by finger."""
    sides = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) <= 5 or fields[5] != "sg13_hv_pmos" or fields[2] not in ("inp", "inn"):
            continue
        drain, gate, source = fields[1:4]
        parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        areas = {"ad": value(parameters.get("ad", "0")), "as": value(parameters.get("as", "0"))}
        if drain == "tail":
            areas = {"ad": areas["as"], "as": areas["ad"]}
        side = sides.setdefault(gate, {"drain": 0.0, "source": 0.0})
        side["drain"] += areas["ad"] * 1e12
        side["source"] += areas["as"] * 1e12
    return sides


# SIMULATION
def header(process, vdd, temperature):
    models = KIT / "models"
    return "\n".join([
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".temp {temperature}",
        f".param vdd={vdd}",
    ])


def ngspice(deck, folder, name):
    (Path(folder) / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                            env=environment)
    if result.returncode != 0:
        raise CapsError(f"ngspice failed on {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def bias(netlist, name, nets, top, folder):
    """Operating point of the OTA in the servo bench of the OTA alone: 35 uA a fold sink, output
    common mode at vdd/2 with cmc on vbp, inputs on the crossed outputs."""
    terminals = {net: net for net in nets}
    terminals.update(cmc="vbp", vss="ssn")
    deck = f"""node capacitance: operating point
{top}
.include ota.spice
vdd vdd 0 {{vdd}}
vcm vcm 0 {{vdd/2}}
xota {' '.join(terminals[net] for net in nets)} {name}
vsink ssn 0 0
bvbn 0 vbn i = 70u - i(vsink)
bvbp 0 vbp i = 100u * ((v(outp) + v(outn)) / 2 - v(vcm))
bvbcn 0 vbcn i = 100u * (0.35 - (v(foldp) + v(foldn)) / 2)
bvbcp 0 vbcp i = 100u * (v(vdd) - 0.2 - (v(loadn) + v(loadp)) / 2)
rvbn vbn startn 1e8
rvbp vbp startp 1e8
rvbcn vbcn startcn 1e8
rvbcp vbcp startcp 1e8
vstartn startn 0 0.75
vstartp startp 0 {{vdd-0.9}}
vstartcn startcn 0 1.2
vstartcp startcp 0 {{vdd-1.05}}
lfbp outn inp 1e3
lfbn outp inn 1e3
.control
set num_threads=1
op
let sink_err_ua = 1e6 * abs(i(vsink) - 70u)
let cm_err_mv = 1e3 * abs((v(outp) + v(outn)) / 2 - v(vcm))
print sink_err_ua cm_err_mv
print {' '.join(f'v({terminals[net]})' for net in nets)}
.endc
.end
"""
    (Path(folder) / "ota.spice").write_text(netlist)
    output = ngspice(deck, folder, "bias")
    found = dict(re.findall(r"^(\S+) = (\S+)$", output, re.M))
    try:
        if float(found["sink_err_ua"]) > 0.1 or float(found["cm_err_mv"]) > 5:
            raise CapsError("the bias servos missed the sink current or the output common mode")
        return {net: float(found[f"v({terminals[net]})"]) for net in nets}
    except KeyError as missing:
        raise CapsError(f"the operating point printed no {missing}") from None


def capacitances(name, nets, voltages, wanted, top, folder):
    """Each wanted net driven by 1 V at 100 MHz with every other net held: the imaginary part of its
    current is its whole capacitance, wiring and devices at their operating point."""
    lines = [f"node capacitance at {FREQUENCY:g} Hz", top, ".include ota.spice",
             f"xota {' '.join(f'h_{net}' for net in nets)} {name}"]
    lines += [f"v_{net} h_{net} 0 dc {voltages[net]:.6g} ac 0" for net in nets]
    lines += [".control", "set num_threads=1"]
    for net in wanted:
        lines += [f"alter v_{net} acmag = 1",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let c_{net} = -imag(i(v_{net})) / (2 * pi * {FREQUENCY:g}) * 1e15",
                  f"print c_{net}",
                  f"alter v_{net} acmag = 0"]
    lines += [".endc", ".end", ""]
    output = ngspice("\n".join(lines), folder, "caps")
    found = dict(re.findall(r"^c_(\S+) = (\S+)$", output, re.M))
    missing = [net for net in wanted if net not in found]
    if missing:
        raise CapsError(f"no capacitance printed for {', '.join(missing)}")
    return {net: float(found[net]) for net in wanted}


# REPORT
def spread(first, second):
    return 200 * abs(first - second) / (first + second)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/ota.spice")
    parser.add_argument("--process", default="tt", choices=("tt", "ss", "ff"))
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args(argv)

    text = Path(args.netlist).read_text()
    netlist, name, nets = opened(text)
    for first, second in PAIRS:
        if first not in nets or second not in nets:
            raise CapsError(f"the netlist has no net {first if first not in nets else second}")
    top = header(args.process, args.vdd, args.temp)
    with tempfile.TemporaryDirectory() as folder:
        voltages = bias(netlist, name, nets, top, folder)
        wanted = [net for pair in PAIRS for net in pair]
        total = capacitances(name, nets, voltages, wanted, top, folder)
    wires = wiring(text)

    print(f"{args.netlist} at {args.process}, {args.vdd:g} V, {args.temp:g} C, {FREQUENCY / 1e6:g} MHz")
    print(f"{'pair':<14}{'total fF':>20}{'spread':>9}{'wiring fF':>20}")
    worst = 0.0
    for first, second in PAIRS:
        difference = spread(total[first], total[second])
        worst = max(worst, difference)
        print(f"{first + '/' + second:<14}{total[first]:>10.2f}{total[second]:>10.2f}{difference:>8.2f}%"
              f"{wires[first] * 1e15:>10.2f}{wires[second] * 1e15:>10.2f}")
    sides = junctions(text)
    if set(sides) == {"inp", "inn"}:
        for part in ("drain", "source"):
            difference = spread(sides["inp"][part], sides["inn"][part])
            worst = max(worst, difference)
            print(f"{'pair ' + part:<14}{sides['inp'][part]:>10.2f}{sides['inn'][part]:>10.2f}{difference:>8.2f}%"
                  "   um2, inp side and inn side")
    print(f"largest spread {worst:.2f}% (at most {LIMIT:g}%)")
    return 0 if worst <= LIMIT else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CapsError, OSError) as error:
        print(f"nodecaps.py: error: {error}", file=sys.stderr)
        sys.exit(2)
