import pytest

from simstep import acbench
from simstep.kit import ROOT

LADDER = ROOT / "tests" / "cases" / "ac" / "ladder.spice"


def test_body_is_the_ac_deck_below_its_title():
    lines = acbench.AC_DECK.read_text().splitlines()
    assert acbench.ac_body() == lines[1:]


@pytest.mark.parametrize("text, match", [
    ("Vport1 rfin 0 dc 0\n.control\n.endc\n.end\n", "no title line"),
    ("* title\nVport1 rfin 0 dc 0\n.end\n", "no title line, .control or .end"),
    ("* title\n.control\n.endc\n", "no title line, .control or .end"),
    ("", "no title line"),
])
def test_garbled_ac_deck_fails(tmp_path, text, match):
    path = tmp_path / "ac.sp"
    path.write_text(text)
    with pytest.raises(acbench.BenchError, match=match):
        acbench.ac_body(path)


def test_missing_ac_deck_fails(tmp_path):
    with pytest.raises(acbench.BenchError, match="No such file"):
        acbench.ac_body(tmp_path / "none.sp")


def test_deck_order_and_title():
    text = acbench.deck("a title", [".temp 27"], "/x/att5.spice", [".nodeset v(xdut.a)=0"], body=["Xdut", ".end"])
    assert text == "* a title\n.temp 27\n.include /x/att5.spice\n.nodeset v(xdut.a)=0\nXdut\n.end\n"
    with pytest.raises(acbench.BenchError, match="one line"):
        acbench.deck("two\nlines", [], "/x/att5.spice")


def test_measure_reads_the_ladder_by_the_post_script(tmp_path):
    figures = dict(acbench.measure(acbench.deck("ladder", [".temp 27", ".param vdd=1.8"], LADDER), tmp_path))
    assert float(figures["range_db"]) == pytest.approx(15.5, abs=1e-4)
    assert float(figures["ref_il_db"]) == pytest.approx(1.5, abs=1e-4)
    assert int(figures["monotonic_states"]) == 32


def test_measure_of_a_failing_deck_fails(tmp_path):
    with pytest.raises(acbench.BenchError):
        acbench.measure(acbench.deck("no netlist", [], tmp_path / "none.spice"), tmp_path)


def test_printed_figures_and_errors(capsys):
    assert acbench.printed("bench", lambda: [("range_db", "15.5"), ("ref_il_db", "1.5")]) == 0
    assert capsys.readouterr().out == "range_db = 15.5\nref_il_db = 1.5\n"

    def broken():
        raise acbench.BenchError("no figures")

    assert acbench.printed("bench", broken) == 1
    said = capsys.readouterr()
    assert said.out == "" and said.err == "bench: no figures\n"

    def crashed():
        raise KeyError("line\ntwo")

    assert acbench.printed("bench", crashed) == 1
    said = capsys.readouterr()
    assert said.out == "" and said.err.count("\n") == 1 and said.err.startswith("bench: KeyError")


def test_environment_names_what_is_missing(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "")
    with pytest.raises(acbench.BenchError, match="SIGNOFF_NETLIST, SIGNOFF_VDD not set"):
        acbench.environment("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    assert acbench.environment("SIGNOFF_DIR") == ["/tmp"]
