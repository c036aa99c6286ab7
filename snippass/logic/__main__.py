"""`python -m snippass.logic SPEC.yaml`: step 1 of a cell for a designer to read.

Prints the minimal gate circuit, the weights, the order, the reduced diagram (one line per
node) and the transistor counts; `--json` prints the same as one JSON object; `--order A,B,C`
overrides the order; `--cdl FILE` writes the step-1 CDL. Bad input: one line `snippass: ...`
on stderr, exit status 2, no file written.
"""
from __future__ import annotations

import argparse
import json
import sys

from ..errors import SnipError, cli_error
from .netlist import write_cdl
from .report import report_text, step1
from .spec import load_spec


class _Parser(argparse.ArgumentParser):
    def error(self, message: str):  # one line, status 2, like every other bad input
        raise SnipError(message)


def main(argv: list[str] | None = None) -> int:
    ap = _Parser(prog="python -m snippass.logic", description=__doc__.splitlines()[0])
    ap.add_argument("spec", help="a spec file (SPEC.yaml) or a cell name in cells/")
    ap.add_argument("--json", action="store_true", help="print one JSON object")
    ap.add_argument("--order", help="comma-separated input order, root first (overrides)")
    ap.add_argument("--cdl", metavar="FILE", help="write the step-1 CDL netlist to FILE")
    try:
        args = ap.parse_args(argv)
        spec = load_spec(args.spec)
        override = None
        if args.order is not None:
            override = [x.strip() for x in args.order.split(",")]
        report, nl = step1(spec, override)
        if args.cdl:
            try:
                write_cdl(nl, args.cdl)
            except OSError as e:
                raise SnipError(f"cannot write {args.cdl}: {e.strerror}") from None
    except SnipError as e:
        return cli_error(e)
    if args.json:
        print(json.dumps(report, indent=1))
    else:
        print(report_text(report), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
