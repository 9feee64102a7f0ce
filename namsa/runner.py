# ---------------------------------------------------------------------------
# runner.py    batch-ngspice runs, one thread and folder each
# ---------------------------------------------------------------------------
"""Run ngspice decks in batch mode and check what they leave.

Every run has its own folder with a .spiceinit that holds ngspice to one
thread, the deck and the log.  A run fails on a non-zero exit status, on an
ngspice error line and, where the caller names one, on a missing end mark.
Parallel runs never exceed the cores this process may use.
"""

import concurrent.futures
import os
import pathlib
import re
import subprocess

# ---------------------------------------------------------------------------
# Log checks
# ---------------------------------------------------------------------------
NUMBER = r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?"
ERROR_LINE = re.compile(r"error|fatal|singular|timestep too small|no such vector|not available"
                        r"|not found|unknown|aborted|cannot", re.IGNORECASE)
TIMEOUT_S = 1800


class RunError(RuntimeError):
    pass


def kit_library():
    """Path of the kit's combined model library, from PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RunError("PDK_ROOT is not set, the kit library cannot be found")
    library = pathlib.Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise RunError(f"no kit library at {library}")
    return library


def check_log(text, end_mark=None):
    """Raise RunError on an ngspice error line or a missing end mark."""
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR_LINE.search(line):
            raise RunError(f"log line {number}: ngspice reported {line.strip()!r}")
    if end_mark and end_mark not in text.split():
        raise RunError("log has no end mark, the control block did not finish")


VALUE_LINE = re.compile(rf"^(\S+)\s+=\s+({NUMBER})$")


def value_block(text, vectors, mark, error=RunError):
    """{vector: float} printed between MARK-BEGIN and MARK-END lines of a log.

    Every named vector must be printed once inside the block, and nothing
    else; an ngspice error line anywhere, a line that is not `name = number`,
    or a block that is missing or unterminated raises `error`.
    """
    values = {}
    inside = seen_end = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if ERROR_LINE.search(stripped):
            raise error(f"line {number}: ngspice reported {stripped!r}")
        if stripped == f"{mark}-BEGIN":
            inside = True
            continue
        if stripped == f"{mark}-END":
            inside, seen_end = False, True
            continue
        if not inside or not stripped:
            continue
        match = VALUE_LINE.match(stripped)
        if not match:
            raise error(f"line {number}: cannot parse {stripped!r}")
        name, value = match.group(1).lower(), float(match.group(2))
        if name not in vectors:
            raise error(f"line {number}: unexpected vector {name!r}")
        if name in values:
            raise error(f"line {number}: vector {name!r} printed twice")
        values[name] = value
    if not seen_end:
        raise error("value block is missing or unterminated")
    missing = [vector for vector in vectors if vector not in values]
    if missing:
        raise error(f"missing vector {missing[0]!r}")
    return values


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------


def run_deck(folder, deck_name, text, outputs=(), end_mark=None, timeout=TIMEOUT_S,
             init=("set num_threads=1",)):
    """Write and run one deck in its folder; return the log text.

    `init` holds the lines of the run's .spiceinit.  Files named in
    `outputs` are removed first, so that a stale one cannot stand in for a
    run that wrote nothing.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in init))
    (folder / deck_name).write_text(text)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice ran past {timeout} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise RunError(f"ngspice exit status {result.returncode}, see {folder / 'ngspice.log'}")
    check_log(log, end_mark)
    for name in outputs:
        if not (folder / name).is_file():
            raise RunError(f"ngspice wrote no {name} in {folder}")
    return log


def workers():
    """Parallel runs allowed: the cores of this process, or NAMSA_JOBS if fewer."""
    cores = len(os.sched_getaffinity(0))
    asked = os.environ.get("NAMSA_JOBS")
    if asked is None:
        return cores
    if not asked.isdigit() or int(asked) < 1:
        raise RunError(f"NAMSA_JOBS must be a positive integer, got {asked!r}")
    return min(cores, int(asked))


def run_parallel(function, items, jobs=None):
    """Apply a run function to each item, at most `jobs` at once, in order."""
    jobs = min(jobs or workers(), workers())
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, item) for item in items]
        return [future.result() for future in futures]
