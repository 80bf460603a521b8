from pathlib import Path

import pytest

import noise_bench
import spicerun
from records import RecordError

CASES = Path(__file__).resolve().parent / "cases"

CDS = """* stage
.subckt cds a b
xota a b out ota
xcap a b cap_cmim w=1u l=1u
.ends cds
.subckt other a
xota a ota
.ends other
"""


def test_cut_instance_changes_only_the_parent():
    text = spicerun.cut_instance(CDS, "cds", "xota", "ota_cut")
    assert "xota a b out ota_cut" in text
    assert "xota a ota\n" in text


@pytest.mark.parametrize("parent, instance", [("cds", "xmissing"), ("absent", "xota")])
def test_cut_instance_fails_when_not_found(parent, instance):
    with pytest.raises(RecordError):
        spicerun.cut_instance(CDS, parent, instance, "ota_cut")


def test_run_reads_figures_and_fails_on_errors(tmp_path):
    good = "* figures\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = v(a)*2\necho \"double_v = $&x\"\n.endc\n.end\n"
    assert spicerun.run(good, tmp_path, "good") == {"double_v": 2.0}
    bad = "* broken\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = v(nonexistent)\n.endc\n.end\n"
    with pytest.raises(RecordError):
        spicerun.run(bad, tmp_path, "bad")


def test_environment_needs_the_tool(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RecordError):
        spicerun.environment()


def test_follower_takes_the_pixel_devices():
    pixel = "* p\n.subckt pixel pd col tx rst sel vdd_pix vss\nxsf vdd_pix fd src vss sg13_hv_nmos w=12u l=0.45u $ x\nxsel col sel src vss sg13_hv_nmos w=1u l=0.45u\n.ends pixel\n"
    text = noise_bench.follower(pixel)
    assert "xsf avdd fd src 0 sg13_hv_nmos w=12u l=0.45u" in text
    assert "xsel col_pix sel src 0 sg13_hv_nmos w=1u l=0.45u" in text
    with pytest.raises(RecordError):
        noise_bench.follower(pixel.replace("xsel", "xother"))


def test_capacitances_from_the_probe_currents():
    # 1 MHz probe: Cs 1 pF, Cf 250 fF, summing node 1.4 pF in all, so Cp is 150 fF
    cs, cf, cp = noise_bench.capacitances(spicerun.read_figures(CASES / "capacitance.log"))
    assert cs == pytest.approx(1e-12, rel=1e-3)
    assert cf == pytest.approx(0.25e-12, rel=1e-3)
    assert cp == pytest.approx(0.15e-12, rel=1e-2)


@pytest.mark.parametrize("text", [
    "i_sum_imag = -8.796459e-06\ni_amp_imag = 1.570796e-06\n",
    "i_sum_imag = -8.796459e-06\ni_amp_imag = x\ni_col_imag = 6.283185e-06\n",
    "i_sum_imag = -6.283185e-06\ni_amp_imag = 1.570796e-06\ni_col_imag = 6.283185e-06\n",
])
def test_bad_capacitance_records_fail(tmp_path, text):
    path = tmp_path / "capacitance.log"
    path.write_text(text)
    with pytest.raises(RecordError):
        noise_bench.capacitances(spicerun.read_figures(path))
    with pytest.raises(RecordError):
        noise_bench.capacitances(spicerun.read_figures(tmp_path / "absent.log"))
