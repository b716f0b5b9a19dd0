import atexit
import os
import re
import shutil
import subprocess
import tempfile
import threading
from pathlib import Path

from ugvale.params import check_kit

KIT = "ihp-sg13g2"
SAFETY_TIMEOUT_S = 1800

FATAL = re.compile(r"^(?!warning).*(error|timestep too small|aborted|not found)", re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*failed!")


class SpiceError(Exception):
    pass


class SpiceStopped(SpiceError):
    """A run that stop_all ended, or refused, because another run had failed."""


def workers():
    return max(1, len(os.sched_getaffinity(0)))


_local = threading.local()     # folder and the process that made it, for each thread
_running = set()                # ngspice processes of this process, which stop_all ends
_lock = threading.Lock()
_stopped = threading.Event()


def run_folder():
    """One scratch folder for each worker process or thread, outside the repository."""
    folder = getattr(_local, "folder", None)
    # A forked worker inherits its parent's folder, and the two would overwrite each other's decks
    if folder is None or _local.owner != os.getpid() or not folder.is_dir():
        folder = Path(tempfile.mkdtemp(prefix="ugvale-spice-"))
        _local.folder, _local.owner = folder, os.getpid()
        atexit.register(shutil.rmtree, folder, True)
    return folder


def stop_all():
    """End every ngspice run of this process, and refuse new ones until resume."""
    _stopped.set()
    with _lock:
        for process in _running:
            process.kill()


def resume():
    _stopped.clear()


def fatal_lines(log_text):
    lines = []
    for line in log_text.splitlines():
        if line.startswith("Error: measure") or FAILED_MEASURE.match(line):
            continue
        if FATAL.search(line):
            lines.append(line.strip())
    return lines


def simulate(deck_text, files, failed, label):
    """Run one deck in the worker's folder with the kit's set-up beside it and return the log.

    The deck, its files and the log are kept under failed/label when ngspice fails.
    """
    kit = check_kit(KIT)
    folder = run_folder()
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"the kit has no ngspice set-up at {spiceinit}")
    # One thread a run, because the pool already keeps every core busy
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck_text)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent))
    log = folder / "run.log"
    try:
        with open(log, "w") as handle:
            with _lock:
                if _stopped.is_set():
                    raise SpiceStopped(f"{label}: not run, another run failed first")
                process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                           stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
                _running.add(process)
            try:
                status = process.wait(timeout=SAFETY_TIMEOUT_S)
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
                status = "timed out"
            finally:
                with _lock:
                    _running.discard(process)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    if _stopped.is_set():
        raise SpiceStopped(f"{label}: stopped, another run failed first")
    text = log.read_text(errors="replace")
    fatal = fatal_lines(text)
    if status != 0 or fatal:
        kept = Path(failed) / label
        kept.mkdir(parents=True, exist_ok=True)
        for name in ["deck.sp", "run.log", *(files or {})]:
            shutil.copy(folder / name, kept / name)
        reason = fatal[0] if fatal else f"exit {status}"
        raise SpiceError(f"{label}: ngspice failed ({reason}); deck and log kept in {kept}")
    return text
