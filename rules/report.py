"""Reading a layout, writing a report and setting the exit status, shared by our rule checks.

A check is a function of the layout and its top cell that returns summary lines and violations.
run() reads the layout, calls the check and writes the report. Any failure on the way, from a
missing file to a crash inside the check, ends in the status FAILED and a report that says so.
"""
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

CLEAN = 0
VIOLATIONS = 1
FAILED = 2

# Python ends on an uncaught import error with status 1, which here means violations, so a missing
# klayout module stops the check with FAILED instead. The checks take db from this module.
try:
    import klayout.db as db
except ImportError as error:
    print(f"{Path(sys.argv[0]).name}: not checked: {error}", file=sys.stderr)
    sys.exit(FAILED)


class CheckFailed(Exception):
    pass


@dataclass
class Violation:
    rule: str
    layer: str
    box: db.DBox
    detail: str


def number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def place(box):
    return f"({number(box.left)}, {number(box.bottom)}) to ({number(box.right)}, {number(box.top)}) um"


def read_top(path):
    if not path.is_file():
        raise CheckFailed(f"layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckFailed(f"cannot read layout {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise CheckFailed(f"layout {path} has no unique top cell (top cells: {names})")
    return layout, tops[0]


def shapes(layout, top, layer, datatype):
    """The flattened shapes of one layer under the top cell, empty where the layout lacks the layer."""
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def write(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def run(title, check, arguments=None):
    """Run check on the layout named on the command line and write its report; returns the exit status."""
    program = Path(sys.argv[0]).name
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print(f"{program}: usage: {program} LAYOUT REPORT", file=sys.stderr)
        return FAILED
    layout_path, report_path = (Path(argument) for argument in arguments)
    lines = [title, f"layout: {layout_path}"]

    # check
    try:
        layout, top = read_top(layout_path)
        lines.append(f"top cell: {top.name}")
        summary, violations = check(layout, top)
        violations = sorted(violations, key=lambda v: (v.box.left, v.box.bottom, v.rule))
        found = summary + [f"{v.rule}  {v.layer}  {place(v.box)}  {v.detail}" for v in violations]
    except CheckFailed as failure:
        reason = str(failure)
    except Exception:
        trace = traceback.format_exc()
        print(trace, file=sys.stderr, end="")
        reason = "the check crashed: " + trace.strip().splitlines()[-1]
    else:
        reason = None

    # report
    if reason is None:
        lines += found + [f"violations: {len(violations)}"]
    else:
        lines.append(f"not checked: {reason}")
    try:
        write(report_path, lines)
    except OSError as error:
        print(f"{program}: cannot write report {report_path}: {error}", file=sys.stderr)
        return FAILED

    if reason is not None:
        print(f"{program}: not checked: {reason}", file=sys.stderr)
        return FAILED
    print(f"{program}: violations: {len(violations)} in {layout_path}, report {report_path}")
    return VIOLATIONS if violations else CLEAN
