#!/usr/bin/env python3
"""ZARIN's command bench: builds its own ngspice decks from the corner's header
and the blocks' netlist, runs them, and prints `name = number` figures.

Every figure comes from this run's own simulations; nothing is cached or read
from another bench.
"""

import argparse
import atexit
import importlib
import sys

from deck import BenchError, Corner

# mode -> its module (add_arguments, check_arguments, run)
MODES = {"loop": "loop", "lockdeck": "lockdeck", "osc": "osc", "model": "modelbench", "carries": "carries"}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    sub = parser.add_subparsers(dest="mode", required=True)
    modules = {}
    for mode, module_name in MODES.items():
        try:
            module = importlib.import_module(module_name)
        except ModuleNotFoundError as error:
            if error.name != module_name:
                raise
            continue  # a mode whose module is not built yet is not offered
        modules[mode] = module
        p = sub.add_parser(mode, help=(module.__doc__ or "").split("\n")[0])
        p.add_argument("--standalone", action="store_true", help="typical corner from the kit, blocks from analog/")
        p.add_argument("--out", help="run folder with --standalone (default build/zarin_bench/MODE)")
        p.add_argument("--behavioural", help="blocks to swap for their stand-ins: a list such as pfd,cp, or all")
        module.add_arguments(p)
    args = parser.parse_args()
    module = modules[args.mode]
    if hasattr(module, "check_arguments"):
        module.check_arguments(sub.choices[args.mode], args)
    try:
        module.run(Corner(args), args)
    except BenchError as error:
        # said at exit, after the runs still going in worker threads have ended and
        # printed theirs: signoff quotes the command's last line
        atexit.register(print, f"zarin_bench: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
