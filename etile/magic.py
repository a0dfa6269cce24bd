"""Magic: the kit's tech copied into a run folder and corrected, a magicrc, a runner.

The kit's tech (specification process.magic_tech) and the files it includes
are copied into <run>/magic_tech/ and patched there with
tech/ihp-sg13g2-magic.patch; the kit's own files are never changed.
Every Magic run is `magic -dnull -noconsole -rcfile <rc> <script.tcl>` with
kit.env(); its output is kept in <script>.log and read for errors.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import REPO, EtileError, KitError
from . import kit
from .rundir import write_atomic

PATCH = REPO / "tech" / "ihp-sg13g2-magic.patch"
TECH_DIR = "magic_tech"
DONE = "ETILE_MAGIC_DONE"
TCL_ERROR = "ETILE_TCL_ERROR"

# Lines of Magic output that mean the run did not do what the script asked.
ERROR_PATTERNS = (
    re.compile(r"^\s*Error\b", re.I),
    re.compile(r"couldn't be read"),
    re.compile(r"Unknown layer|Unrecognized layer|is not a valid layer", re.I),
    re.compile(r"invalid command name"),
    re.compile(r"wrong # args"),
    re.compile(r"Couldn't find|could not open|Cannot open", re.I),
    re.compile(r"isn't unique|Box must be present|already a port|Exactly one label|Use \"port <name>"),
    re.compile(r"^" + TCL_ERROR),
)


@dataclass(frozen=True)
class Change:
    """One line the patch adds or removes: file name, '+' or '-', the line's text."""
    file: str
    sign: str
    text: str


def kit_tech() -> Path:
    """The kit's Magic tech file; a missing one is a KitError naming it."""
    return kit.kit_file("magic_tech")


def included_files(tech: Path) -> list[Path]:
    """The tech file and every file it includes (same folder, '.tech' added if missing)."""
    files = [tech]
    for line in tech.read_text().splitlines():
        m = re.match(r"^\s*include\s+(\S+)", line)
        if m:
            inc = tech.parent / m.group(1)
            if not inc.is_file():
                inc = inc.with_name(inc.name + ".tech")
            if not inc.is_file():
                raise KitError(f"Magic tech {tech} includes {m.group(1)}, not found in {tech.parent}")
            files.append(inc)
    return files


def patch_changes(patch: Path = PATCH) -> list[Change]:
    """The added and removed lines of the patch, per file."""
    if not patch.is_file():
        raise EtileError(f"Magic tech patch not found: {patch}")
    changes: list[Change] = []
    current = None
    for line in patch.read_text().splitlines():
        if line.startswith("+++ "):
            current = Path(line[4:].split("\t")[0]).name
        elif line.startswith("--- ") or line.startswith("@@") or current is None:
            continue
        elif line[:1] in "+-":
            changes.append(Change(current, line[0], line[1:]))
    if not changes:
        raise EtileError(f"Magic tech patch {patch} has no changed lines")
    return changes


def prepare_tech(run: Path, patch: Path = PATCH) -> Path:
    """Copy the kit's tech (and its includes) into run/magic_tech and apply the patch there.

    Returns the patched copy of the main tech file.
    """
    src = kit_tech()
    dst_dir = Path(run) / TECH_DIR
    if dst_dir.exists():
        shutil.rmtree(dst_dir)
    dst_dir.mkdir(parents=True)
    for f in included_files(src):
        shutil.copy2(f, dst_dir / f.name)
    patch_changes(patch)
    r = subprocess.run(["patch", "-p1", "--fuzz=0", "--no-backup-if-mismatch", "-d", str(dst_dir), "-i", str(patch)],
                       capture_output=True, text=True)
    (dst_dir / "patch.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "FAILED" in r.stdout or "fuzz" in r.stdout.lower():
        raise EtileError(f"Magic tech patch {patch} did not apply to the copy of {src}:\n{r.stdout}{r.stderr}")
    return dst_dir / src.name


def changed_lines(run: Path) -> list[Change]:
    """Lines in which the patched copy differs from the kit's files (compared line by line)."""
    import difflib
    out: list[Change] = []
    for f in included_files(kit_tech()):
        copy = Path(run) / TECH_DIR / f.name
        if not copy.is_file():
            raise EtileError(f"patched tech copy missing: {copy}")
        a, b = f.read_text().splitlines(), copy.read_text().splitlines()
        for line in difflib.unified_diff(a, b, lineterm="", n=0):
            if line.startswith(("---", "+++", "@@")):
                continue
            out.append(Change(f.name, line[0], line[1:]))
    return out


def write_rc(run: Path, tech: Path) -> Path:
    """A magicrc for the run folder that loads the patched tech."""
    text = f"""# magicrc written by etile.magic for this run folder
# tech: patched copy of the kit's {kit_tech()}
tech load {tech}
if {{[tech name] != "ihp-sg13g2"}} {{
    puts stdout "{TCL_ERROR}: tech ihp-sg13g2 not loaded from {tech}"
    quit -noprompt
}}
set scalefac [tech lambda]
if {{[lindex $scalefac 1] < 2}} {{
    scalegrid 1 2
}}
drc off
drc euclidean on
ext2spice scale off
"""
    return write_atomic(Path(run) / "magicrc", text)


def setup(run: Path) -> Path:
    """Patched tech plus magicrc in run; returns the magicrc path."""
    return write_rc(run, prepare_tech(run))


def wrap_script(body: str) -> str:
    """Tcl body run under catch, so a Tcl error is printed and Magic quits."""
    return (f"if {{[catch {{\n{body}\n}} etile_err]}} {{\n"
            f"    puts stdout \"{TCL_ERROR}: $etile_err\"\n"
            f"}} else {{\n    puts stdout \"{DONE}\"\n}}\n"
            "quit -noprompt\n")


def run(script: Path, rc: Path, cwd: Path | None = None, timeout: int = 600) -> str:
    """Run a Magic Tcl script; raise EtileError on failure. Returns Magic's output."""
    script, rc = Path(script).resolve(), Path(rc).resolve()
    if not rc.is_file():
        raise EtileError(f"magicrc not found: {rc}")
    cwd = Path(cwd or script.parent).resolve()
    kit.require_tools(("magic",))
    try:
        r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                           cwd=cwd, env=kit.env(), capture_output=True, text=True,
                           stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise EtileError(f"magic {script.name} did not finish in {timeout} s") from e
    out = r.stdout + "\n" + r.stderr
    log = script.with_suffix(".log")
    log.write_text(out)
    bad = [ln for ln in out.splitlines() if any(p.search(ln) for p in ERROR_PATTERNS)]
    if r.returncode != 0 or bad or DONE not in out:
        raise EtileError(f"magic {script.name} failed (exit {r.returncode}, log {log}):\n"
                         + "\n".join(bad[:20] or out.splitlines()[-20:]))
    return out
