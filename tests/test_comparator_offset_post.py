import shutil
from pathlib import Path

import pytest

from benches import comparator_offset_post
from benches.comparator_post import RecordError

CASE = Path(__file__).resolve().parent / "cases" / "comparator_offset" / "decisions.txt"


def test_known_offsets_and_brackets(tmp_path):
    shutil.copy(CASE, tmp_path / "decisions.txt")
    figures = dict(comparator_offset_post.figures(str(tmp_path)))
    assert figures["offset_unit_na"] == pytest.approx(97.65625)
    assert figures["bracket_unit_na"] == pytest.approx(7.8125)
    assert figures["offset_group_na"] == pytest.approx(-703.125)
    assert figures["bracket_group_na"] == pytest.approx(31.25)


def test_a_bracket_narrows_with_a_decision_inside_it(tmp_path):
    text = CASE.read_text() + "search 1 1 9.8e-08 1.2e-08 8.6e-08 0 0.0001 0 1\n"
    (tmp_path / "decisions.txt").write_text(text)
    figures = dict(comparator_offset_post.figures(str(tmp_path)))
    assert figures["bracket_unit_na"] == pytest.approx(3.5625)
    assert figures["offset_unit_na"] == pytest.approx(99.78125)


def test_a_search_that_never_flips_fails(tmp_path):
    lines = CASE.read_text().splitlines()
    kept = [line for line in lines if not (line.startswith(("search 8", "check 8")) and line.split()[8] == "1")]
    (tmp_path / "decisions.txt").write_text("\n".join(kept) + "\n")
    with pytest.raises(RecordError):
        comparator_offset_post.figures(str(tmp_path))


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        comparator_offset_post.figures(str(tmp_path))
    assert comparator_offset_post.main(["post", str(tmp_path)]) == 2


def test_a_search_that_is_not_monotonic_fails(tmp_path):
    lines = CASE.read_text().splitlines()
    changed = [line.replace("search 8 1 -1e-06 -3.1e-07 0 6.9e-07 0.0001 0", "search 8 1 -1e-06 -3.1e-07 0 6.9e-07 1.8 1")
               for line in lines]
    assert changed != lines
    (tmp_path / "decisions.txt").write_text("\n".join(changed) + "\n")
    with pytest.raises(RecordError, match="not monotonic"):
        comparator_offset_post.figures(str(tmp_path))


def test_an_unknown_kind_fails(tmp_path):
    text = CASE.read_text().replace("search 1 1 0 ", "probe 1 1 0 ", 1)
    (tmp_path / "decisions.txt").write_text(text)
    with pytest.raises(RecordError, match="unknown kind"):
        comparator_offset_post.figures(str(tmp_path))
