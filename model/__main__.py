"""Model command line"""

import argparse
import math
import sys

from . import figures, linear, load
from .params import ParamsError, Ring, SmallSignal
from .curves import TableRangeError


def log(message):
    print(message, file=sys.stderr, flush=True)


def ideal(args):
    """Ring and small-signal set of an ideal filter from the command line."""
    if args.order == 3 and args.c3 is None:
        raise ParamsError("--c3 is needed at order 3")
    if args.order == 2 and args.c3 is not None:
        raise ParamsError("--c3 has no node at order 2")
    side = (args.c1, args.c2) if args.order == 2 else (args.c1, args.c2, args.c3)
    for name, value in (("c1", args.c1), ("c2", args.c2), ("c3", args.c3), ("cr", args.cr),
                        ("fr", args.fr), ("pole", args.pole)):
        if value is not None and not 0 < value < math.inf:
            raise ParamsError(f"--{name} must be positive and finite, got {value:g}")
    if not 0 <= args.gout < math.inf:
        raise ParamsError(f"--gout must be finite and not negative, got {args.gout:g}")
    ring = Ring(fr=args.fr, t_off=0.0, node_c=side * 2, rotating_c=(args.cr,) * (2 * len(side)),
                pole=args.pole)

    # scale Gm to 1/Req (it only scales the output)
    return ring, SmallSignal(gm=args.fr * args.cr, gout=args.gout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    ring = commands.add_parser("response", help="figures of an ideal linear filter")
    ring.add_argument("--c1", type=float, required=True, help="n1 capacitance, F")
    ring.add_argument("--c2", type=float, required=True, help="n2 capacitance, F")
    ring.add_argument("--c3", type=float, help="n3 capacitance, F (order 3)")
    ring.add_argument("--cr", type=float, required=True, help="rotating capacitance, F")
    ring.add_argument("--fr", type=float, default=160e6, help="rotation rate, Hz")
    ring.add_argument("--gout", type=float, default=0.0, help="output conductance on n1 a side, S")
    ring.add_argument("--pole", type=float, help="input pole, Hz")
    ring.add_argument("--order", type=int, choices=(2, 3), default=3)
    corner = commands.add_parser("figures", help="figures of one corner's parameter file")
    corner.add_argument("params", help="parameter file (JSON)")
    args = parser.parse_args(argv)

    try:
        if args.command == "response":
            log("model: linear response ...")
            result = linear.linear_figures(*ideal(args))
            result = {"f3db_mhz": result["f3db_mhz"], "peaking_db": result["peaking_db"],
                      "rejection_30mhz_db": result["rejection_db"]}
        else:
            log(f"model: reading {args.params} ...")
            result = figures(load(args.params), log)
    except (ParamsError, TableRangeError, ValueError) as error:
        log(f"model: error: {error}")
        return 1

    for name, value in result.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
