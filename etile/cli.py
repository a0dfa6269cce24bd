"""The command lines' error handling: an error caused by input or set-up (a
missing tool, kit file, cell or specification, a garbled schematic, netlist
or report: etile.EtileError and its kinds) prints one line naming what is
wrong and where, and exits 2. A Python error raised in a cell's own source or
bench (cells/<cell>/<cell>.py, cells/<cell>/<cell>_bench.py: at import or when
the flow calls one of its functions) prints one line naming that file and its
line, and exits 2. Ctrl-C prints one line and exits 130. Any other exception
is an internal bug and keeps its traceback."""
from __future__ import annotations

import os
import signal
import sys
import traceback
from pathlib import Path

from . import REPO, EtileError, cells_root

INTERRUPTED = 130          # the shell's status for a command stopped by SIGINT (128 + 2)


def shown(path) -> str:
    """A path as the one line shows it: relative to the working folder when it
    lies under it (cells/fpd_ef/fpd_ef.py), else as given."""
    p = Path(path)
    try:
        return str(p.resolve().relative_to(Path.cwd().resolve()))
    except (ValueError, OSError):
        return str(p)


def _cell_file(filename: str | None) -> bool:
    """True for a Python file in a cell folder (under etile.cells_root(), or the
    repository's cells/) that is not the script being run (a study such as
    cells/ecl_buf/ecl_buf_levels.py is flow code: its own bugs keep their
    traceback)."""
    if not filename or not filename.endswith(".py"):
        return False
    try:
        p = Path(filename).resolve()
        script = Path(sys.argv[0]).resolve() if sys.argv and sys.argv[0] else None
        roots = {cells_root().resolve(), (REPO / "cells").resolve()}
    except OSError:
        return False
    return p != script and any(p.is_relative_to(r) for r in roots)


def source_error(e: BaseException, is_source=_cell_file) -> str | None:
    """'<file>, line N: <type>: <message>' for an exception raised in a file
    that is_source() accepts: a SyntaxError in it, or the innermost frame of
    the traceback that lies in it. None when no frame does (a bug in the flow)."""
    if isinstance(e, SyntaxError) and is_source(e.filename):
        return f"{shown(e.filename)}, line {e.lineno}: {type(e).__name__}: {e.msg}"
    text = str(e).strip().splitlines()
    frames = [f for f in traceback.extract_tb(e.__traceback__) if is_source(f.filename)]
    if not frames:
        return None
    f = frames[-1]
    what = f"{type(e).__name__}: {text[0]}" if text else type(e).__name__
    return f"{shown(f.filename)}, line {f.lineno}: {what}"


def _descendants(pid: int) -> list[int]:
    """The processes started by pid, and theirs, that are not zombies (Linux /proc)."""
    kids: dict[int, list[int]] = {}
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            stat = (d / "stat").read_text()
        except OSError:
            continue
        rest = stat[stat.rindex(")") + 2:].split()
        if rest[0] != "Z":
            kids.setdefault(int(rest[1]), []).append(int(d.name))
    out, todo = [], [pid]
    while todo:
        for k in kids.get(todo.pop(), []):
            out.append(k)
            todo.append(k)
    return out


class _Interrupt:
    """SIGINT while run() runs. The first raises KeyboardInterrupt in the main
    thread, as Python's own handler does, and starts a thread that passes
    SIGINT on to every process this one started (and theirs) that is running
    or starts later (SIGTERM to one still running 5 s on): the threads of a
    pool (flow.sign_off's, the studies') cannot be interrupted, so their
    tools must stop for them to end, and none starts another (it sets
    etile.kit.STOPPED). A second SIGINT quits at once."""

    def __init__(self):
        self.hit = False
        self.before = signal.signal(signal.SIGINT, self.handle)

    @classmethod
    def install(cls):
        import threading
        return cls() if threading.current_thread() is threading.main_thread() else None

    def restore(self):
        signal.signal(signal.SIGINT, self.before)

    def handle(self, signum, frame):
        if self.hit:
            os._exit(INTERRUPTED)
        self.hit = True
        from . import kit
        kit.STOPPED.set()           # no tool starts from now on (etile.kit.env)
        import threading
        threading.Thread(target=self.stop_tools, daemon=True).start()
        raise KeyboardInterrupt

    @staticmethod
    def stop_tools():
        import time
        sent: dict[int, float] = {}
        while True:
            now = time.monotonic()
            for pid in _descendants(os.getpid()):
                try:
                    if pid not in sent:
                        os.kill(pid, signal.SIGINT)
                        sent[pid] = now
                    elif now - sent[pid] > 5:
                        os.kill(pid, signal.SIGTERM)
                        sent[pid] = now
                except OSError:
                    pass
            time.sleep(0.1)


def run(main, argv=None, prog: str = "etile") -> int:
    guard = _Interrupt.install()
    try:
        return main(argv)
    except EtileError as e:
        text = str(e).strip()
        print(f"{prog}: {text.splitlines()[0] if text else type(e).__name__}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        # The tools the run started (magic, netgen, klayout, ngspice) had the
        # SIGINT too (the terminal's process group, or _Interrupt); the threads
        # of a pool that wait on them end on their own, their errors kept in
        # their futures, and are joined before the process exits. Until then
        # the handler stays: a second Ctrl-C quits at once.
        print(f"{prog}: interrupted", file=sys.stderr, flush=True)
        return INTERRUPTED
    except Exception as e:
        line = source_error(e)
        if line is None:
            raise
        print(f"{prog}: {line}", file=sys.stderr)
        return 2
    finally:
        if guard is not None and not guard.hit:
            guard.restore()


def judge_files(prog: str, argv: list[str] | None, judge) -> int:
    """A command that judges each file it is given (python -m etile.pins,
    python -m etile.stripes): judge(path) returns (problems, what a pass
    saw). One line a problem, led by the file; one line a file that passes.
    Exit 1 on any problem, 2 on no file or on a file that cannot be read
    (EtileError: one line naming it)."""
    args = sys.argv[1:] if argv is None else argv
    if not args:
        print(f"usage: python -m {prog} <lef>...", file=sys.stderr)
        return 2
    bad = False
    for a in args:
        try:
            probs, said = judge(Path(a))
        except EtileError as e:
            print(f"{prog}: {e}", file=sys.stderr)
            return 2
        for p in probs:
            print(f"{a}: {p}")
        if not probs:
            print(f"{a}: {said}")
        bad |= bool(probs)
    return 1 if bad else 0
