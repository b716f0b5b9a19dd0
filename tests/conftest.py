import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def params(tmp_path):
    folder = tmp_path / "params"
    shutil.copytree(ROOT / "params", folder)
    return folder


def _key_line(path, table, key):
    lines = path.read_text().splitlines()
    section = None
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("["):
            section = stripped.strip("[]")
        elif section == table and stripped.split("=")[0].strip() == key:
            return lines, index
    raise KeyError(f"{path}: no {key} in [{table}]")


def set_value(path, table, key, value):
    """Change one key of one table in a TOML file, keeping the rest as written."""
    lines, index = _key_line(path, table, key)
    lines[index] = f"{key} = {value}"
    path.write_text("\n".join(lines) + "\n")


def drop_key(path, table, key):
    lines, index = _key_line(path, table, key)
    del lines[index]
    path.write_text("\n".join(lines) + "\n")


def band_time(points, low, high):
    """20% to 80% time of the part of a wave that runs from level low to level high."""
    def crossing(share):
        level = low + share * (high - low)
        for (time, value), (later, next_value) in zip(points, points[1:]):
            if min(value, next_value) <= level <= max(value, next_value) and value != next_value:
                return time + (later - time) * (level - value) / (next_value - value)
        raise AssertionError(f"no crossing of {level}")
    return crossing(0.8) - crossing(0.2)
