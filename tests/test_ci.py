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


def make_in(folder, *targets):
    return subprocess.run(["make", "-s", f"PY={folder / 'fakepy'}", *targets], cwd=folder, capture_output=True,
                          text=True, timeout=60)


@pytest.fixture
def build_copy(tmp_path, root):
    """A copy of the Makefile over a stand-in library, whose build only counts its runs in builds.log."""
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    shutil.copy(os.path.join(root, "Makefile"), tmp_path / "Makefile")
    (tmp_path / "requirements.txt").write_text("")
    (tmp_path / "harlo").mkdir()
    (tmp_path / "harlo" / "cell.py").write_text("")
    fake = tmp_path / "fakepy"
    fake.write_text('#!/bin/sh\n[ "$2" = harlo.build ] || exit 3\nmkdir -p build\necho built >> builds.log\n'
                    'echo "cell laygo2" > build/backend.txt\n')
    fake.chmod(0o755)
    (tmp_path / ".venv").mkdir()
    os.utime(tmp_path / "requirements.txt", (1, 1))
    (tmp_path / ".venv" / ".done").write_text("")
    os.utime(tmp_path / "harlo" / "cell.py", (2, 2))
    return tmp_path


def test_ci_builds_the_cells_once(build_copy):
    # .ci/run calls make and then make test, which reaches gds again
    first = make_in(build_copy)
    assert first.returncode == 0, first.stderr
    again = make_in(build_copy, "gds")
    assert again.returncode == 0, again.stderr
    assert (build_copy / "builds.log").read_text().splitlines() == ["built"]


def test_changed_library_source_rebuilds(build_copy):
    assert make_in(build_copy).returncode == 0
    later = os.stat(build_copy / "build" / "backend.txt").st_mtime + 10
    os.utime(build_copy / "harlo" / "cell.py", (later, later))
    assert make_in(build_copy, "gds").returncode == 0
    assert (build_copy / "builds.log").read_text().splitlines() == ["built", "built"]


def test_failed_build_is_redone(build_copy):
    (build_copy / "fakepy").write_text("#!/bin/sh\necho built >> builds.log\nexit 1\n")
    assert make_in(build_copy).returncode != 0
    assert make_in(build_copy, "gds").returncode != 0
    assert (build_copy / "builds.log").read_text().splitlines() == ["built", "built"]
