import sys

from .dcbench import Reader, SimulationError, signoff_environment

CODES = (15, 30, 45)
TEMPS = {-40.0: "cold", 27.0: "room", 125.0: "hot"}


def main():
    folder, header, netlist, vdd, seed = signoff_environment()
    if seed:
        raise SimulationError(f"the tracking run takes the nominal circuit, and seed {seed} is set")
    reader = Reader(folder, header, netlist, vdd)

    # TRIM VOLTAGE AT EACH CODE
    # The offset moved by a code, against code 0 at the same temperature
    zero = {temp: reader.read(0, temp) for temp in TEMPS}
    spread = 0.0
    for code in CODES:
        trim = {temp: reader.read(code, temp) - zero[temp] for temp in TEMPS}
        if min(trim.values()) <= 0:
            raise SimulationError(f"code {code} moves the offset by {min(trim.values()):.4g} mV, not up")
        for temp, value in trim.items():
            print(f"trim_c{code}_{TEMPS[temp]}_mv = {value:.6g}")
        change = 100 * (max(trim.values()) - min(trim.values())) / trim[27.0]
        print(f"trim_c{code}_change_pct = {change:.6g}")
        spread = max(spread, change)
    print(f"trim_change_pct = {spread:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"tracking bench failed: {error}", file=sys.stderr)
        sys.exit(1)
