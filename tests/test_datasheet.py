import shutil
import struct
import sys
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from record import Record  # noqa: E402
from records import RecordError  # noqa: E402

CASES = Path(__file__).parent / "cases"
SOURCES = ("spice/column.sp", "spice/pixel.sp", "spice/sc_array.sp", "spice/ota.sp", "benches/cycle.sp",
           "benches/harness.sp", "benches/column_line.sp", "benches/pd.sp", "rtl/sequencer.sv", "measure/rows.py",
           "measure/settle.py", "measure/pd.py", "measure/wake.py", "measure/noise_bench.py", "model/converter.py")
LABEL = "CI run of commit 0123456, 2026-12-24, .ci/run on a clean clone"


@pytest.fixture
def design(tmp_path):
    tree = tmp_path / "tree"
    for name in SOURCES:
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tree / name)
    (tree / "signoff").mkdir()
    shutil.copy(CASES / "datasheet_limits.toml", tree / "signoff" / "crucds.limits.toml")
    config = "".join((CASES / name).read_text() for name in ("datasheet_config.toml", "gain_config.toml",
                                                             "converter_config.toml"))
    (tree / "signoff" / "crucds.toml").write_text(config)
    return datasheet.Design(datasheet.Sources(tree))


@pytest.fixture
def model():
    return datasheet.Model(CASES / "datasheet_model.csv")


def table_lines(record_folder, model, design):
    return datasheet.results_table(Record(record_folder), model, design)


def test_results_table_rows(record_folder, model, design):
    lines = table_lines(record_folder, model, design)
    assert lines[0] == "| Row | Limit | Schematic [1] | Extracted OTA and bias [2] | Model [3] | Status |"
    expected = [
        "| settling | at most 0.1 % of the step | 0.0048 (fast_hot) | 0.005 (fast_hot) | not run | met |",
        "| wake | at most 2 us | not run | 1.02 (slow_hot) | 0.97 (slow_hot) | met |",
        "| wake_stretch | at most 1 us | not run | 1.02 (slow_hot) | 0.97 (slow_hot) | missed (stretch, gates nothing) |",
        "| powerdown_current | at most 300 nA | not run | 12.6 (fast_hot) | not run | met |",
        "| active_current | at most 160 uA | not run | 123.7 (tt) | not run | met |",
        "| noise | at most 500 uV rms | 323.6 (slow_hot) | 312.6 (slow_hot) | 300 (slow_hot) | met |",
        "| offset | at most 1.5 mV | not run | 0.74 (tt, sigma of 30 samples) | not run | met |",
        "| inl | at most 0.2 % of full scale | not run | 0.074 (fast_hot) | 0.05 (fast_hot) | met |",
        "| stability_autozero | at least 60 deg | not run | 65.7 (fast_hot) | not run | met |",
        "| model_agreement | at most 3 mV | not run | not run | 2.1 (slow_hot) | open: the Python model and its command bench are not built yet |",
        "| sequencer_bench | at most 0 | not run | 0 (tt) | not run | met |",
        "| wake_fast_cold (own row) | at most 2 us | not run | 1.011 (fast_hot temp=-40) | not run | met |",
        "| lag (own row) | at most 0.16 mV | not run | 0.009 (slow_hot) | not run | met |",
        "| supply_step (own row) | at most 1 mV | not run | 0.24 (slow_hot) | not run | met |",
        "| pixel_supply_step (own row) | at most 20 mV | not run | 87.2 (tt) | not run | missed (stretch, gates nothing) |",
        "| settling_gain8 (own row) | at most 0.1 % of the step | not run | 0.02 (slow_hot gain=8) | not run | met |",
        "| settling_gain16 (own row) | at most 0.1 % of the step | not run | 0.08 (slow_hot gain=16) | not run | met |",
        "| function_gain8 (own row) | at most 1 % of 1.6 V | not run | 0.45 (tt gain=8) | not run | met |",
        "| function_gain16 (own row) | at most 1 % of 1.6 V | not run | 0.64 (tt gain=16) | not run | met |",
        "| offset_gain16 (own row) | at most 6 mV | not run | 4.4 (tt gain=16, sigma of 30 samples) | not run | met |",
        "| active_current_gain16 (own row) | at most 160 uA | not run | 124.5 (tt gain=16) | not run | met |",
        "| comparator_noise (own row) | at most 0.5 mV rms | not run | 0.366 (slow_hot) | not run | met |",
    ]
    assert lines[2:] == expected


def reverse_rows(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + lines[:1:-1]) + "\n")


def test_worst_does_not_depend_on_the_order(record_folder, model, design):
    before = table_lines(record_folder, model, design)
    for name in ("values.csv", "schematic.csv"):
        reverse_rows(record_folder / name)
    assert table_lines(record_folder, model, design) == before


@pytest.mark.parametrize("values, larger, expected", [
    ([(1.0, "a"), (2.0, "b")], True, (2.0, "b")),
    ([(2.0, "b"), (1.0, "a")], True, (2.0, "b")),
    ([(1.0, "a"), (2.0, "b")], False, (1.0, "a")),
    ([(2.0, "b"), (1.0, "a")], False, (1.0, "a")),
])
def test_worst_in_both_orders(values, larger, expected):
    assert datasheet.worst(values, larger) == expected


def test_no_worst_of_nothing():
    with pytest.raises(RecordError):
        datasheet.worst([], True)


def test_model_is_not_shown_for_a_row_away_from_its_corners(model, design):
    own = [row for row in design.spec_rows() if row["name"] == "wake_fast_cold"][0]
    assert datasheet.model_values(model, own, design) == []


def test_supply_peak_follows_the_figures(record_folder, model, design):
    text = datasheet.render(Record(record_folder), model, design, "", plots=False)
    assert "The column draws up to 182.4 uA, at fast_hot." in text
    assert "| slow_hot | 138.5 | 2.2 |" in text
    figures = record_folder / "figures.csv"
    figures.write_text(figures.read_text().replace("cycle,slow_hot,idd_ua,138.5", "cycle,slow_hot,idd_ua,190"))
    text = datasheet.render(Record(record_folder), model, design, "", plots=False)
    assert "The column draws up to 190 uA, at slow_hot." in text


def test_render_names_the_runs_and_the_netlists(record_folder, model, design):
    pending = "crucds:spec:model_agreement   not built yet\nwake_stretch   ready comes late\nfault_logic   not planted yet\n"
    text = datasheet.render(Record(record_folder), model, design, pending, plots=True)
    assert text.splitlines()[0].startswith("*Generated by doc/datasheet.py from doc/record (" + LABEL + ")")
    assert ("It simulates the OTA and bias as extracted from their drawn layout and every other block from its "
            "schematic") in text
    assert "on the schematic" not in text.split("## Known limits")[0].replace("from its schematic", "")
    assert "[1] The schematic run of settle and noise as make core runs it, 2026-12-23" in text
    assert "The stability bench (stability_autozero) simulates only the extracted bias and ota." in text
    assert "since the sequencer bench is a zero-delay RTL simulation in Icarus" in text
    assert "| wake_stretch | at most 1 us | 1.02 (slow_hot) | missed (stretch, gates nothing): ready comes late |" in text
    assert "| model_agreement | at most 3 mV | 2.1 (slow_hot) from the model | open:" in text
    assert "- fault_logic: not planted yet" in text
    assert "A longer run of 5 samples at tt" in text and "mean of 1 mV and a sigma of 1.581 mV" in text
    assert "ngspice has no periodic noise analysis" in text
    assert "| model term | Model (uV rms) |" not in text and "| autozero | 230 |" in text
    assert "wake.png" in text and "Wake-up at slow_hot" in text
    assert "least small-signal gain over the output swing is 54.34 dB, at fast_hot (model bench" in text
    assert "The model's wake_us is the time of the ready flag" in text


def test_least_gain_in_both_orders(record_folder, model, design):
    figures = record_folder / "figures.csv"
    lines = figures.read_text().splitlines()
    gains = [line for line in lines if ",ota_gain_min_db," in line]
    others = [line for line in lines if ",ota_gain_min_db," not in line]
    figures.write_text("\n".join(others + gains[::-1]) + "\n")
    text = datasheet.render(Record(record_folder), model, design, "", plots=False)
    assert "least small-signal gain over the output swing is 54.34 dB, at fast_hot" in text


def test_known_limits_list_the_missed_rows(record_folder, model, design):
    # the case's wake_stretch is missed, so the table stands and the all-met sentence does not
    lines = datasheet.section_limits(datasheet.Context(Record(record_folder), model, design, "", plots=False))
    assert "| Row | Limit | Best figure | Status |" in lines
    assert any(line.startswith("| wake_stretch |") for line in lines)
    assert "Every row of the specification and every row of our own is met in the sign-off run." not in lines


def test_wake_figure_is_traced_to_its_part(record_folder):
    text = datasheet.wake_sentence(Record(record_folder), 0.01)
    assert text == ("In the sign-off run ready rises 0.99 to 0.999 us after the release, and at every corner the avdd "
                    "total sets the figure: it enters its 1% band 17 to 21 ns after ready rises and the sequencer "
                    "releases the stage.")
    figures = record_folder / "figures.csv"
    figures.write_text(figures.read_text().replace("wake,fast_hot,t_vbn_us,0.24", "wake,fast_hot,t_vbn_us,1.2"))
    text = datasheet.wake_sentence(Record(record_folder), 0.01)
    assert text == "In the sign-off run ready rises 0.99 to 0.999 us after the release."
    figures.write_text(figures.read_text().replace("wake,tt,t_flag_us,0.99\n", ""))
    with pytest.raises(RecordError):
        datasheet.wake_sentence(Record(record_folder), 0.01)


def test_pins_follow_the_macro(design):
    lines = datasheet.pin_table(design)
    assert "| vout | out | analog | held output, vref plus the gain times the column step | 0.7 to 2.3 V |" in lines
    assert ("| col | in | analog | column line at the CDS input and the sink | step below the reset level of up to "
            "0.4 V (gain 4) or 0.1 V (gain 16) |") in lines
    assert [line.split(" | ")[0] for line in lines if "gain code" in line] == ["| gain_0", "| gain_1"]
    assert "| avdd | supply |  | analog supply of the bias, the CDS stage and the level shifters | 3.0 to 3.6 V |" in lines
    design.ports = design.ports + ["spare"]
    with pytest.raises(RecordError):
        datasheet.pin_table(design)


def test_phase_table_from_the_deck(design):
    lines = datasheet.phase_table(design)
    assert lines[2].startswith("| reset | 0 to 20 |")
    assert lines[4].startswith("| signal | 22 to 24 |")
    assert "hold falls after 900 ns of amplify" in lines[6]


def test_source_numbers():
    assert datasheet.spice_number("600f") == pytest.approx(6e-13)
    assert datasheet.spice_number("1meg") == pytest.approx(1e6)
    assert datasheet.spice_number("50n") == pytest.approx(5e-8)
    assert datasheet.spice_number("0.7") == pytest.approx(0.7)
    with pytest.raises(RecordError):
        datasheet.spice_number("{vdd}")
    line = ".subckt column_line pix cds rows vss\ncpix pix vss 600f\nrline pix cds 600\nccds cds vss 0.6p\n.ends\n"
    assert datasheet.capacitance_sum(line, "column_line") == pytest.approx(1.2e-12)
    device = "xsel col sel src vss sg13_hv_nmos w=1.5u l=0.45u ng=2 $ select\n"
    assert datasheet.device_size(device, "xsel") == (pytest.approx(1.5), 2)
    with pytest.raises(RecordError):
        datasheet.device_size(device, "xsf")


@pytest.mark.parametrize("comment", ["* row phases in cycles: sel 0..80, rst 0-10, az 0-20, tx 22-24, hold 16-40",
                                     "* row phases in cycles: sel 0-80, rst 0-10, az 0-20, tx 22-24",
                                     "* phases: sel 0-80"])
def test_garbled_row_phases_fail(comment):
    with pytest.raises(RecordError):
        datasheet.row_phases(comment)


def test_row_without_status_fails(record_folder, model, design):
    rows = record_folder / "rows.csv"
    rows.write_text("\n".join(line for line in rows.read_text().splitlines() if not line.startswith("inl,")) + "\n")
    with pytest.raises(RecordError):
        table_lines(record_folder, model, design)


@pytest.mark.parametrize("text", ["", "figure,corner,value\nagree_mv,tt,1\n", "figure,corner,value,unit\nagree_mv,tt,x,mV\n",
                                  "figure,corner,value,unit\nagree_mv,tt,1,mV\nagree_mv,tt,2,mV\n",
                                  "figure,corner,value,unit\nagree_mv,tt,nan,mV\n", "figure,corner,value,unit\n"])
def test_garbled_model_figures_fail(tmp_path, text):
    path = tmp_path / "figures.csv"
    path.write_text(text)
    with pytest.raises(RecordError):
        datasheet.Model(path)
    with pytest.raises(RecordError):
        datasheet.Model(tmp_path / "absent.csv")


@pytest.mark.parametrize("name, old, new", [
    ("values.csv", "settling,tt,0.002,", "settling,tt,fast,"),
    ("values.csv", "row,where,value,unit,netlist", "row,where,value,unit"),
    ("run.toml", 'verdict = "OPEN"\n', ""),
    ("figures.csv", "# Written by doc/record.py", "# Typed"),
    ("offsets.csv", "5,3.0\n", ""),
])
def test_garbled_record_fails(record_folder, name, old, new):
    path = record_folder / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(RecordError):
        Record(record_folder)


def test_missing_record_table_fails(record_folder):
    (record_folder / "cells.csv").unlink()
    with pytest.raises(RecordError):
        Record(record_folder)


def test_figure_printed_twice_is_refused(record_folder):
    figures = record_folder / "figures.csv"
    figures.write_text(figures.read_text() + "pd,tt,idd_na,0.2\n")
    with pytest.raises(RecordError):
        Record(record_folder).figure("pd", "tt", "idd_na")


def png(path, label):
    """A one-pixel PNG carrying a Source text."""
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))
    data = b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0))
    if label is not None:
        data += chunk(b"tEXt", b"Source\0" + label.encode("latin-1"))
    data += chunk(b"IDAT", zlib.compress(b"\0\0")) + chunk(b"IEND", b"")
    path.write_bytes(data)


def test_plots_must_come_from_the_recorded_run(tmp_path):
    for name in datasheet.PLOTS:
        png(tmp_path / f"{name}.png", LABEL)
    for name in ("ota", "bias"):
        png(tmp_path / f"{name}.png", None)
    datasheet.check_plots(tmp_path, LABEL)
    png(tmp_path / "noise.png", "CI run of commit 89abcde, 2026-12-20")
    with pytest.raises(RecordError):
        datasheet.check_plots(tmp_path, LABEL)
    (tmp_path / "noise.png").unlink()
    with pytest.raises(RecordError):
        datasheet.check_plots(tmp_path, LABEL)


def test_the_project_sources_parse():
    design = datasheet.Design(datasheet.Sources(ROOT))
    assert design.clock_mhz() == pytest.approx(20)
    assert design.vref == pytest.approx(0.7)
    assert {"vout", "col", "vref", "ready"} <= set(design.ports)
    assert design.corner_names() == ["tt", "slow_hot", "slow_cold", "fast_hot"]
    datasheet.pin_table(design)
    datasheet.phase_table(design)


def test_sources_of_an_unknown_commit_fail():
    with pytest.raises(RecordError):
        datasheet.Sources(ROOT, "0" * 40).text("spice/column.sp")
    with pytest.raises(RecordError):
        datasheet.Sources(ROOT).text("spice/absent.sp")


def context_of(record_folder, model, design):
    return datasheet.Context(Record(record_folder), model, design, "", plots=False)


def test_allowed_supply_noise_known_answer():
    # 0.1 x gain 4 x 300 uV over an output move of 2 mV per mV of supply: 60 uV rms, whatever the sign
    assert datasheet.allowed_supply_noise(4, 300, 2.0) == pytest.approx(60)
    assert datasheet.allowed_supply_noise(4, 300, -2.0) == pytest.approx(60)
    assert datasheet.allowed_supply_noise(4, 300, 0.5) == pytest.approx(240)
    with pytest.raises(RecordError):
        datasheet.allowed_supply_noise(4, 300, 0.0)
    with pytest.raises(RecordError):
        datasheet.allowed_supply_noise(4, 0, 2.0)


def test_rejection_section_figures(record_folder, model, design):
    lines = datasheet.section_rejection(context_of(record_folder, model, design))
    text = "\n".join(lines)
    assert "the worst is 0.009 mV, at slow_hot" in text
    assert "| tt | 0.004 | -0.004 |" in lines
    assert "| tt | 0.21 | 0.01 | 87.2 | 21.5 | -1.744 | 71.7 |" in lines
    assert "| slow_hot | 0.24 | 0.02 | 95.1 | 23.4 | -1.902 | 65.74 |" in lines
    assert "noise on it of at most 65.74 uV rms (slow_hot)" in text
    assert "0.1 x 4 x 312.6 uV at slow_hot" in text
    assert "at most 1 mV for the avdd step at tt and slow_hot" in text


@pytest.mark.parametrize("old, new, lag, allowed", [
    # the case as it stands: the worst lag and the least allowance are both at slow_hot
    (None, None, "0.009 mV, at slow_hot", "65.74 uV rms (slow_hot)"),
    # the other way round: tt lags most and its pixel supply is the more sensitive
    ("inl,tt,lag_mv,0.004", "inl,tt,lag_mv,0.02", "0.02 mV, at tt", "65.74 uV rms (slow_hot)"),
    ("supply_step,tt,pixel_sensitivity,-1.744", "supply_step,tt,pixel_sensitivity,-2.5", "0.009 mV, at slow_hot",
     "50.02 uV rms (tt)"),
])
def test_rejection_worst_in_both_orders(record_folder, model, design, old, new, lag, allowed):
    figures = record_folder / "figures.csv"
    if old:
        assert old in figures.read_text()
        figures.write_text(figures.read_text().replace(old, new))
    for flip in (False, True):
        if flip:
            reverse_rows(figures)
        text = "\n".join(datasheet.section_rejection(context_of(record_folder, model, design)))
        assert f"the worst is {lag}" in text
        assert f"noise on it of at most {allowed}" in text


def drop_figure(record_folder, line):
    figures = record_folder / "figures.csv"
    assert line + "\n" in figures.read_text()
    figures.write_text(figures.read_text().replace(line + "\n", ""))


@pytest.mark.parametrize("line", ["inl,fast_hot,lag_mv,0.002", "supply_step,slow_hot,pixel_sensitivity,-1.902",
                                  "supply_step,tt,avdd_column_mv,0.01", "noise,slow_hot,vn_in_uv,312.6"])
def test_rejection_missing_figure_fails(record_folder, model, design, line):
    drop_figure(record_folder, line)
    with pytest.raises(RecordError):
        datasheet.section_rejection(context_of(record_folder, model, design))


def test_noise_by_source_and_its_dominant_term(record_folder, model, design):
    lines = datasheet.section_noise(context_of(record_folder, model, design))
    text = "\n".join(lines)
    # column 270 uV of 313.7 uV by power sum, and 250 of its 270 from vbn
    assert "At slow_hot the column gives 74.1% of the noise power" in text
    assert "the sink takes from vbn makes 85.73% of that" in text
    assert "| column: the follower and select device, the line and the sink | 270 |" in lines
    assert "| - of which in the held sample, divided by the gain | 69.3 |" in lines
    assert "| reset sample: column, bias and OTA noise frozen by the auto-zero loop | 240 |" in lines
    assert "whose power sum lies 0.68% above the total" in text
    assert "give 350.9 uV rms (signoff sim of the noise bench at fast_hot with avdd and vdd_pix at 3.0 V" in text


def test_noise_section_gives_the_bench_fd_levels(record_folder, model, design, tmp_path):
    text = "\n".join(datasheet.section_noise(context_of(record_folder, model, design)))
    assert "holds the floating diffusion at vdd - 1.1 V in auto-zero and vdd - 1.6 V in amplify, below" in text

    # unequal levels, so a swap or the amplify drop at the wrong gain shows
    bench = tmp_path / "tree" / "measure" / "noise_bench.py"
    bench.write_text(bench.read_text().replace("FD_RESET = 1.1", "FD_RESET = 1.3").replace("FD_SIGNAL = 0.5",
                                                                                         "FD_SIGNAL = 0.2"))
    moved = datasheet.Design(datasheet.Sources(tmp_path / "tree"))
    text = "\n".join(datasheet.section_noise(context_of(record_folder, model, moved)))
    assert "holds the floating diffusion at vdd - 1.3 V in auto-zero and vdd - 1.5 V in amplify, below" in text


def test_missing_fd_level_fails(design, tmp_path):
    bench = tmp_path / "tree" / "measure" / "noise_bench.py"
    bench.write_text(bench.read_text().replace("FD_SIGNAL = 0.5", "FD_SIGNAL = FD_RESET / 2"))
    with pytest.raises(RecordError, match="FD_SIGNAL"):
        datasheet.Design(datasheet.Sources(tmp_path / "tree"))


@pytest.mark.parametrize("name, status, pending, expected", [
    ("noise_stretch", "pass", "", "missed at the floating diffusion's soft-reset level (stretch, gates nothing)"),
    ("noise_stretch", "fail", "", "missed (stretch, gates nothing)"),
    ("noise_stretch", "pass", "no bench yet", "open: no bench yet"),
    ("wake_stretch", "pass", "", "met (stretch)"),
    ("wake_stretch", "fail", "", "missed (stretch, gates nothing)"),
])
def test_stretch_row_met_only_on_its_bench(name, status, pending, expected):
    row = {"name": name, "stretch": True}
    assert datasheet.status_text(row, {"status": status, "stretch": "true", "pending": pending, "text": ""}) == expected


def test_row_met_only_on_its_bench_is_listed_in_the_limits(record_folder, model, design):
    rows = "\n".join(datasheet.section_limits(context_of(record_folder, model, design)))
    assert "noise_stretch" not in rows
    design.config["spec"].append({"name": "noise_stretch", "figure": "noise.vn_in_uv", "max": 350, "unit": "uV rms",
                                  "stretch": True, "corners": ["slow_hot"]})
    record = record_folder / "rows.csv"
    record.write_text(record.read_text() + "noise_stretch,pass,true,,312.6 uV rms (at most 350) at slow_hot\n")
    values = record_folder / "values.csv"
    values.write_text(values.read_text() + "noise_stretch,slow_hot,312.6,uV rms,extracted\n")
    context = datasheet.Context(Record(record_folder), model, design, "noise_stretch   fd below its reset level\n",
                                plots=False)
    lines = datasheet.section_limits(context)
    assert ("| noise_stretch (own row) | at most 350 uV rms | 312.6 (slow_hot) | missed at the floating diffusion's "
            "soft-reset level (stretch, gates nothing): fd below its reset level |") in lines


def test_dominant_noise_in_both_orders(record_folder):
    figures = record_folder / "figures.csv"
    figures.write_text(figures.read_text().replace("vn_ota_uv,130", "vn_ota_uv,290"))
    for flip in (False, True):
        if flip:
            reverse_rows(figures)
        name, share, part = datasheet.dominant_noise(Record(record_folder), "slow_hot")
        assert name == "ota"
        assert share == pytest.approx(290**2 / (270**2 + 290**2 + 80.8**2 + 25**2 + 24**2 + 22**2 + 18.5**2 + 5**2))
        assert part[0] == "ota_autozero" and part[1] == pytest.approx((110 / 290) ** 2)


def test_noise_source_missing_fails(record_folder, model, design):
    figures = record_folder / "figures.csv"
    figures.write_text(figures.read_text().replace("noise,slow_hot,vn_switch_uv,22\n", ""))
    with pytest.raises(RecordError):
        datasheet.section_noise(context_of(record_folder, model, design))


@pytest.mark.parametrize("error, text", [
    (0.0, "whose power sum is the total"),
    (0.68, "whose power sum lies 0.68% above the total"),
    (-0.68, "whose power sum lies 0.68% below the total"),
])
def test_split_phrase_sign(error, text):
    assert datasheet.split_phrase(error) == text


def test_rejection_corners_in_the_specification_order(record_folder, model, design):
    # the record lists slow_hot's supply step first; the table keeps the specification's order
    figures = record_folder / "figures.csv"
    lines = figures.read_text().splitlines()
    moved = [line for line in lines if line.startswith("supply_step,slow_hot,")]
    figures.write_text("\n".join([line for line in lines if line not in moved][:2] + moved
                                  + [line for line in lines if line not in moved][2:]) + "\n")
    section = datasheet.section_rejection(context_of(record_folder, model, design))
    rows = [line for line in section if line.startswith("| tt | 0.21") or line.startswith("| slow_hot | 0.24")]
    assert [row.split(" | ")[0] for row in rows] == ["| tt", "| slow_hot"]
    figures.write_text(figures.read_text() + "supply_step,nokit_corner,avdd_step_mv,0.2\n")
    with pytest.raises(RecordError):
        datasheet.section_rejection(context_of(record_folder, model, design))


# programmable gain

def test_gain_codes_from_the_sources(design):
    assert design.gains == (4.0, 8.0, 16.0) and design.gain == 4.0
    assert design.units == {"cs": 16, "a": 1, "b": 1, "c": 2}
    assert design.codes == [("00", ["a", "b", "c"], 4.0), ("01", ["a", "b"], 8.0), ("10", ["a"], 16.0),
                            ("11", ["a"], 16.0)]
    assert design.reset_code == "00"
    assert [design.feedback_units(gain) for gain in design.gains] == [4, 2, 1]
    assert design.boost_share() == pytest.approx(0.5)


def test_gain_codes_follow_the_assigns():
    # C on code 01 instead of 00 swaps gains 4 and 8 between the two codes
    rtl = "assign section_b = ~gain_code[1];\nassign section_c = ~gain_code[1] & gain_code[0];\n"
    units = {"cs": 16, "a": 1, "b": 1, "c": 2}
    assert [gain for _, _, gain in datasheet.gain_codes(rtl, units)] == [8.0, 4.0, 16.0, 16.0]
    with pytest.raises(RecordError):
        datasheet.gain_codes("assign section_b = ~gain_code[1];\n", units)


@pytest.mark.parametrize("expression, values", [
    ("~gain_code[1]", [1, 1, 0, 0]),
    ("~gain_code[1] & ~gain_code[0]", [1, 0, 0, 0]),
    ("gain_code[0] | gain_code[1]", [0, 1, 1, 1]),
    ("gain_code[0] ^ gain_code[1]", [0, 1, 1, 0]),
])
def test_logic_value_known_answers(expression, values):
    assert [datasheet.logic_value(expression, code) for code in range(4)] == values


@pytest.mark.parametrize("expression", ["gain_code[2]", "~(gain_code[0] & gain_code[1])", "gain & 1",
                                        "gain_code[0] &", "__import__('os')"])
def test_garbled_logic_fails(expression):
    with pytest.raises(RecordError):
        datasheet.logic_value(expression, 0)


def test_reset_code_must_be_loaded():
    assert datasheet.reset_code("if (pd)         gain_code <= 2'b01;") == "01"
    with pytest.raises(RecordError):
        datasheet.reset_code("if (pd) gain_code <= 0;")


ARRAY = """* unit array
.subckt sc_array col sum amp vout vref
* a comment that names cap_cmim
xcs1 sum col cap_cmim w=6.45u l=6.45u $ unit
xcs2 sum col cap_cmim w=6.45u l=6.45u
xcfa sum amp cap_cmim w=6.45u l=6.45u
xcfb b_inner b_outer cap_cmim w=6.45u l=6.45u
xchold vout vss cap_cmim w=25.8u l=25.8u
.ends sc_array
"""


def test_array_units_known_answer():
    assert datasheet.array_units(ARRAY) == {"cs": 2, "a": 1, "b": 1}


@pytest.mark.parametrize("old, new", [
    ("xcs2 sum col cap_cmim w=6.45u l=6.45u", "xcs2 sum col cap_cmim w=6.45u l=6.5u"),
    ("xcfb b_inner b_outer", "xcfb b_inner c_outer"),
    ("xcfb b_inner b_outer", "xcfb amp vref"),
    ("xcfa sum amp cap_cmim w=6.45u l=6.45u", "xcfa sum amp cap_cmim w=6.45u"),
    ("xcfa sum amp", "xcfa sum vref"),
    ("xcs1 sum col cap_cmim w=6.45u l=6.45u $ unit\nxcs2 sum col cap_cmim w=6.45u l=6.45u\n", ""),
])
def test_garbled_array_fails(old, new):
    assert old in ARRAY
    with pytest.raises(RecordError):
        datasheet.array_units(ARRAY.replace(old, new))


@pytest.mark.parametrize("text, expected", [
    ("GAINS = (4.0, 8.0, 16.0)\n", (4.0, 8.0, 16.0)),
    ("OTHER = 1\nGAINS = (16, 4)\n", (16.0, 4.0)),
])
def test_python_numbers(text, expected):
    assert datasheet.python_numbers(text, "GAINS") == expected


@pytest.mark.parametrize("text", ["GAIN = 4.0\n", "GAINS = (4.0, four)\n", "GAINS = ()\n", "GAINS = (4.0, -8.0)\n"])
def test_garbled_gains_fail(text):
    with pytest.raises(RecordError):
        datasheet.python_numbers(text, "GAINS")


def test_sources_before_the_programmable_gain_fail(design, tmp_path):
    rows = tmp_path / "tree" / "measure" / "rows.py"
    rows.write_text(rows.read_text().replace("GAINS = (4.0, 8.0, 16.0)", "GAIN = 4.0"))
    with pytest.raises(RecordError, match="predate the programmable gain"):
        datasheet.Design(datasheet.Sources(tmp_path / "tree"))


def test_gains_must_match_the_codes(design, tmp_path):
    rows = tmp_path / "tree" / "measure" / "rows.py"
    rows.write_text(rows.read_text().replace("GAINS = (4.0, 8.0, 16.0)", "GAINS = (4.0, 8.0, 32.0)"))
    with pytest.raises(RecordError):
        datasheet.Design(datasheet.Sources(tmp_path / "tree"))
    rows.write_text(rows.read_text().replace("GAINS = (4.0, 8.0, 32.0)", "GAINS = (8.0, 4.0, 16.0)"))
    with pytest.raises(RecordError, match="pd loads code 00"):
        datasheet.Design(datasheet.Sources(tmp_path / "tree"))


def test_feedback_factors_known_answer(design):
    # Cf of 250 fF at gain 4 scales to 125 and 62.5 fF: 250/1400, 125/1275 and 62.5/1212.5
    factors = datasheet.feedback_factors(design, 1000, 250, 150)
    assert factors == {4.0: pytest.approx(0.178571, rel=1e-5), 8.0: pytest.approx(0.0980392, rel=1e-5),
                       16.0: pytest.approx(0.0515464, rel=1e-5)}
    for capacitances in ((0, 250, 150), (1000, 0, 150), (1000, 250, -1)):
        with pytest.raises(RecordError):
            datasheet.feedback_factors(design, *capacitances)


def test_gain_section(record_folder, model, design):
    lines = datasheet.section_gain(context_of(record_folder, model, design))
    text = "\n".join(lines)
    assert "| 0 | 0 | 4 | A, B and C | 250 | 0.1786 | 0.4 |" in lines
    assert "| 0 | 1 | 8 | A and B | 125 | 0.09804 | 0.2 |" in lines
    assert "| 1 | 0 | 16 | A | 62.5 | 0.05155 | 0.1 |" in lines
    assert "| 1 | 1 | 16 | A | 62.5 | 0.05155 | 0.1 |" in lines
    assert "Cs is 16 units of 62.5 fF" in text and "switched sections B (1 unit) and C (2 units)" in text
    assert "Cs of 1000 fF, Cf of 250 fF and Cp of 150 fF at tt and gain 4 (" + LABEL + ")" in text
    assert "which loads code 00 (gain 4)" in text
    assert "raises the tail current by 50%" in text and "only at gain 16" in text


@pytest.mark.parametrize("line", ["model,tt,cp_ff,150", "model,tt,cs_ff,1000"])
def test_gain_section_missing_capacitance_fails(record_folder, model, design, line):
    drop_figure(record_folder, line)
    with pytest.raises(RecordError):
        datasheet.section_gain(context_of(record_folder, model, design))


def gain_results(record_folder, model, design):
    return datasheet.section_gain_results(context_of(record_folder, model, design))


def test_gain_results_known_answers(record_folder, model, design):
    lines = gain_results(record_folder, model, design)
    text = "\n".join(lines)
    assert "| tt | 0.002 | 0.003 | 0.009 |" in lines
    assert "| slow_hot | 0.004 | 0.02 | 0.08 |" in lines
    assert "| fast_hot | 0.005 | 0.012 | 0.05 |" in lines
    assert "The worst is 0.005 at fast_hot for gain 4, 0.02 at slow_hot for gain 8 and 0.08 at slow_hot for gain 16." \
        in text
    assert "| 4 | 0.39 | 0.17 | 123.7 |" in lines
    assert "| 8 | 0.196 | 0.45 | 123.9 |" in lines
    assert "| 16 | 0.093 | 0.64 | 124.5 |" in lines
    # the offset row's 0.74 mV at the column is 2.96 mV at the output at gain 4, and offset_gain16's 4.4 mV at
    # the output is 0.275 mV at the column at gain 16
    assert "| 4 | 30 at tt | 0.74 | 2.96 |" in lines
    assert "| 16 | 30 at tt | 0.275 | 4.4 |" in lines
    assert ("The total is 282.9 uV rms at gain 16 against 312.6 uV rms at gain 4, both with the floating diffusion "
            "held below its soft-reset level (Noise).") in text
    assert "| kT/C of the hold sample, divided by the gain | 18.5 | 4.6 |" in lines
    assert "| total, power sum | 312.6 | 282.9 |" in lines
    assert "| fast_hot | 65.7 (70 MHz) | 52.4 (36 MHz) | 101.8 (8 MHz) | 93.5 (2.5 MHz) |" in lines
    assert "The least is 52.4 deg, in auto-zero at fast_hot" in text
    assert "(settle bench, OTA and bias extracted.)" in lines
    assert "(offset bench, OTA and bias extracted, col_sink and lvlshift from the schematic.)" in lines
    assert LABEL in text


def test_gain_results_read_either_folder_name(record_folder, model, design):
    # signoff run names a run of at = {gain = 16} tt_gain_16, and signoff sim --at gain=16 names it tt_gain_16.0
    before = gain_results(record_folder, model, design)
    figures = record_folder / "figures.csv"
    figures.write_text(figures.read_text().replace("_gain_16,", "_gain_16.0,").replace("_gain_8,", "_gain_8.0,")
                       .replace("_gain_16_sample_", "_gain_16.0_sample_"))
    assert gain_results(record_folder, model, design) == before


def test_gain_results_refuse_two_runs_of_one_gain(record_folder, model, design):
    figures = record_folder / "figures.csv"
    figures.write_text(figures.read_text() + "settle,tt_gain_16.0,err_pct,0.01\n")
    with pytest.raises(RecordError):
        gain_results(record_folder, model, design)


@pytest.mark.parametrize("old, new, settle, margin", [
    # the case as it stands
    (None, None, "0.08 at slow_hot for gain 16", "52.4 deg, in auto-zero at fast_hot"),
    # gain 16 settles worst at fast_hot, and amplify at tt has the least margin
    ("settle,fast_hot_gain_16,err_pct,0.05", "settle,fast_hot_gain_16,err_pct,0.09", "0.09 at fast_hot for gain 16",
     "52.4 deg, in auto-zero at fast_hot"),
    ("stability,tt,pm_amp_gain16_deg,95", "stability,tt,pm_amp_gain16_deg,45", "0.08 at slow_hot for gain 16",
     "45 deg, in amplify at tt"),
])
def test_gain_results_worst_in_both_orders(record_folder, model, design, old, new, settle, margin):
    figures = record_folder / "figures.csv"
    if old:
        assert old + "\n" in figures.read_text()
        figures.write_text(figures.read_text().replace(old + "\n", new + "\n"))
    for flip in (False, True):
        if flip:
            reverse_rows(figures)
        text = "\n".join(gain_results(record_folder, model, design))
        assert settle in text
        assert f"The least is {margin}" in text


@pytest.mark.parametrize("line", [
    "settle,slow_hot_gain_8,err_pct,0.02",
    "settle,tt,err_pct,0.002",
    "cycle,tt_gain_16,gain,16",
    "cycle,tt_gain_8,idd_ua,123.9",
    "noise,slow_hot,vn_in_gain16_uv,282.9",
    "noise,slow_hot,vn_hold_gain16_uv,4.6",
    "stability,fast_hot,pm_amp_gain16_deg,93.5",
    "stability,slow_hot,fc_az_gain16_mhz,26",
    "offset,tt_gain_16_sample_30,vos_out_mv,-4.3260451531",
    "offset,tt_sample_7,gain_run,4",
])
def test_gain_results_missing_figure_fails(record_folder, model, design, line):
    figures = record_folder / "figures.csv"
    lines = figures.read_text().splitlines()
    if line.endswith(",gain_run,4"):
        # a sample whose every figure is gone leaves a gap in the numbering
        lines = [one for one in lines if not one.startswith("offset,tt_sample_7,")]
    else:
        assert line in lines
        lines.remove(line)
    figures.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        gain_results(record_folder, model, design)


def test_gain_results_refuse_a_swapped_gain(record_folder, model, design):
    # the cycle runs of gains 8 and 16 swapped: each prints the other's gain
    figures = record_folder / "figures.csv"
    text = figures.read_text().replace("cycle,tt_gain_8,", "cycle,tt_gain_x,")
    text = text.replace("cycle,tt_gain_16,", "cycle,tt_gain_8,").replace("cycle,tt_gain_x,", "cycle,tt_gain_16,")
    figures.write_text(text)
    with pytest.raises(RecordError, match="printed a gain of"):
        gain_results(record_folder, model, design)


def test_offset_samples_of_two_gains_are_not_mixed(record_folder, model, design):
    # a gain-16 sample filed with the gain-4 ones makes 31 samples, and the row's sigma no longer matches
    figures = record_folder / "figures.csv"
    figures.write_text(figures.read_text() + "offset,tt_sample_31,gain_run,16\noffset,tt_sample_31,vos_out_mv,4.3\n"
                       "offset,tt_sample_31,vos_in_mv,0.27\n")
    with pytest.raises(RecordError):
        gain_results(record_folder, model, design)


def test_offset_row_must_match_its_samples(record_folder, model, design):
    values = record_folder / "values.csv"
    place = '"tt gain=16, sigma of 30 samples"'
    values.write_text(values.read_text().replace(f"{place},4.4,", f"{place},2.2,"))
    with pytest.raises(RecordError, match="offset_gain16"):
        gain_results(record_folder, model, design)


def test_caption_netlists(record_folder, model, design):
    context = context_of(record_folder, model, design)
    assert context.caption_netlists("cycle") == "OTA and bias extracted"
    assert context.caption_netlists("noise") == "OTA and bias extracted, col_sink from the schematic"
    with pytest.raises(RecordError):
        context.caption_netlists("nokit_bench")


def test_noise_names_by_gain(design):
    assert datasheet.noise_name("vn_in_uv", 4.0, design) == "vn_in_uv"
    assert datasheet.noise_name("vn_in_uv", 16.0, design) == "vn_in_gain16_uv"
    assert datasheet.noise_name("vn_hold_uv", 16.0, design) == "vn_hold_gain16_uv"
    with pytest.raises(RecordError):
        datasheet.noise_name("vn_in_uv", 8.0, design)


def test_record_without_the_gain_figures_fails(tmp_path, model, design):
    # the record as it was before the programmable gain: no gain rows, runs or figures
    folder = tmp_path / "old"
    folder.mkdir()
    for name in ("run.toml", "values.csv", "figures.csv", "rows.csv", "cells.csv", "schematic.csv", "offsets.csv"):
        shutil.copy(CASES / f"datasheet_{name}", folder / name)
    with pytest.raises(RecordError):
        datasheet.render(Record(folder), model, design, "", plots=False)


def test_render_holds_the_gain_sections(record_folder, model, design):
    text = datasheet.render(Record(record_folder), model, design, "", plots=False)
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert headings[3:7] == ["## Power-down and wake-up", "## Programmable gain", "## Results",
                             "## Results at each gain"]
    assert "A place such as tt gain=16 is the corner with the bench's gain parameter set" in text
    assert "a gain of 4, 8 or 16, set by two pins" in text


def test_converter_section_takes_each_corner_s_figures(record_folder, model, design):
    text = datasheet.render(Record(record_folder), model, design, "", plots=False)
    lines = text.splitlines()
    start = lines.index("## Converter")
    rows = [line for line in lines[start:] if line.startswith("| tt |") or line.startswith("| fast_hot |")]
    assert rows[0] == "| tt | 10.92 | 0.024 | 0.045 | 10.09 | 22 | 984 | 56 / 56 | 0.35 | 0.055 |"
    assert rows[1] == "| fast_hot | 8.94 | 0.009 | 0.032 | 14.52 | 21 | 981 | 55 / 56 | 0.59 | 0.058 |"
    assert "0.366 mV rms at slow_hot" in text
    assert "by 1.59 to 2.05 mV until the ramp returns" in text


def test_holding_rows_names_the_rows_or_none(design):
    # the gain configuration of the cases holds no gain-16 stability or noise row
    assert datasheet.holding_rows(design, "stability", ["pm_az_gain16_deg"], "gain-16 margins") == \
        "No row holds the gain-16 margins."
    design.config.setdefault("spec", []).extend([
        {"name": "stability_autozero_gain16", "figure": "stability.pm_az_gain16_deg", "min": 60, "unit": "deg"},
        {"name": "stability_amplify_gain16", "figure": "stability.pm_amp_gain16_deg", "min": 60, "unit": "deg"},
    ])
    names = ["pm_az_gain16_deg", "pm_amp_gain16_deg"]
    assert datasheet.holding_rows(design, "stability", names, "gain-16 margins") == (
        "The rows stability_autozero_gain16 and stability_amplify_gain16 hold the gain-16 margins, at least 60 deg.")
    assert datasheet.holding_rows(design, "stability", names[:1], "margin") == (
        "The row stability_autozero_gain16 holds the margin, at least 60 deg.")
    # a row on another bench's figure of the same name does not count
    assert datasheet.holding_rows(design, "noise", names, "margins") == "No row holds the margins."
