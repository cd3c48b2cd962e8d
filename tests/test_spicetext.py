import pytest

from simstep import spicetext


class Refused(Exception):
    pass


def test_continuation_lines_join_the_line_they_continue():
    found = spicetext.logical_lines("R1 a\n+ b 1\n* note\nR2 b c 2\n", Refused)
    assert found == [(1, "R1 a  b 1"), (3, "* note"), (4, "R2 b c 2")]


def test_a_leading_continuation_line_fails():
    with pytest.raises(Refused, match="line 1 is a continuation line"):
        spicetext.logical_lines("+ b 1\n", Refused)


@pytest.mark.parametrize("line, said", [("R1 a b", "2 fields"), ("R1 a b one", "'one'"), ("R1 a b -1", "-1"),
                                        ("R1 a b inf", "inf")])
def test_a_garbled_two_terminal_line_fails(line, said):
    with pytest.raises(Refused, match=said):
        spicetext.two_terminal(line.split(), "line 1", Refused)


def test_a_two_terminal_line_just_at_zero_passes():
    assert spicetext.two_terminal("R1 a b 0".split(), "line 1", Refused) == ("a", "b", 0.0)


def test_find_joins_in_either_order():
    parent = {}
    for first, second in (("a", "b"), ("c", "b"), ("d", "e")):
        parent[spicetext.find(parent, first)] = spicetext.find(parent, second)
    assert spicetext.find(parent, "a") == spicetext.find(parent, "c")
    assert spicetext.find(parent, "a") != spicetext.find(parent, "d")
