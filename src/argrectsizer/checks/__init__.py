"""Own layout checks"""

import sys
from pathlib import Path

import klayout.db as db


def read_layout(path, prefix, refusal):
    """The layout of a GDS file, or a one-line refusal."""
    path = Path(path)
    if not path.is_file():
        raise refusal(f"{prefix}: {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise refusal(f"{prefix}: {path}: cannot read the layout ({reason})") from None
    return layout


def top_cell(layout, source, prefix, refusal):
    """The single top cell of a layout, or a one-line refusal."""
    tops = list(layout.top_cells())
    if not tops:
        raise refusal(f"{prefix}: {source}: no top cell")
    if len(tops) > 1:
        raise refusal(f"{prefix}: {source}: {len(tops)} top cells ({', '.join(sorted(cell.name for cell in tops))})")
    return tops[0]


def run(paths, prefix, read, survey, refusal, verdict):
    """Judge each GDS in turn: 0 when all pass, 1 when one has problems, 2 when one can't be judged.

    survey(layout, path) returns (cell, count, problems); verdict(count, problems) gives the summary line.
    """
    if not paths:
        print(f"{prefix}: usage: python -m argrectsizer.checks.{prefix.replace(' ', '_')} GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            name, count, problems = survey(read(path), path)
        except refusal as error:
            print(error, file=sys.stderr, flush=True)
            status = 2
            continue
        except Exception as error:
            # A crash must never read as a pass, so it ends the run with a failure like any other.
            print(f"{prefix}: {path}: internal error, {type(error).__name__}: {error}", file=sys.stderr, flush=True)
            status = 2
            continue
        for problem in problems:
            print(problem, flush=True)
        print(f"{name}: {verdict(count, problems)}", flush=True)
        if problems:
            status = status or 1
    return status
