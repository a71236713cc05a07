"""The commit that a report is made from."""
from __future__ import annotations

import subprocess


def git_state() -> tuple[str, bool]:
    """Short HEAD and whether the tree has changes. Outside a repository, or without git, the
    commit is "unknown" and the tree counts as changed, so that no report claims a clean run."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True,
                               text=True, check=True).stdout.strip() != ""
    except (OSError, subprocess.CalledProcessError):
        return "unknown", True
    return head, dirty
