import numpy as np
import pytest

import stability_bench
from records import RecordError

LOOP = """* loop
vpd pd_hv 0 0
vpdb pd_hv_b 0 {vdd}
xbias avdd 0 pd_hv pd_hv_b vbp vcp vcn vbn bias_ok bias
.control
op
ac dec 40 1e3 2e9
.endc
"""


def test_wake_loop_releases_pd_and_runs_a_transient():
    text = stability_bench.wake_loop(LOOP)
    assert "vpd pd_hv 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)" in text
    assert "vpdb pd_hv_b 0 pwl(0 0 1u 0 1.01u {vdd})" in text
    assert "tran 1u 30u" in text and "wrdata wake.txt all" in text
    assert "ac dec" not in text and text.count(".control") == 1
    assert "xbias avdd 0 pd_hv" in text


@pytest.mark.parametrize("loop", [LOOP.replace("vpd pd_hv 0 0\n", ""), LOOP + "vpd pd_hv 0 0\n",
                                  LOOP.replace(".endc\n", "")])
def test_wake_loop_fails_on_a_loop_it_does_not_know(loop):
    with pytest.raises(RecordError):
        stability_bench.wake_loop(loop)


def test_nodesets_take_the_last_sample_of_circuit_nodes():
    record = {
        "time": np.array([0.0, 1e-6, 2e-6]),
        "vbn": np.array([0.0, 0.5, 0.84]),
        "xbias.vbn_core": np.array([0.0, 0.9, 0.8431]),
        "vavdd#branch": np.array([0.0, -1e-4, -1e-4]),
        "n.xbias.x1.nsg13_hv_pmos#BI": np.array([0.0, 1.0, 2.0]),
    }
    text = stability_bench.nodesets(record)
    assert text.startswith(".nodeset")
    assert "v(vbn)=0.84" in text and "v(xbias.vbn_core)=0.8431" in text
    assert "branch" not in text and "nsg13" not in text


def test_long_nodesets_are_continued():
    record = {"time": np.array([0.0, 1.0])}
    record.update({f"node{index}": np.array([0.0, index / 10]) for index in range(60)})
    lines = stability_bench.nodesets(record).splitlines()
    assert len(lines) > 1 and all(line.startswith("+") for line in lines[1:])
    assert sum(line.count("v(") for line in lines) == 60


def test_a_record_without_nodes_fails():
    with pytest.raises(RecordError):
        stability_bench.nodesets({"time": np.array([0.0, 1.0])})
