import argparse
import sys
from pathlib import Path

from ugvale.soft.synth import LIBERTY, NETLIST, RTL, SoftError, TECHMAP


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ugvale.soft")
    commands = parser.add_subparsers(dest="command", required=True)
    synth_command = commands.add_parser("synth", help="synthesise the soft block onto ugvale cells and prove it")
    synth_command.add_argument("--rtl", type=Path, nargs="+", default=list(RTL))
    synth_command.add_argument("--techmap", type=Path, default=TECHMAP)
    synth_command.add_argument("--liberty", type=Path, default=LIBERTY)
    synth_command.add_argument("--netlist", type=Path, default=NETLIST)
    sim_command = commands.add_parser("sim", help="gate-level simulation of PRBS, PISO and SIPO with cell delays")
    sim_command.add_argument("--netlist", type=Path, default=NETLIST,
                             help="synthesised or routed netlist (default the synthesised one)")
    sim_command.add_argument("--models", type=Path, nargs="+", help="cell models (default verilog/ugvale.v)")
    sim_command.add_argument("--work", type=Path, help="run folder (default build/soft/sim)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "synth":
            from ugvale.soft.synth import synthesise
            counts = synthesise(arguments.netlist, arguments.rtl, arguments.techmap, arguments.liberty)
            cells = ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items()))
            print(f"{arguments.netlist}: {sum(counts.values())} cells ({cells}), equal to the RTL")
        else:
            from ugvale.soft.sim import MODELS, SAMPLES, run_checks
            run_checks(arguments.netlist, arguments.models or MODELS, arguments.work)
            print(f"{arguments.netlist}: PRBS over {SAMPLES} bits, PISO and SIPO match at every sample")
    except SoftError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
