import pytest

import noise_bench
import spicerun
from records import RecordError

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
