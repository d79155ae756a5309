"""lagwear command"""

import argparse
import sys
from pathlib import Path

from lagwear.errors import LagwearError

DEFAULT_SPEC = "ageing/bti_worst_case.toml"


def _words(text):
    return [word for word in text.replace(",", " ").split() if word]


def _names(text, option):
    """The names of an option that must name at least one."""
    names = _words(text)
    if not names:
        raise LagwearError(f"{option} names nothing")
    return names


def command_lib(arguments):
    from lagwear import build
    build.build_libraries(_names(arguments.cells, "--cells"), _names(arguments.corners, "--corners"),
                          arguments.spec, arguments.build, arguments.jobs, arguments.cache, arguments.bench,
                          None if arguments.constraints is None else _names(arguments.constraints, "--constraints"),
                          None if arguments.constraint_corners is None
                          else _names(arguments.constraint_corners, "--constraint-corners"),
                          arguments.out, arguments.scheduler)
    return 0


def command_merge(arguments):
    from lagwear import merge
    merge.merge_libraries([Path(path) for path in arguments.inputs], Path(arguments.output))
    return 0


def command_verilog(arguments):
    from lagwear import verilog
    verilog.write_models(_names(arguments.cells, "--cells"), _names(arguments.corners, "--corners"), arguments.out)
    return 0


def command_datasheet(arguments):
    from lagwear import datasheet
    command = " ".join(["lagwear datasheet", "--cells", f"'{arguments.cells}'", "--corners", f"'{arguments.corners}'"]
                       + (["--tables", arguments.tables] if arguments.tables else [])
                       + (["--scope", arguments.scope] if arguments.scope != "lib" else [])
                       + (["--out", arguments.out] if arguments.out else [])
                       + (["--study-temperature", f"{arguments.study_temperature:g}"]
                          if arguments.study_temperature is not None else []))
    datasheet.write_datasheets(_names(arguments.cells, "--cells"), _names(arguments.corners, "--corners"),
                               arguments.build, arguments.spec, arguments.out, arguments.pending, command,
                               arguments.jobs, arguments.cache, arguments.bench, arguments.tables,
                               arguments.study_temperature, arguments.scope)
    return 0


def command_study(arguments):
    from lagwear import study
    command = " ".join([f"lagwear study --cells '{arguments.cells}' --corners '{arguments.corners}'"]
                       + [f"--{name} {value}" for name, value in (("tables", arguments.tables),
                                                                  ("libraries", arguments.libraries)) if value])
    study.run_study(_names(arguments.cells, "--cells"), _names(arguments.corners, "--corners"), arguments.build,
                    arguments.spec, None, Path(arguments.report), Path(arguments.figures), arguments.jobs,
                    arguments.cache, arguments.bench, command, arguments.tables, arguments.libraries)
    return 0


def command_sweep(arguments):
    from lagwear.checks import shift_sweep
    return 0 if shift_sweep.run(arguments.spec, arguments.out) else 1


def command_check(arguments):
    from lagwear.checks import ageing_order
    return 0 if ageing_order.run(Path(arguments.build), _names(arguments.cells, "--cells"),
                                 _names(arguments.corners, "--corners"), pending_path=arguments.pending) else 1


def command_pending(arguments):
    from lagwear.checks import pending
    return pending.main([arguments.path])


def _cells_and_corners(command):
    command.add_argument("--cells", required=True, help="cell names, separated by spaces or commas")
    command.add_argument("--corners", required=True, help="corner names, separated by spaces or commas")


def parser():
    top = argparse.ArgumentParser(prog="lagwear", description="Fresh and BTI-aged timing views of sky130 cells.")
    commands = top.add_subparsers(dest="command", required=True)

    lib = commands.add_parser("lib", help="characterise cells and write one Liberty file per cell and corner")
    _cells_and_corners(lib)
    lib.add_argument("--spec", default=DEFAULT_SPEC, help="ageing specification")
    lib.add_argument("--build", default="build", help="build folder")
    lib.add_argument("--out", default=None, help="folder for the tables and Liberty files (default: BUILD)")
    lib.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
    lib.add_argument("--cache", default=None, help="cache folder (default: BUILD/cache)")
    lib.add_argument("--bench", default=None, help="write transients, model loads and CPU time to this file")
    lib.add_argument("--constraints", default=None,
                     help="cells whose constraint tables are built (default: every cell)")
    lib.add_argument("--constraint-corners", default=None,
                     help="corners where constraint tables are built (default: every corner)")
    lib.add_argument("--scheduler", default=None,
                     help="address of a Dask scheduler whose workers run the decks (default: local threads)")
    lib.set_defaults(handler=command_lib)

    merge = commands.add_parser("merge", help="merge one-cell libraries of a corner into one library")
    merge.add_argument("output")
    merge.add_argument("inputs", nargs="+")
    merge.set_defaults(handler=command_merge)

    models = commands.add_parser("verilog", help="write each cell's Verilog model with a specify block per corner")
    _cells_and_corners(models)
    models.add_argument("--out", default="build", help="folder that holds liberty/ and gets verilog/ (default build)")
    models.set_defaults(handler=command_verilog)

    sheet = commands.add_parser("datasheet", help="write each cell's datasheet with its degradation maps")
    _cells_and_corners(sheet)
    sheet.add_argument("--build", default="build", help="build folder with the extracted netlists (default build)")
    sheet.add_argument("--tables", default=None, help="folder that holds tables/ (default: BUILD)")
    sheet.add_argument("--out", default=None, help="folder for the datasheets (default: TABLES/datasheet)")
    sheet.add_argument("--spec", default=DEFAULT_SPEC, help="ageing specification")
    sheet.add_argument("--pending", default="signoff/pending", help="pending list that gives left-out errors")
    sheet.add_argument("--scope", default="lib", choices=("lib", "sample"),
                       help="scope of the pending rows of left-out tables (default lib)")
    sheet.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs of the curves (default: cores)")
    sheet.add_argument("--cache", default=None, help="cache folder (default: BUILD/cache)")
    sheet.add_argument("--bench", default=None, help="add the curve runs' cost to this bench file")
    sheet.add_argument("--study-temperature", type=float, default=None,
                       help="also run delay and transition tables, fresh and at 10 years, at this temperature in C, "
                            "flagged where it lies above 125 C, with no Liberty file")
    sheet.set_defaults(handler=command_datasheet)

    derate = commands.add_parser("study", help="flat-derate study of a full build, with the study profiles")
    _cells_and_corners(derate)
    derate.add_argument("--build", default="build", help="build folder with the extracted netlists (default build)")
    derate.add_argument("--tables", default=None, help="folder that holds tables/ (default: BUILD)")
    derate.add_argument("--libraries", default=None, help="folder of the merged libraries (default: BUILD/liberty)")
    derate.add_argument("--spec", default=DEFAULT_SPEC, help="ageing specification of the stated profile")
    derate.add_argument("--report", default="doc/study.md", help="report to write (default doc/study.md)")
    derate.add_argument("--figures", default="doc/study", help="folder of its figures (default doc/study)")
    derate.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
    derate.add_argument("--cache", default=None, help="cache folder (default: BUILD/cache)")
    derate.add_argument("--bench", default=None, help="add the study runs' cost to this bench file")
    derate.set_defaults(handler=command_study)

    sweep = commands.add_parser("sweep", help="Id-Vg check of the threshold shift mechanism")
    sweep.add_argument("--spec", default=DEFAULT_SPEC)
    sweep.add_argument("--out", default="build/checks")
    sweep.set_defaults(handler=command_sweep)

    check = commands.add_parser("check", help="aged-no-faster and temperature-order checks on built tables")
    _cells_and_corners(check)
    check.add_argument("--build", default="build")
    check.add_argument("--pending", default=None, help="pending list whose rows excuse named misses")
    check.set_defaults(handler=command_check)

    pending = commands.add_parser("pending", help="print the pending list and refuse accuracy rows")
    pending.add_argument("path", nargs="?", default="signoff/pending")
    pending.set_defaults(handler=command_pending)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)

    # Report a known error in one line; anything else keeps its traceback
    try:
        return arguments.handler(arguments)
    except LagwearError as error:
        message = " ".join(str(error).split())
        print(f"lagwear: error: {message}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
