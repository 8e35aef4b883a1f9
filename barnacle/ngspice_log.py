"""Reading a batch ngspice log: every line must be one that a clean run prints."""

import re

# every line of a clean ngspice -b log matches one of these
CLEAN = (
    r"",
    r"Note: No compatibility mode selected!",
    r"Circuit: \* .*",
    r"Doing analysis at TEMP = [-0-9.]+ and TNOM = [-0-9.]+",
    r"Using SPARSE 1\.3 as Direct Linear Solver",
    r"No\. of Data Rows : \d+",
    r"Note: Simulation executed from \.control section",
)


def check(log, returncode, counts, clean, error):
    """Raise error unless ngspice exited 0, every line matches clean, and the data row counts are counts."""
    if returncode != 0:
        raise error(f"ngspice exited with status {returncode}")
    seen = []
    for line in log.splitlines():
        line = line.replace("\r", "").strip()
        if not any(re.fullmatch(pattern, line) for pattern in clean):
            raise error(f"ngspice said: {line}")
        match = re.fullmatch(r"No\. of Data Rows : (\d+)", line)
        if match:
            seen.append(int(match.group(1)))
    if seen != list(counts):
        raise error(f"ngspice reported data rows {seen}, expected {list(counts)}")
