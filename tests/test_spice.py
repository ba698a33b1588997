import pytest

from okeba.spice import SpiceError, statements


def test_statements_join_and_stop(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("* title\nR1 a b 1k ; load\n+ tc1=0\n\n* comment\n.nodeset v(a)=1\n"
                    ".control\nop\n.endc\n.end\n")
    assert [line.split() for line in statements(path)] == [["R1", "a", "b", "1k", "tc1=0"],
                                                            [".nodeset", "v(a)=1"]]
    path.write_text("R0 title line\nR1 a b 1k\n")
    assert statements(path, title=True) == ["R1 a b 1k"]


def test_statements_refuse_a_leading_continuation(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("* title\n+ w=1u\nR1 a b 1k\n")
    with pytest.raises(SpiceError, match=":2: continuation"):
        statements(path)
