import argparse
import fnmatch
import re
import sys
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
ROW_LINE = re.compile(r"^row (\S+), ([^:]+):")
PASSED = ("met", "measured")


class VerdictError(ValueError):
    pass


# READING

def printed_rows(log):
    """Each row's name and status, in order, from the 'row NAME, STATUS: ...' lines of signoff sim."""
    rows = [(match[1], match[2].strip()) for match in map(ROW_LINE.match, log.splitlines()) if match]
    if not rows:
        raise VerdictError("the log holds no 'row NAME, STATUS:' line")
    return rows


def table_statuses(text):
    """The Status column of spec/table.md, in order."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or split_cells(lines[0]) != HEADER or set(lines[1]) - set("|-"):
        raise VerdictError(f"table header is not | {' | '.join(HEADER)} |")
    statuses = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if len(cells) != len(HEADER):
            raise VerdictError(f"table line {number} has {len(cells)} cells, {len(HEADER)} expected")
        statuses.append(cells[-1])
    return statuses


def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def pending_patterns(text, name):
    """Item patterns of every pending key NAME:spec[:ITEM] whose NAME pattern covers this configuration."""
    patterns = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        parts = words[0].split(":")
        if len(parts) in (2, 3) and parts[1] == "spec" and fnmatch.fnmatchcase(name, parts[0]):
            patterns.append(parts[2] if len(parts) == 3 else "*")
    return patterns


# VERDICT

def verdict(status, log, table, pending, name):
    """Exit status for a signoff sim run, 0 where every failed row is pending, and the reason."""
    rows = printed_rows(log)
    statuses = table_statuses(table)
    if len(statuses) != len(rows):
        raise VerdictError(f"the log names {len(rows)} rows and the table holds {len(statuses)}")

    failed = []
    for (row, printed), listed in zip(rows, statuses):
        # The table marks stretch rows, and both must agree on the status itself.
        stretch = listed.endswith("(stretch)")
        if listed.removesuffix("(stretch)").strip() != printed:
            raise VerdictError(f"row {row} is '{printed}' in the log and '{listed}' in the table")
        if not printed.startswith(PASSED) and not stretch:
            failed.append(row)

    if status == 0:
        return 0, f"every row passed ({len(rows)} rows)" if not failed else f"passed with {', '.join(failed)} open"
    if status != 1:
        return status, f"signoff sim exited {status}"
    if not failed:
        return 1, "signoff sim exited 1 with no failed row"
    patterns = pending_patterns(pending, name)
    real = [row for row in failed if not any(fnmatch.fnmatchcase(row, pattern) for pattern in patterns)]
    if real:
        return 1, f"failed: {', '.join(real)}"
    return 0, f"only pending rows failed: {', '.join(failed)}"


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise VerdictError(f"{path}: {error.strerror}") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Exit status of a signoff sim run that treats pending rows as open.")
    parser.add_argument("--status", type=int, required=True, help="signoff sim's exit status")
    parser.add_argument("--log", required=True, help="signoff sim's output")
    parser.add_argument("--table", required=True, help="spec/table.md of the run")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--name", default="mixer", help="the configuration's name in pending keys")
    args = parser.parse_args(arguments)
    try:
        code, reason = verdict(args.status, read(args.log), read(args.table), read(args.pending), args.name)
    except VerdictError as error:
        print(f"verdict: {error}", file=sys.stderr)
        return 1
    print(f"verdict: {reason}; table in {args.table}")
    return code


if __name__ == "__main__":
    sys.exit(main())
