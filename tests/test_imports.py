from pathlib import Path

import pytest

from hadpix.checks.imports import ImportCheckError, circles, import_graph, main

LIBRARY = Path(__file__).resolve().parents[1] / "src" / "hadpix"


def plant(root: Path, files: dict[str, str]) -> Path:
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def test_library_has_no_import_circle():
    assert circles(import_graph(LIBRARY)) == []


@pytest.mark.parametrize("package, expected", [
    ("deferred", [["deferred.alpha", "deferred.beta"]]),
    ("relative", [["relative.first", "relative.second", "relative.third"]]),
    ("through_init", [["through_init", "through_init.core"]]),
    ("clean", []),
])
def test_planted_circle_is_found(cases, package, expected):
    assert circles(import_graph(cases / "import_circle" / package)) == expected


def test_parent_package_is_an_edge_but_own_package_is_not(cases):
    graph = import_graph(cases / "import_circle" / "clean")
    assert graph["clean.board"] == {"clean.parts", "clean.parts.wire", "clean.units"}
    assert graph["clean.parts"] == {"clean.parts.wire"}
    assert graph["clean"] == {"clean.board"}


def test_two_circles_are_reported_in_either_input_order():
    forward = {"a": {"b"}, "b": {"a"}, "c": {"d"}, "d": {"c"}, "e": {"a", "c"}}
    backward = dict(reversed(list(forward.items())))
    assert circles(forward) == circles(backward) == [["a", "b"], ["c", "d"]]


def test_module_that_imports_itself_is_a_circle():
    assert circles({"a": {"a"}, "b": {"a"}}) == [["a"]]


def test_outside_imports_make_no_edge(tmp_path):
    root = plant(tmp_path / "pkg", {
        "__init__.py": "",
        "mod.py": "import os\nimport klayout.db as db\nfrom os import path\n",
    })
    assert import_graph(root) == {"pkg": set(), "pkg.mod": set()}


def test_missing_root_fails(tmp_path):
    with pytest.raises(ImportCheckError, match="does not exist"):
        import_graph(tmp_path / "missing")


def test_folder_without_python_fails(tmp_path):
    with pytest.raises(ImportCheckError, match="no .py file"):
        import_graph(tmp_path)


def test_syntax_error_names_file_and_line(tmp_path):
    root = plant(tmp_path / "pkg", {"__init__.py": "", "broken.py": "import os\ndef f(:\n"})
    with pytest.raises(ImportCheckError, match=r"broken\.py:2: syntax error"):
        import_graph(root)


def test_relative_import_above_root_fails(tmp_path):
    root = plant(tmp_path / "pkg", {"__init__.py": "", "mod.py": "\nfrom .. import other\n"})
    with pytest.raises(ImportCheckError, match=r"mod\.py:2: relative import goes above the root package pkg"):
        import_graph(root)


def test_command_line_exit_codes(cases, tmp_path, capsys):
    assert main([str(tmp_path / "missing")]) == 2
    assert "imports:" in capsys.readouterr().err

    assert main([str(cases / "import_circle" / "deferred")]) == 1
    assert capsys.readouterr().out == "import circle: deferred.alpha -> deferred.beta\n"

    assert main([str(cases / "import_circle" / "clean")]) == 0
    assert capsys.readouterr().out == "imports: 5 modules, no circle\n"
