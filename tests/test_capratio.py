from pathlib import Path

import pytest

from measure import capratio

CASE = Path(__file__).parent / "cases" / "capratio_units.spice"

# 8.11 um unit: 1.5 fF/um2 * 65.7721 um2 + 0.04 fF/um * 32.44 um = 99.95575 fF
# 8.19 x 8.11 um unit: 99.63135 fF + 1.304 fF = 100.93535 fF
PATH_A_FF = 7 * 99.95575 + 100.93535 + 1.0
PATH_B_FF = 8 * 99.95575 + 1.0
ERROR_PCT = 0.0611382


def variant(tmp_path, text):
    path = tmp_path / "variant.spice"
    path.write_text(text)
    return path


def test_known_paths_and_error():
    print("capratio: hand-written netlist, one path A unit 1% wider")
    capacitance = capratio.path_capacitance(capratio.subcircuit(CASE))
    assert capacitance["a"] * 1e15 == pytest.approx(PATH_A_FF, rel=1e-9)
    assert capacitance["b"] * 1e15 == pytest.approx(PATH_B_FF, rel=1e-9)
    assert capratio.error_pct(capacitance) == pytest.approx(ERROR_PCT, rel=1e-5)


def test_swapped_paths_swap_the_totals(tmp_path):
    print("capratio: the same netlist with paths A and B exchanged")
    text = CASE.read_text()
    swapped = text.replace("tap", "tXX").replace("tbp", "tap").replace("tXX", "tbp")
    swapped = swapped.replace("bap", "bXX").replace("bbp", "bap").replace("bXX", "bbp")
    capacitance = capratio.path_capacitance(capratio.subcircuit(variant(tmp_path, swapped)))
    assert capacitance["b"] * 1e15 == pytest.approx(PATH_A_FF, rel=1e-9)
    assert capacitance["a"] * 1e15 == pytest.approx(PATH_B_FF, rel=1e-9)


def test_unit_wired_into_the_other_path_fails(tmp_path):
    print("capratio: a path B bottom plate under a path A top plate")
    text = CASE.read_text().replace("Xbp3 tbp bbp3", "Xbp3 tap bbp3")
    with pytest.raises(capratio.NetlistError, match="path B, p side, has 3"):
        capratio.path_capacitance(capratio.subcircuit(variant(tmp_path, text)))


def test_main_prints_the_figure(capsys):
    capratio.main([str(CASE)])
    out = capsys.readouterr().out
    assert out.startswith("error_pct = ")
    assert float(out.split("=")[1]) == pytest.approx(ERROR_PCT, rel=1e-5)


def test_missing_or_garbled_netlist_fails(tmp_path, monkeypatch):
    print("capratio: missing, empty and garbled netlists")
    with pytest.raises(capratio.NetlistError):
        capratio.subcircuit(tmp_path / "none.spice")
    with pytest.raises(capratio.NetlistError):
        capratio.subcircuit(variant(tmp_path, "* nothing here\n.subckt other a b\nR1 a b 1k\n.ends\n"))
    with pytest.raises(capratio.NetlistError):
        capratio.subcircuit(variant(tmp_path, CASE.read_text().replace(".ends integrator1", "")))
    text = CASE.read_text()
    for garbled in (text.replace("Xap2 tap bap2 cap_cmim w=8.11u l=8.11u", "Xap2 tap bap2 cap_cmim w=8.11u"),
                    text.replace("Cw0 tap bap0 1e-15", "Cw0 tap bap0 one"),
                    text.replace("Cw1 bbp0 tbp 1f", "Cw1 bbp0 tbp"),
                    text.replace("Xan1 tan ban1 cap_cmim w=8.11u l=8.11u", "")):
        with pytest.raises(capratio.NetlistError):
            capratio.path_capacitance(capratio.subcircuit(variant(tmp_path, garbled)))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(capratio.NetlistError):
        capratio.main([])
