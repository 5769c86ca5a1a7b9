import os
import re
import shutil
import subprocess

import pytest


def pending(root, path, strict=False):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    command = f"make -s pending PENDING={path}"
    if strict:
        # as .ci/run calls it, under errexit and pipefail
        command = f"set -euo pipefail; {command}; echo after"
    return subprocess.run(["bash", "-c", command], cwd=root, capture_output=True, text=True, timeout=60)


def test_ci_prints_the_list_through_make(root):
    with open(os.path.join(root, ".ci", "run")) as script:
        text = script.read()
    assert re.search(r"^make -s pending$", text, re.M)
    assert "grep -v" not in text


def test_rows_printed_without_comments(tmp_path, root):
    path = tmp_path / "pending"
    path.write_text("# open items\n\nharlo:drc:harlo_a_*   not drawn\n  # indented note\nhvamp:spec:pm   no bench\n")
    result = pending(root, path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["harlo:drc:harlo_a_*   not drawn", "hvamp:spec:pm   no bench"]


@pytest.mark.parametrize("text", ["", "# every item is met\n\n   \n"])
def test_empty_list_survives_errexit(tmp_path, root, text):
    path = tmp_path / "pending"
    path.write_text(text)
    result = pending(root, path, strict=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["none", "after"]


def test_missing_list_fails(tmp_path, root):
    result = pending(root, tmp_path / "absent", strict=True)
    assert result.returncode != 0
    assert "after" not in result.stdout
