from pathlib import Path

import pytest

from kowda import merge

CASES = Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = fields
    return found


def params(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def test_fingers_become_one_device():
    text, fingers, groups = merge.merge((CASES / "merge_fingers.spice").read_text())
    assert (fingers, groups) == (6, 3)
    merged = devices(text)["XA_G_B"]
    # A carries 0.8 um2 of junction and B 1.2, so A is the drain
    assert merged[1:6] == ["A", "G", "B", "VSS", "sky130_fd_pr__nfet_01v8"]
    values = params(merged)
    assert float(values["w"]) == pytest.approx(4)
    assert values["nf"] == "4"
    assert float(values["l"]) == pytest.approx(0.15)
    assert float(values["ad"]) == pytest.approx(0.8)
    assert float(values["as"]) == pytest.approx(1.2)
    assert float(values["pd"]) == pytest.approx(8.8)
    assert float(values["ps"]) == pytest.approx(10.4)
    for name in ("X0", "X1", "X2", "X3"):
        assert name not in devices(text)


def test_other_length_or_model_stays_apart():
    found = devices(merge.merge((CASES / "merge_fingers.spice").read_text())[0])
    assert params(found["XA_G_B_2"])["l"] == "0.3"
    assert params(found["XA_G_B_2"])["nf"] == "1"
    assert found["XA_G_B_3"][5] == "sky130_fd_pr__nfet_01v8_lvt"


def test_passives_are_kept():
    text = merge.merge((CASES / "merge_fingers.spice").read_text())[0]
    assert "X6 A VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text
    assert "X7 A B VSS sky130_fd_pr__res_high_po_0p69 l=20" in text
    assert "C0 A VSS 1.5e-15" in text
    assert "C1 G B 2e-16" in text
    assert ".subckt core A B G VSS" in text


def test_garbled_parameter_fails():
    with pytest.raises(merge.MergeError, match="not a key=value"):
        merge.merge((CASES / "merge_garbled.spice").read_text())


def test_missing_ends_fails():
    text = (CASES / "merge_fingers.spice").read_text().replace(".ends core", "")
    with pytest.raises(merge.MergeError, match="no .ends"):
        merge.merge(text)


def test_missing_input_fails(tmp_path, capsys):
    assert merge.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_netlist_without_mosfets_fails(tmp_path):
    source = tmp_path / "passive.spice"
    source.write_text(".subckt core A VSS\nC0 A VSS 1e-15\n.ends core\n")
    assert merge.main([str(source), str(tmp_path / "out.spice")]) == 1
