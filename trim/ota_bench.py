import os
import sys
import time

from .dcbench import Reader, SimulationError, drift, signoff_environment
from .search import TrimError, trim_search

TRIM_TEMP = 27.0
SWEEP_TEMPS = (-40.0, 0.0, 27.0, 85.0, 125.0)
REPEAT_TOLERANCE_MV = 1e-9
CARRIES = (16, 32)  # magnitudes where the most bits change at once


def environment():
    if "SIGNOFF_TEMP" not in os.environ:
        raise SimulationError("SIGNOFF_TEMP not set: run this bench through signoff")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise SimulationError("SIGNOFF_TEMP must be a number") from None
    if abs(temp - TRIM_TEMP) > 1e-6:
        raise SimulationError(f"the trim is made at {TRIM_TEMP:g} C, and this run is at {temp:g} C")
    return signoff_environment()


def carry_steps(read, reads, code):
    """Offset steps across the 15/16 and 31/32 carries on the side of the trim code, signed so that a
    monotonic DAC gives positive steps. Codes that the search already read are not read again."""
    sign = -1 if code < 0 else 1
    known = dict(reads)

    def offset(magnitude):
        if sign * magnitude not in known:
            known[sign * magnitude] = read(sign * magnitude)
        return known[sign * magnitude]

    return {carry: sign * (offset(carry) - offset(carry - 1)) for carry in CARRIES}


def main():
    started = time.monotonic()
    folder, header, netlist, vdd, seed = environment()
    print(f"trim of mismatch seed {seed}" if seed else "trim of the nominal circuit, no mismatch", flush=True)
    reader = Reader(folder, header, netlist, vdd)
    if reader.cells:
        print("note: the bench's netlist holds only trimdac, so ota and bias come from their schematics in cells/",
              flush=True)

    # SAME DRAW IN TWO RUNS
    first = reader.read(0, TRIM_TEMP, "repeat_a")
    reader.start.clear()
    second = reader.read(0, TRIM_TEMP, "repeat_b")
    if abs(first - second) > REPEAT_TOLERANCE_MV:
        raise SimulationError(f"two runs of one sample read {first:.9f} and {second:.9f} mV at code 0")

    # TRIM AT 27 C
    result = trim_search(lambda code: reader.read(code, TRIM_TEMP))

    # STEPS ACROSS THE CARRIES
    steps = carry_steps(lambda code: reader.read(code, TRIM_TEMP), result.reads, result.code)

    # DRIFT WITH THE 27 C CODE
    trimmed = {TRIM_TEMP: result.residual_mv}
    for temp in SWEEP_TEMPS:
        if temp not in trimmed:
            trimmed[temp] = reader.read(result.code, temp)
    for temp in sorted(trimmed):
        print(f"trimmed offset at {temp:g} C: {trimmed[temp]:.6f} mV", flush=True)

    print(f"{reader.runs} ngspice runs in {time.monotonic() - started:.1f} s", flush=True)
    print(f"code = {result.code}")
    print(f"offset_untrimmed_mv = {result.reads[0][1]:.6g}")
    print(f"residual_mv = {result.residual_mv:.6g}")
    print(f"residual_abs_mv = {abs(result.residual_mv):.6g}")
    print(f"drift_mv = {drift(trimmed.values()):.6g}")
    print(f"cm_err_mv = {reader.worst_cm_err_mv:.6g}")
    for carry, step in steps.items():
        print(f"step_carry{carry}_mv = {step:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TrimError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
