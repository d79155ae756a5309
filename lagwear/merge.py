"""Library merge"""

import re
from pathlib import Path

from lagwear.errors import LagwearError

_CELL = re.compile(r'^    cell \("([^"]+)"\)', re.MULTILINE)
_LIBRARY = re.compile(r'^library \("([^"]+)"\)', re.MULTILINE)
_TEMPLATE = re.compile(r'^    lu_table_template \("([^"]+)"\) \{$')


class MergeError(LagwearError, RuntimeError):
    pass


def _split(path):
    """Return the library name, header lines without templates, templates and the cell text."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MergeError(f"{path}: cannot read it ({error.__class__.__name__})") from error
    library = _LIBRARY.search(text)
    cell = _CELL.search(text)
    end = text.rstrip().rfind("}")
    if not library or not cell or end < cell.start() or len(_CELL.findall(text)) != 1:
        raise MergeError(f"{path}: not a one-cell library")
    lines = text[library.start():cell.start()].splitlines()
    header, templates, current = [], {}, None
    for line in lines:
        match = _TEMPLATE.match(line)
        if match:
            current = [line]
            templates[match.group(1)] = current
            header.append(("template", match.group(1)))
        elif current is not None:
            current.append(line)
            if line == "    }":
                current = None
        else:
            header.append(("line", line))
    if current is not None:
        raise MergeError(f"{path}: unclosed lu_table_template")
    return library.group(1), header, templates, text[cell.start():end].rstrip() + "\n"


def merge_libraries(inputs, output):
    """Write one library with the header of the first input, every template and every cell."""
    if not inputs:
        raise MergeError("no libraries to merge")
    name, header, templates, _ = _split(inputs[0])
    banner = Path(inputs[0]).read_text().split("library (", 1)[0].strip()
    cells = []
    cell_names = {}
    for path in inputs:
        other_name, _, other_templates, cell = _split(path)
        if other_name != name:
            raise MergeError(f"{path}: library {other_name} differs from {name}")
        cell_name = _CELL.match(cell).group(1)
        if cell_name in cell_names:
            raise MergeError(f"{path}: cell {cell_name} is also in {cell_names[cell_name]}")
        cell_names[cell_name] = path
        for template, lines in other_templates.items():
            if template in templates and templates[template] != lines:
                raise MergeError(f"{path}: template {template} differs between inputs")
            templates.setdefault(template, lines)
        cells.append(cell)

    # Place every template where the first input had its first one
    out = [banner, f"/* Merged by lagwear merge from {len(inputs)} one-cell libraries. */"]
    placed = False
    for kind, value in header:
        if kind == "line":
            out.append(value)
        elif not placed:
            for lines in templates.values():
                out.extend(lines)
            placed = True
    if not placed:
        raise MergeError(f"{inputs[0]}: no lu_table_template to place the templates after")
    text = "\n".join(out) + "\n" + "\n".join(cells) + "}\n"
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"lagwear: merged {len(inputs)} cells into {output}", flush=True)
