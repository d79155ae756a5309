"""Extrapolation flag check"""

import argparse
import re
import sys
from pathlib import Path

FLAG = "extrapolated above 125 C"
LIMIT_C = 125.0

# Text outputs that are read whole, and the datasheets, which are judged line by line
TEXT_SUFFIXES = {".json", ".lib", ".v", ".sdf", ".txt", ".csv", ".sp"}
LINE_SUFFIXES = {".md"}
FIGURE_SUFFIXES = {".png"}

DEGREES = re.compile(r"(?<![\w.])(-?\d+(?:\.\d+)?) ?C(?![\w])")
CORNER = re.compile(r"(?<![A-Za-z0-9])[a-z]+_(n?)(\d+)C_\d+v\d+")
LIBERTY = re.compile(r"\b(?:nom_)?temperature\s*:\s*(-?\d+(?:\.\d+)?)")


def hot(text):
    """Temperatures above the limit that a text names, in C."""
    found = [float(value) for value in DEGREES.findall(text)]
    found += [-float(digits) if sign else float(digits) for sign, digits in CORNER.findall(text)]
    found += [float(value) for value in LIBERTY.findall(text)]
    return [value for value in found if value > LIMIT_C]


def check_file(path):
    """Problems of one output: a hot temperature without the flag, or a file that cannot be read."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        return [f"{path}: cannot be read ({error.__class__.__name__})"]
    problems = []
    if path.suffix in LINE_SUFFIXES:
        for number, line in enumerate(text.splitlines(), start=1):
            if hot(line) and FLAG not in line:
                problems.append(f"{path}:{number}: names {hot(line)[0]:g} C without '{FLAG}'")
    else:
        found = hot(str(path)) + hot(text)
        if found and FLAG not in text:
            problems.append(f"{path}: names {found[0]:g} C without '{FLAG}'")
    return problems


LINK = re.compile(r"!\[[^\]]*\]\(([^)]+)\)")
TEMPERATURE = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)? ?C(?![\w])")


def figure_problems(read, figures):
    """Judge each figure by the datasheet line that links it, which must name a temperature, so that the line
    check holds the flag of a hot figure."""
    shown, problems = set(), []
    for path in read:
        if path.suffix not in LINE_SUFFIXES:
            continue
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            for target in LINK.findall(line):
                shown.add((path.parent / target).resolve())
                if not TEMPERATURE.search(line):
                    problems.append(f"{path}:{number}: shows {target} without naming its temperature")
    problems += [f"{figure}: shown by no datasheet line" for figure in figures if figure.resolve() not in shown]
    return problems


def outputs(folders):
    """Every file under the folders, as (files to read, figures that their captions stand for)."""
    read, figures = [], []
    for folder in folders:
        folder = Path(folder)
        if not folder.exists():
            raise FileNotFoundError(f"{folder}: no such output folder")
        for path in sorted(folder.rglob("*") if folder.is_dir() else [folder]):
            if not path.is_file():
                continue
            if path.suffix in FIGURE_SUFFIXES:
                figures.append(path)
            elif path.suffix in TEXT_SUFFIXES | LINE_SUFFIXES:
                read.append(path)
    return read, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lagwear.checks.extrapolation",
                                     description=f"Fail where an output names a temperature above "
                                                 f"{LIMIT_C:g} C without '{FLAG}'.")
    parser.add_argument("folders", nargs="+", help="output folders or files of a build")
    arguments = parser.parse_args(argv)
    try:
        read, figures = outputs(arguments.folders)
    except FileNotFoundError as error:
        print(f"extrapolation: {error}")
        return 1
    if not read:
        print(f"extrapolation: no output to read under {', '.join(arguments.folders)}")
        return 1
    problems = [problem for path in read for problem in check_file(path)]
    problems += figure_problems(read, figures)
    for problem in problems:
        print(f"extrapolation: {problem}")
    print(f"extrapolation: {len(read)} outputs read, {len(figures)} figures judged by their captions, "
          f"{len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
