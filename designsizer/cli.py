from __future__ import annotations

import argparse
import shutil
import sys
from pathlib import Path

from . import ROOT

REFUSED = 2                    # the exit status of a run that could not start or finish
DEPENDENCIES = ("numpy", "scipy", "matplotlib", "klayout")   # the packages of pyproject.toml


# ERRORS THAT REFUSE A RUN

def stops_run(err: BaseException) -> bool:
    """A module's own error, a file that cannot be read or written, a missing tool or package."""
    if isinstance(err, ModuleNotFoundError):
        return (err.name or "").split(".")[0] in DEPENDENCIES
    if isinstance(err, OSError):
        return True
    return isinstance(err, Exception) and any(
        k.__module__.startswith("designsizer.") and k.__name__.endswith("Error") for k in type(err).__mro__)


def describe(err: BaseException) -> str:
    if isinstance(err, ModuleNotFoundError):
        text = f"the Python package {err.name} is not installed"
    elif isinstance(err, OSError) and err.strerror and err.filename is not None:
        text = f"{err.filename}: {err.strerror}"
        if err.filename2 is not None:
            text += f" ({err.filename2})"
    else:
        text = str(err) or type(err).__name__
    return " ".join(text.split())


# CHECKS BEFORE A RUN

def check_sweep_inputs() -> None:
    """gmid.main deletes the committed tables before its sweep, so ngspice, the bench and the kit's
    files at every corner are checked first."""
    from .kit import gmid, spice
    if shutil.which("ngspice") is None:
        raise spice.SpiceError("ngspice is not on PATH")
    device = next(iter(gmid.DEVICES))
    for corner, _ in gmid.table_corners():
        gmid.deck(device, corner, gmid.grid_for(device))


# SUB-COMMANDS

def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="designsizer",
                                  description="one sub-command a step of the flow, each a Make target")
    sub = top.add_subparsers(dest="cmd", required=True)
    sub.add_parser("tables", help="gm/ID tables of every device at every corner into tables/ (step 1)")
    sub.add_parser("gmid-report", help="second-simulation check, headroom and plots of the tables: docs/gmid.md")
    sub.add_parser("bias-spread", help="the reference sketch's current at every corner: designs/filter/bias_spread.toml")
    sub.add_parser("size", help="steps 2 and 3: the op-amp (designs/filter/sizes.toml), then the filter's synthesis")
    sub.add_parser("synthesis", help="step 3 alone: the filter's realisation and unit level (designs/filter/filter.toml)")
    b = sub.add_parser("filter-bench", help="the filter with ideal op-amps: AC against the synthesis, vctrl for fc, THD, noise")
    b.add_argument("corners", nargs="*", help="corners besides tt")
    b.add_argument("--write", action="store_true", help="write benches/filter_ideal_opamp.spice and stop")
    sub.add_parser("filter-noise", help="the unit leg's noise in ngspice at the noise corners, and the filter's noise with it")
    sub.add_parser("predict", help="the prediction check of the op-amp model against ngspice")
    sub.add_parser("opamp-doc", help="the op-amp's checks, then docs/opamp.md")
    q = sub.add_parser("linearity", help="the op-amp's output CM ripple and integrator THD at every corner")
    q.add_argument("--netlist", help="an op-amp netlist file in place of the chosen op-amp (with --vcm)")
    q.add_argument("--vcm", help="that netlist's vcm (V)")
    n = sub.add_parser("netlists", help="write the cells' SPICE schematics (step 5)")
    n.add_argument("--out", default=str(ROOT / "build" / "cells"))
    sub.add_parser("layout", help="draw every cell's layout into build/gds (step 6)")
    v = sub.add_parser("views", help="PNG views of the built layouts")
    v.add_argument("--out", default=str(ROOT / "docs" / "layout"))
    c = sub.add_parser("characterise", help="R_leg(vctrl) of the extracted leg at every corner")
    c.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "ds_rmos_leg.spice"))
    c.add_argument("--docs", default=str(ROOT / "docs"))
    sub.add_parser("mim", help="extracted MiM unit and array against the hand value, as a markdown table")
    sub.add_parser("phase", help="the loaded integrator's phase error with and without the lead resistor")
    sub.add_parser("cm-loop", help="the op-amp's loops and CM step at the ends of the vcm band and of the supply")
    sub.add_parser("pole-fit", help="poles and zeros of a fit of the simulated op-amp against the model")
    return top


def dispatch(args: argparse.Namespace) -> int:
    if args.cmd == "tables":
        from .kit import gmid
        check_sweep_inputs()
        return gmid.main()
    if args.cmd == "gmid-report":
        from .kit import gmidreport
        return gmidreport.main()
    if args.cmd == "bias-spread":
        from .opamp import bias
        return bias.main()
    if args.cmd == "size":
        from .opamp import opamp
        from .filter import synthesis
        return opamp.main() or synthesis.main()
    if args.cmd == "synthesis":
        from .filter import synthesis
        return synthesis.main()
    if args.cmd == "filter-bench":
        from .filter import filterbench
        return filterbench.main(list(args.corners) + (["--write"] if args.write else []))
    if args.cmd == "filter-noise":
        from .filter import filternoise
        return filternoise.main()
    if args.cmd == "predict":
        from .opamp import predict
        return predict.main()
    if args.cmd == "opamp-doc":
        from .opamp import opampdoc
        return opampdoc.main()
    if args.cmd == "linearity":
        from .opamp import linearity
        options = []
        for flag, value in (("--netlist", args.netlist), ("--vcm", args.vcm)):
            if value is not None:
                options += [flag, value]
        return linearity.main(options)
    if args.cmd == "netlists":
        from .filter import schematic
        for p in schematic.write_all(Path(args.out)):
            print(f"wrote {p}")
    elif args.cmd == "layout":
        from .layout import cells
        for p in cells.build_all():
            print(f"wrote {p}")
    elif args.cmd == "views":
        from .layout import cells, view
        for cell in cells.CELLS:
            out = Path(args.out) / f"{cell}.png"
            print(f"{'wrote' if view.png(ROOT / 'build' / 'gds' / f'{cell}.gds', out) else 'unchanged'} {out}")
    elif args.cmd == "characterise":
        from .filter import legchar
        return legchar.main(Path(args.netlist), Path(args.docs))
    elif args.cmd == "mim":
        from .filter import mimchar
        return mimchar.main()
    elif args.cmd == "phase":
        from .opamp import phase
        return phase.main()
    elif args.cmd == "cm-loop":
        from .opamp import cmloop
        return cmloop.main()
    elif args.cmd == "pole-fit":
        from .opamp import polefit
        return polefit.main([])
    return 0


def main(argv: list[str] | None = None) -> int:
    """Exit 0 for a run that passed, 1 for a check that ran and failed, and 2 with one line on stderr
    for a run refused by a module's own error, a file, a missing tool or a missing package."""
    args = parser().parse_args(argv)
    try:
        return dispatch(args)
    except Exception as err:
        if not stops_run(err):
            raise
        print(f"designsizer {args.cmd}: {describe(err)}", file=sys.stderr)
    return REFUSED


if __name__ == "__main__":
    sys.exit(main())
