"""CI's time budget (specification limits.ci_minutes_max), judged by .ci/run at its end."""
from __future__ import annotations

import sys

from . import EtileError
from . import spec


def judge(start_s: float, end_s: float, limit_min: float | None = None) -> tuple[bool, str]:
    if limit_min is None:
        limit_min = spec.limit("ci_minutes_max")
    if end_s < start_s:
        raise EtileError(f"CI end time {end_s} is before its start {start_s}")
    used = (end_s - start_s) / 60.0
    ok = used <= limit_min
    return ok, f"CI took {used:.1f} min of limits.ci_minutes_max = {limit_min} min: {'met' if ok else 'EXCEEDED'}"


def main(argv: list[str]) -> int:
    try:
        start, end = float(argv[1]), float(argv[2])
    except (IndexError, ValueError):
        print("usage: python -m etile.citime START_EPOCH END_EPOCH", file=sys.stderr)
        return 2
    ok, msg = judge(start, end)
    print(msg)
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main(sys.argv))
