"""Committed corner tables against the sources that made them"""

import json
import shutil

import pytest

from farpel import digest, sim

TABLES = sim.ROOT / "tests" / "cases" / "tables"
CORNERS = ("tt_0p70v_25c", "ss_0p665v_105c", "ff_0p735v_0c")


def stamp(corner):
    path = TABLES / f"{corner}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run `make tables`")
    return json.loads(path.read_text())


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_table_matches_its_sources(corner):
    print(f"source digest of the committed {corner} table")
    table = stamp(corner)
    command = f"python -m farpel.tables --corner {corner} --out tests/cases/tables/{corner}.json"
    assert table.get("corner") == corner
    assert table.get("generated_by") == command
    assert "source_digest" in table, f"the {corner} table carries no source digest; run `{command}` (make tables)"
    assert table["source_digest"] == digest.tables_digest(corner), (
        f"the circuits, route, measuring code or corner header changed since the {corner} table was measured; "
        f"run `{command}` (make tables)"
    )


@pytest.fixture
def copy(tmp_path, monkeypatch):
    for folder in ("farpel", "circuits", "channel"):
        shutil.copytree(sim.ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(digest, "ROOT", tmp_path)
    return tmp_path


def test_digest_follows_circuits_and_measuring_code(copy):
    print("a circuit or a measuring module changes the digest, the model does not")
    first = digest.tables_digest("tt_0p70v_25c")
    assert digest.tables_digest("tt_0p70v_25c") == first
    assert digest.tables_digest("ss_0p665v_105c") != first

    # the model is not measuring code
    model = copy / "farpel" / "model.py"
    model.write_text(model.read_text() + "\n# edited\n")
    assert digest.tables_digest("tt_0p70v_25c") == first

    # a measuring module is
    worker = copy / "farpel" / "sdelay.py"
    worker.write_text(worker.read_text() + "\n# edited\n")
    second = digest.tables_digest("tt_0p70v_25c")
    assert second != first

    # and so is a leaf
    leaf = copy / "circuits" / "rx_term.sp"
    leaf.write_text(leaf.read_text().replace("0.15f", "0.16f", 1))
    assert digest.tables_digest("tt_0p70v_25c") not in (first, second)


def test_digest_fails_when_the_code_does_not_import(copy):
    print("a measuring module that does not import stops the digest")
    broken = copy / "farpel" / "mismatch.py"
    broken.write_text("this is not python\n")
    with pytest.raises(sim.SimError):
        digest.tables_digest("tt_0p70v_25c")


def test_digest_fails_without_the_model_card(monkeypatch):
    print("a corner header whose model card is missing stops the digest")
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(sim.SimError):
        digest.tables_digest("tt_0p70v_25c")
