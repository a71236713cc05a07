"""The commit that a report names."""
import subprocess

from conftest import ROOT
from inirow_cells.revision import git_state


def test_head_is_the_short_commit(monkeypatch):
    monkeypatch.chdir(ROOT)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()
    assert git_state()[0] == head


def test_outside_a_repository_counts_as_changed(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    assert git_state() == ("unknown", True)


def test_without_git_counts_as_changed(monkeypatch):
    monkeypatch.setenv("PATH", "")
    assert git_state() == ("unknown", True)
