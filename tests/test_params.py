import pytest

from conftest import CASES, drop_key, set_value
from ugvale.__main__ import main
from ugvale.characterise.settings import Nominal, load_nominal
from ugvale.params import ParamsError, load_canvas, load_sizing


def test_committed_params_load():
    canvas = load_canvas()
    sizing = load_sizing()
    assert canvas.site == 0.48
    assert canvas.row_height == 4.62
    assert set(sizing.corners) == {"tt", "ss", "ff"}


def test_nominal_point_loads(tmp_path):
    path = tmp_path / "characterise.toml"
    path.write_text("[nominal]\nslew_ns = 0.08\nload_pf = 0.002\n")
    assert load_nominal(path) == Nominal(slew=0.08, load=0.002)
    set_value(path, "nominal", "load_pf", "0")
    with pytest.raises(ParamsError, match="'load_pf' must be positive"):
        load_nominal(path)
    path.write_text("slew_ns = 0.08\nload_pf = 0.002\n")
    with pytest.raises(ParamsError, match=r"\[nominal\] table is missing"):
        load_nominal(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError, match="no such parameter file"):
        load_sizing(tmp_path / "sizing.toml")


def test_garbled_file_fails():
    with pytest.raises(ParamsError, match="not valid TOML"):
        load_sizing(CASES / "sizing_garbled.toml")


def test_width_as_text_fails(params):
    set_value(params / "sizing.toml", "inv", "wn_um", '"wide"')
    with pytest.raises(ParamsError, match="must be a number"):
        load_sizing(params / "sizing.toml")


def test_missing_corner_fails(params):
    text = (params / "sizing.toml").read_text().replace("[corner.ff]", "[corner.fs]")
    (params / "sizing.toml").write_text(text)
    with pytest.raises(ParamsError, match="tt, ss and ff"):
        load_sizing(params / "sizing.toml")


def test_unknown_kit_fails(params):
    set_value(params / "canvas.toml", None, "kit", '"nokit"')
    with pytest.raises(ParamsError, match="unknown kit 'nokit'"):
        load_canvas(params / "canvas.toml")


def test_kit_missing_from_pdk_root_fails(params, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ParamsError, match="not found under PDK_ROOT"):
        load_canvas(params / "canvas.toml")


@pytest.mark.parametrize("damage", ["garbled", "missing", "nokit"])
def test_bad_params_leave_no_view(params, tmp_path, capsys, damage):
    if damage == "garbled":
        (params / "sizing.toml").write_text((CASES / "sizing_garbled.toml").read_text())
    elif damage == "missing":
        (params / "canvas.toml").unlink()
    else:
        set_value(params / "canvas.toml", None, "kit", '"nokit"')
    build = tmp_path / "build"
    assert main(["--params", str(params), "--build", str(build), "cell", "ug_inv_1"]) == 2
    assert "ugvale:" in capsys.readouterr().err
    assert not build.exists() or not any(path.is_file() for path in build.rglob("*"))


# MISSING KEYS
@pytest.mark.parametrize("file, table, key", [("canvas.toml", None, "site_um"), ("sizing.toml", "inv", "wn_um")])
def test_missing_key_stops_the_command(params, tmp_path, capsys, file, table, key):
    drop_key(params / file, table, key)
    build = tmp_path / "build"
    assert main(["--params", str(params), "--build", str(build), "cell", "ug_inv_1"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("ugvale: ") and str(params / file) in error and f"'{key}' is missing" in error


# POSITIVE BOUND
@pytest.mark.parametrize("file, table, key, load", [
    ("canvas.toml", None, "site_um", load_canvas),
    ("canvas.toml", None, "row_height_um", load_canvas),
    ("sizing.toml", "inv", "wp_um", load_sizing),
])
def test_zero_fails_and_smallest_step_loads(params, file, table, key, load):
    set_value(params / file, table, key, "0")
    with pytest.raises(ParamsError, match=f"'{key}' must be positive, not 0"):
        load(params / file)
    set_value(params / file, table, key, "0.005")
    load(params / file)


# COMMAND LINE
def test_bare_command_prints_usage(capsys):
    with pytest.raises(SystemExit) as stop:
        main([])
    assert stop.value.code != 0
    assert "usage: ugvale" in capsys.readouterr().err
