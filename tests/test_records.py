import numpy as np
import pytest

from records import RecordError, at, crossings, load, mean, settled_after
from waveforms import write

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_load_reads_columns(tmp_path):
    path = tmp_path / "r.txt"
    write(path, {"time": np.array([0.0, 1.0, 2.0]), "a": np.array([1.0, 2.0, 3.0])})
    record = load(path, ("a",))
    assert list(record["a"]) == [1.0, 2.0, 3.0]


@pytest.mark.parametrize("name", ["garbled.txt", "ragged.txt", "no_time.txt", "nan.txt", "backwards.txt", "short.txt"])
def test_bad_records_fail(name):
    with pytest.raises(RecordError):
        load(CASES / name)


def test_missing_record_and_column(tmp_path):
    with pytest.raises(RecordError):
        load(tmp_path / "absent.txt")
    path = tmp_path / "r.txt"
    write(path, {"time": np.array([0.0, 1.0, 2.0]), "a": np.array([1.0, 2.0, 3.0])})
    with pytest.raises(RecordError):
        load(path, ("a", "b"))


def test_crossings_direction_and_time():
    time = np.linspace(0, 1, 1001)
    value = np.sin(2 * np.pi * time)
    assert crossings(time, value, 0.5, rising=True) == pytest.approx([1 / 12], abs=1e-4)
    assert crossings(time, value, 0.5, rising=False) == pytest.approx([5 / 12], abs=1e-4)


def test_mean_and_at():
    time = np.linspace(0, 2, 201)
    assert mean(time, time, 0.5, 1.5) == pytest.approx(1.0)
    assert at(time, 3 * time, 0.25) == pytest.approx(0.75)
    with pytest.raises(RecordError):
        at(time, time, 3.0)


def test_settled_after_exponential():
    tau = 1e-7
    time = np.linspace(0, 2e-6, 20001)
    value = 1 - np.exp(-time / tau)
    assert settled_after(time, value, 0.0, 1.0, 0.01) == pytest.approx(tau * np.log(100), rel=1e-3)
    assert settled_after(time, -value, 0.0, -1.0, 0.01) == pytest.approx(tau * np.log(100), rel=1e-3)
    assert settled_after(time, value, 0.0, 2.0, 0.01) is None
