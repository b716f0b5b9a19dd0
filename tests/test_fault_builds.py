import re
import shlex
import shutil
import subprocess
import tomllib

import pytest

from conftest import CASES, ROOT

# Steps that a fault's build must never reach, because each would cost minutes in every copy
SLOW_STEP = re.compile(r"\bngspice\b|\bugvale characteri[sz]e\b|\bupset\b|\bmake\b.*\b(lib|glue|explore|canvas-study)\b")


def faults(config_folder):
    entries = []
    for config in sorted(config_folder.glob("*.toml")):
        with open(config, "rb") as handle:
            table = tomllib.load(handle)
        entries += [(config.name, fault) for fault in table.get("fault", [])]
    return entries


def patched_copy(root, patch, destination):
    """The tracked files of the project with the fault's patch applied."""
    tracked = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, check=True).stdout
    for name in tracked.decode().split("\0"):
        if name:
            target = destination / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(root / name, target)
    if not (root / patch).is_file():
        raise FileNotFoundError(f"no patch {patch}")
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(root / patch)], cwd=destination,
                             capture_output=True, text=True)
    if applied.returncode:
        raise RuntimeError(f"{patch} does not apply: {applied.stdout.strip()}")


def dry_run(build, folder):
    """The commands that make would run for the build, without running them."""
    words = shlex.split(build)
    if not words or words[0] != "make":
        raise ValueError(f"a fault's build must be a make target, not '{build}'")
    done = subprocess.run(["make", "-n", "--no-print-directory", *words[1:]], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"make -n {' '.join(words[1:])} failed: {done.stderr.strip()}")
    return done.stdout


def slow_steps(commands):
    return [line for line in commands.splitlines() if SLOW_STEP.search(line)]


# EVERY FAULT OF THE PROJECT
ENTRIES = faults(ROOT / "signoff")


def test_project_has_faults():
    assert ENTRIES, "no [[fault]] in signoff/*.toml"


@pytest.mark.parametrize("config, fault", ENTRIES, ids=[fault["patch"] for _, fault in ENTRIES])
def test_fault_build_is_narrow(config, fault, tmp_path):
    patched_copy(ROOT, fault["patch"], tmp_path)
    commands = dry_run(fault["build"], tmp_path)
    assert commands.strip(), f"{config}: '{fault['build']}' would remake nothing after the patch"
    assert slow_steps(commands) == []


# THE CHECK ITSELF
def test_characterisation_build_is_caught(tmp_path):
    patched_copy(ROOT, ENTRIES[0][1]["patch"], tmp_path)
    assert slow_steps(dry_run("make lib", tmp_path))


def test_non_make_build_fails(tmp_path):
    with pytest.raises(ValueError, match="must be a make target"):
        dry_run("bash -c 'ngspice deck.sp'", tmp_path)


def test_missing_patch_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no patch tests/faults/nothing.patch"):
        patched_copy(ROOT, "tests/faults/nothing.patch", tmp_path)


def test_garbled_patch_fails(tmp_path):
    with pytest.raises(RuntimeError, match="does not apply"):
        patched_copy(ROOT, CASES.relative_to(ROOT) / "garbled.patch", tmp_path)
