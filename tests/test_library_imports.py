import ast
import os

import pytest


def block_imports(text, path="<text>"):
    """(line, module) of every import statement in text that names the blocks package."""
    found = []
    for node in ast.walk(ast.parse(text, path)):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            names = [node.module or ""]
        else:
            continue
        found += [(node.lineno, name) for name in names if name == "blocks" or name.startswith("blocks.")]
    return found


def library_files(root):
    for folder, _, files in os.walk(os.path.join(root, "harlo")):
        for name in sorted(files):
            if name.endswith(".py"):
                yield os.path.join(folder, name)


def test_library_imports_no_block(root):
    files = list(library_files(root))
    assert len(files) > 30
    found = {}
    for path in files:
        with open(path) as source:
            hits = block_imports(source.read(), path)
        if hits:
            found[os.path.relpath(path, root)] = hits
    assert found == {}


def test_relative_imports_stay_inside_the_library(root):
    # a relative import from harlo/ can reach no higher than the harlo package
    for path in library_files(root):
        depth = os.path.relpath(path, os.path.join(root, "harlo")).count(os.sep)
        with open(path) as source:
            tree = ast.parse(source.read(), path)
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom) and node.level:
                assert node.level <= depth + 1, f"{path}:{node.lineno} imports above harlo"


@pytest.mark.parametrize("text, expected", [
    ("import blocks\n", [(1, "blocks")]),
    ("import os\nimport blocks.hvamp.sizing as hvamp\n", [(2, "blocks.hvamp.sizing")]),
    ("from blocks.hvamp import sizing\n", [(1, "blocks.hvamp")]),
    ("def f():\n    from blocks.hvamp.figures import dc\n", [(2, "blocks.hvamp.figures")]),
    ("import blockscale\nfrom harlo import netlist\nfrom . import blocks\n", []),
])
def test_block_imports_found(text, expected):
    assert block_imports(text) == expected


def test_garbled_source_fails():
    with pytest.raises(SyntaxError):
        block_imports("from blocks import (\n")
