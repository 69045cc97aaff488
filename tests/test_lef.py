import subprocess
from types import SimpleNamespace

import pytest

from lertile.views import lef as views


def test_a_run_that_writes_nothing_leaves_no_stale_lef(tmp_path, monkeypatch, built):
    lef = tmp_path / "precharge.lef"
    lef.write_text("MACRO precharge\nEND precharge\n")
    silent = lambda command, **options: subprocess.CompletedProcess(command, 0, "", "")
    monkeypatch.setattr(views.subprocess, "run", silent)
    with pytest.raises(RuntimeError, match="magic did not write"):
        views.write_lef(SimpleNamespace(name="precharge", ports=[], row=False), built("gds", "precharge.gds"), lef)
    assert not lef.exists()


def test_a_missing_gds_fails(tmp_path):
    # Magic itself writes the LEF of an empty cell from it
    with pytest.raises(RuntimeError, match="absent.gds is missing"):
        views.write_lef(SimpleNamespace(name="absent", ports=[], row=False), tmp_path / "absent.gds",
                        tmp_path / "absent.lef")


def test_a_built_cell_gives_its_macro(tmp_path, built):
    lef = tmp_path / "precharge.lef"
    views.write_lef(SimpleNamespace(name="precharge", ports=[], row=False), built("gds", "precharge.gds"), lef)
    assert "MACRO precharge" in lef.read_text()
