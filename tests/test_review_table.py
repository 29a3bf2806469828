import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("review_table", ROOT / "doc" / "review_table.py")
review_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(review_table)


def test_committed_table_is_the_generated_one():
    assert (ROOT / "doc" / "design_review.rst").read_text() == review_table.text(), \
        "doc/design_review.rst is stale: run python3 doc/review_table.py"


def test_table_fits_a_terminal_of_120_columns():
    lines = (ROOT / "doc" / "design_review.rst").read_text().splitlines()
    assert max(len(line) for line in lines) <= 120


def test_every_finding_of_the_reviews_has_a_row():
    ids = [finding[0] for finding in review_table.FINDINGS]
    wanted = ([f"R{n}" for n in range(1, 15)] + [f"L{n}" for n in range(1, 6)] + ["V1"]
              + [f"T{n}" for n in range(1, 6)] + ["S1", "S2"] + [f"U{n}" for n in range(1, 7)])
    assert ids == wanted


def test_every_reference_exists():
    assert review_table.missing_references() == []


@pytest.fixture
def copy(tmp_path):
    for name in ("signoff", "tests", "doc"):
        shutil.copytree(ROOT / name, tmp_path / name)
    return tmp_path


def test_a_missing_pending_row_is_named(copy):
    pending = copy / "signoff" / "pending"
    pending.write_text("".join(line for line in pending.read_text().splitlines(keepends=True)
                               if not line.startswith("plan:review:T4 ")))
    assert review_table.missing_references(copy) == ["pending plan:review:T4"]


def test_a_missing_test_function_is_named(copy):
    tests = copy / "tests" / "test_proofs.py"
    tests.write_text(tests.read_text().replace("def test_chosen_design_is_flat(", "def test_renamed("))
    assert review_table.missing_references(copy) == ["tests/test_proofs.py::test_chosen_design_is_flat"]


def test_a_missing_fault_and_row_are_named(copy):
    config = copy / "signoff" / "keel_iref.toml"
    config.write_text(config.read_text().replace('name = "vcp_diode_open"', 'name = "renamed"')
                      .replace('name = "line_guard"', 'name = "renamed_row"'))
    assert sorted(review_table.missing_references(copy)) == ["fault vcp_diode_open", "row line_guard"]


def test_a_missing_test_file_is_named(copy):
    (copy / "tests" / "test_settle.py").unlink()
    missing = review_table.missing_references(copy)
    assert "tests/test_settle.py::test_case_gives_its_hand_value" in missing


def test_a_word_wider_than_its_column_is_refused():
    with pytest.raises(ValueError, match="does not fit"):
        review_table.grid([["x" * 20]], (("Id", 10),))
