# Package structure

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGES = ("benches", "characterize", "layout", "study")
# packages that each package may import
ALLOWED = {"benches": {"benches", "characterize"}, "characterize": {"benches", "characterize"},
           "layout": {"layout"}, "study": {"benches", "study"}}


def imported_packages(tree):
    """The project's packages that a module imports."""
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found |= {alias.name.split(".")[0] for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            found.add(node.module.split(".")[0])
    return found & set(PACKAGES)


def edits_path(tree):
    """Whether a module calls insert or append on sys.path."""
    return any(isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute)
               and node.func.attr in ("insert", "append") and ast.unparse(node.func.value) == "sys.path"
               for node in ast.walk(tree))


@pytest.mark.parametrize("package", PACKAGES)
def test_imports_follow_the_structure(package):
    for path in sorted((ROOT / package).glob("*.py")):
        found = imported_packages(ast.parse(path.read_text()))
        print(f"{path.relative_to(ROOT)}: imports {', '.join(sorted(found)) or 'no project package'}")
        assert found <= ALLOWED[package], f"{path.name} imports {', '.join(sorted(found - ALLOWED[package]))}"


def test_no_module_edits_sys_path():
    # The drawing helper puts the kit's PCell folder under PDK_ROOT on the path, so that the kit's PCells load.
    kit_path = ROOT / "layout" / "draw.py"
    for path in sorted([*ROOT.glob("*/*.py"), *ROOT.glob("tests/*.py")]):
        if path.parts[len(ROOT.parts)] == "build" or path == kit_path:
            continue
        assert not edits_path(ast.parse(path.read_text())), f"{path.relative_to(ROOT)} edits sys.path"


def test_checks_catch_a_wrong_import_and_a_path_edit():
    tree = ast.parse("import sys\nfrom layout import draw\nsys.path.insert(0, 'benches')\n")
    assert imported_packages(tree) == {"layout"}
    assert edits_path(tree)
    assert not edits_path(ast.parse("import sys\npaths = list(sys.path)\n"))
