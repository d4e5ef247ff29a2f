#!/usr/bin/env python3
"""Verdict of `make tt` from signoff's own row lines of each bench's log."""

# Only the verdict word of signoff's "row NAME, ..." lines is read, so no figure is compared with
# a limit here. The configuration gives the stretch rows and the rows that each bench must judge.

from __future__ import annotations

import re
import sys
import tomllib
from pathlib import Path

CORNER = "tt"
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
EXIT = re.compile(r"^exit status (\d+)$")
# signoff lists the first 30 figures and ends a longer line with " and N more"
FIGURES = r"^{bench} {corner}: \w+=[^,\s]+(, \w+=[^,\s]+)*( and \d+ more)?$"


class RowsError(Exception):
    pass


def load_rows(config: Path, root: Path) -> dict[str, dict]:
    """[[spec]] tables of a configuration and the files it includes, by row name."""
    rows: dict[str, dict] = {}
    pending = [config]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RowsError(f"{path} can't be read: {error}") from None
        include = table.get("include", [])
        pending += [root / name for name in ([include] if isinstance(include, str) else include)]
        for spec in table.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def expected(rows: dict[str, dict], bench: str) -> list[str]:
    """Rows that the bench's figures are judged by at the corner."""
    return sorted(name for name, spec in rows.items()
                  if spec.get("figure", "").split(".")[0] == bench
                  and CORNER in spec.get("corners", [CORNER]))


def read_log(text: str, bench: str) -> tuple[dict[str, str], list[str], int | None, bool]:
    """Verdict and line of each row, and the exit status and whether a figure line came."""
    verdicts: dict[str, str] = {}
    lines: list[str] = []
    status = None
    figures = False
    for line in text.splitlines():
        match = ROW.match(line)
        if match:
            verdicts[match.group(1)] = match.group(2)
            lines.append(line)
        elif EXIT.match(line):
            status = int(EXIT.match(line).group(1))
        elif re.match(FIGURES.format(bench=re.escape(bench), corner=CORNER), line):
            figures = True
    return verdicts, lines, status, figures


def is_met(verdict: str) -> bool:
    return verdict.split()[0] == "met"


def judge(rows: dict[str, dict], logs: dict[str, str]) -> tuple[list[str], list[str]]:
    """Stretch rows missed, and the reasons the target fails."""
    stretch_missed, failures = [], []
    for bench, text in logs.items():
        verdicts, lines, status, figures = read_log(text, bench)
        if status is None:
            failures.append(f"{bench}: the log has no exit status, so the run did not finish")
        if not figures:
            failures.append(f"{bench}: no figure printed")
        for name in expected(rows, bench):
            if name not in verdicts:
                failures.append(f"{bench}: no verdict for row {name}")
        for name, verdict in verdicts.items():
            if name not in rows:
                failures.append(f"{bench}: row {name} is not in the configuration")
                continue
            if is_met(verdict):
                continue
            line = next(line for line in lines if line.startswith(f"row {name},"))
            if rows[name].get("stretch", False):
                stretch_missed.append(line)
            else:
                failures.append(f"{bench}: binding {line}")
        if status not in (None, 0) and not [name for name in verdicts if not is_met(verdicts[name])]:
            failures.append(f"{bench}: signoff sim exited with status {status} with every row met")
    return stretch_missed, failures


def main(argv: list[str]) -> int:
    if len(argv) < 5:
        print("usage: tt_rows.py CONFIG LOGS PENDING BENCH...", file=sys.stderr)
        return 2
    config, folder, pending = Path(argv[1]), Path(argv[2]), Path(argv[3])
    try:
        rows = load_rows(config, Path.cwd())
        logs = {}
        for bench in argv[4:]:
            path = folder / f"{bench}.log"
            try:
                logs[bench] = path.read_text()
            except OSError as error:
                raise RowsError(f"{path} can't be read: {error.strerror}") from None
        pending_text = pending.read_text()
    except (RowsError, OSError) as error:
        print(f"tt_rows: {error}", file=sys.stderr)
        return 1
    stretch_missed, failures = judge(rows, logs)
    print(f"\nStretch rows missed at {CORNER}:")
    print("\n".join(f"  {line}" for line in stretch_missed) or "  none")
    print(f"\nOpen items ({pending}):")
    print(pending_text.rstrip())
    if failures:
        print("\nmake tt fails:")
        print("\n".join(f"  {line}" for line in failures))
        return 1
    print(f"\nEvery binding row that the benches judge at {CORNER} is met.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
