"""Reading a cell's GDS for the checks, which refuse what they can't judge."""

from pathlib import Path

import klayout.db as kdb


class CheckError(Exception):
    """The check could not reach a verdict for this cell."""


def read_top(path):
    """The layout and its one top cell; a missing, unreadable or ambiguous file raises CheckError."""
    path = Path(path)
    if not path.exists():
        raise CheckError(f"no such file: {path}")
    if not path.is_file():
        raise CheckError(f"not a file: {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"unreadable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"expected one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def check_each(paths, check, report, record):
    """Check every file and print its report; a file that can't be checked is an error, never a pass.

    Returns the exit status (0 all passed, 1 a failure, 2 an error) and one record a file.
    """
    records = []
    status = 0
    for path in paths:
        try:
            result = check(path)
        except Exception as error:
            reason = str(error) if isinstance(error, CheckError) else f"{type(error).__name__}: {error}"
            print(f"{path}: ERROR, not checked: {reason}")
            records.append({"gds": str(path), "status": "error", "error": reason})
            status = 2
            continue
        print(report(result))
        records.append(record(result))
        if not result.passed:
            status = max(status, 1)
    return status, records
