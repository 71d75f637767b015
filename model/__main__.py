"""Command line of the model: python3 -m model current|step --corner CORNER ..."""

import argparse
import sys

from model import calls, dynamic, parameters, static
from model.settling import measure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="The Tausink model at one corner.")
    commands = parser.add_subparsers(dest="command", required=True)

    current = commands.add_parser("current", help="output current at a code and output voltage")
    current.add_argument("--corner", required=True, help=", ".join(calls.CORNERS))
    current.add_argument("--code", type=int, required=True, help="0 to 31")
    current.add_argument("--vout", type=float, default=1.0, help="output voltage in V, 1.0 to 3.0 (1.0)")
    current.add_argument("--parameters", help="parameter file (model/parameters_CORNER.json)")

    step = commands.add_parser("step", help="a code step and back, settling of each edge")
    step.add_argument("--corner", required=True, help=", ".join(calls.CORNERS))
    step.add_argument("--from", dest="code_from", type=int, required=True, help="code before the step")
    step.add_argument("--to", dest="code_to", type=int, required=True, help="code after the step, higher")
    step.add_argument("--parameters", help="parameter file (model/parameters_CORNER.json)")
    step.add_argument("--out", help="write the waveform here, in the step bench's format")
    args = parser.parse_args(argv)

    try:
        p = calls.load_corner(args.corner, args.parameters)
        if args.command == "current":
            value = calls.output_current_a(p, args.code, args.vout)
            line = f"I_OUT = {value * 1e6:.4f} uA at code {args.code}, V_OUT {args.vout:g} V, corner {args.corner}"
            if args.code:
                line += f" (copy error {(value / (args.code * static.lsb_out(p)) - 1) * 100:+.3f} %)"
            print(line)
        else:
            columns, times = calls.step(p, args.code_from, args.code_to)
            print(f"code {args.code_from} to {args.code_to} and back at corner {args.corner}, settling:")
            print(f"rise to 1 % of the step        {times['rise'] * 1e9:8.1f} ns")
            print(f"fall to 1 % of the step        {times['fall'] * 1e9:8.1f} ns")
            print(f"rise to 1 % of the final value {times['final_rise'] * 1e9:8.1f} ns")
            print(f"fall to 1 % of the final value {times['final_fall'] * 1e9:8.1f} ns")
            if args.out:
                dynamic.write_table(columns, args.out)
    except (calls.CallError, parameters.ParameterError, measure.MeasureError, ArithmeticError) as error:
        print(f"python3 -m model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
