import shutil
import tomllib

import pytest

from conftest import CASES, ROOT

NAMES = ("ugvale", "glue_typ", "glue")
PARAMS = ROOT / "params" / "characterise.toml"


def read(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        pytest.fail(f"{path}: no such file")
    except tomllib.TOMLDecodeError as error:
        pytest.fail(f"{path}: not TOML ({error})")


def edge_points(params, name):
    table = read(params).get("edge", {}).get(name)
    if table is None or "points" not in table:
        pytest.fail(f"{params}: no points in [edge.{name}]")
    return table["points"]


def waveform(path):
    found = read(path)
    if set(found) != {"models"} or set(found["models"]) != {"waveform"}:
        pytest.fail(f"{path}: must hold [models] waveform alone, not {found}")
    return found["models"]["waveform"]


def compare(params, folder, name):
    points, shape = edge_points(params, name), waveform(folder / f"{name}.toml")
    if shape != points:
        pytest.fail(f"{folder / f'{name}.toml'}: waveform {shape} differs from {params} [edge.{name}] "
                    f"points {points}")


@pytest.fixture
def project(tmp_path):
    folder = tmp_path / "edges"
    folder.mkdir()
    for name in NAMES:
        shutil.copy(CASES / f"edges_config_{name}.toml", folder / f"{name}.toml")
    params = tmp_path / "characterise.toml"
    shutil.copy(CASES / "edges_config_params.toml", params)
    return params, folder


# CASES
@pytest.mark.parametrize("name", NAMES)
def test_equal_edges_pass(project, name):
    compare(*project, name)


@pytest.mark.parametrize("name", NAMES)
def test_differing_point_fails(project, name):
    params, folder = project
    path = folder / f"{name}.toml"
    path.write_text(path.read_text().replace("[1.0, ", "[1.001, ", 1))
    with pytest.raises(pytest.fail.Exception, match="differs from"):
        compare(params, folder, name)


def test_missing_point_fails(project):
    params, folder = project
    path = folder / "glue.toml"
    path.write_text(path.read_text().replace("[2.3, 0.94], ", ""))
    with pytest.raises(pytest.fail.Exception, match="differs from"):
        compare(params, folder, "glue")


def test_missing_edge_file_fails(project):
    params, folder = project
    (folder / "glue_typ.toml").unlink()
    with pytest.raises(pytest.fail.Exception, match="glue_typ.toml: no such file"):
        compare(params, folder, "glue_typ")


def test_missing_edge_table_fails(project):
    params, folder = project
    params.write_text(params.read_text().replace("[edge.glue]", "[edge.glue_old]"))
    with pytest.raises(pytest.fail.Exception, match=r"no points in \[edge.glue\]"):
        compare(params, folder, "glue")


def test_edge_file_with_another_key_fails(project):
    params, folder = project
    path = folder / "ugvale.toml"
    path.write_text(path.read_text() + 'differs = {hold = "taken elsewhere"}\n')
    with pytest.raises(pytest.fail.Exception, match="waveform alone"):
        compare(params, folder, "ugvale")


def test_garbled_edge_file_fails(project):
    params, folder = project
    (folder / "ugvale.toml").write_text("[models]\nwaveform = [[0.0, 0.0], [1.6667\n")
    with pytest.raises(pytest.fail.Exception, match="not TOML"):
        compare(params, folder, "ugvale")


# THE PROJECT'S OWN FILES
@pytest.mark.parametrize("name", NAMES)
def test_configuration_includes_its_own_edge(name):
    include = read(ROOT / "signoff" / f"{name}.toml").get("include", [])
    assert f"signoff/edges/{name}.toml" in ([include] if isinstance(include, str) else include)


@pytest.mark.parametrize("name", NAMES)
def test_signoff_edges_equal_the_parameters(name):
    path = ROOT / "signoff" / "edges" / f"{name}.toml"
    assert path.read_text().startswith("# Written by python -m ugvale edge")
    compare(PARAMS, path.parent, name)
