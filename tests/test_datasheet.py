import importlib.util
import shutil
from pathlib import Path

import pytest

from ragsum import report
from ragsum.report import ReportError, Value

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "datasheet"
ROOT = Path(__file__).parent.parent


def load_datasheet():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def small_rows():
    config = report.load_config(SMALL / "signoff" / "small.toml")
    run = report.read_report(SMALL / "reports" / "small" / "report.json")
    values = report.read_values(SMALL / "reports" / "small" / "spec" / "values.csv")
    pending = report.read_pending(SMALL / "signoff" / "pending")
    rows = report.result_rows(config, run, values, SMALL / "reports" / "small" / "spec", pending)
    return {row[0]: row for row in rows}


# table rows of the small report

def test_known_row():
    rows = small_rows()
    assert rows["DC gain at zero output"] == [
        "DC gain at zero output", "at least 60 dB", "72.4 dB", "slow (worst of 2)",
        "extracted ota1, other blocks schematic (report: schematic)", "met", "small, ota1_gain"]


def test_pending_row_takes_its_reason_from_the_list():
    row = small_rows()["SNDR at -6 dBFS, model"]
    assert row[2] == "not measured"
    assert row[4] == "model"
    assert row[5] == "open: the model is not built yet"


def test_schematic_bench_and_stretch_row():
    rows = small_rows()
    assert rows["Second OTA phase margin"][4] == "schematic"
    assert rows["Offset before trim, sigma"][1:4] == ["reported", "4.50 mV", "tt, sigma of 2 samples"]
    assert rows["Offset before trim, sigma"][5] == "reported"


def test_layout_config_row_is_extracted():
    config = report.load_config(SMALL / "signoff" / "cell.toml")
    run = report.read_report(SMALL / "reports" / "cell" / "report.json")
    values = report.read_values(SMALL / "reports" / "cell" / "spec" / "values.csv")
    rows = report.result_rows(config, run, values, SMALL / "reports" / "cell" / "spec", [])
    assert config.drawn == ["ota1"]
    assert rows[0][4] == "extracted ota1"


def logic_run(value):
    config = report.Config(
        name="small", corners=[], drawn=[],
        rows=[report.Row(name="decimator_bench", figure="decimator.failures", about="Decimator bench", maximum=0)],
        benches={"decimator": {"name": "decimator", "no_corners": "logic simulation"}})
    run = report.Report(name="small", verdict="PASS", items={"decimator_bench": {"status": "pass"}}, stretch={},
                        figures={"spec.decimator_bench": value}, checks={})
    values = {"decimator_bench": [Value("tt", value, "", "configured")]}
    return config, run, values


def test_logic_bench_takes_its_level():
    config, run, values = logic_run(0.0)
    rows = report.result_rows(config, run, values, SMALL / "absent", [], {"decimator": ("RTL", "no analog corner")})
    assert rows[0][2:6] == ["0", "no analog corner", "RTL", "met"]


def test_logic_bench_with_no_level_fails():
    config, run, values = logic_run(0.0)
    with pytest.raises(ReportError, match="no netlist level"):
        report.result_rows(config, run, values, SMALL / "absent", [], {"decimator_flow": ("routed", "slow")})


def test_value_that_disagrees_with_the_report_fails(tmp_path):
    shutil.copytree(SMALL, tmp_path / "small")
    csv = tmp_path / "small" / "reports" / "small" / "spec" / "values.csv"
    csv.write_text(csv.read_text().replace("ota1_gain_zero,slow,72.4", "ota1_gain_zero,slow,27.4"))
    config = report.load_config(tmp_path / "small" / "signoff" / "small.toml")
    run = report.read_report(tmp_path / "small" / "reports" / "small" / "report.json")
    with pytest.raises(ReportError, match="disagree|gives"):
        report.result_rows(config, run, report.read_values(csv), csv.parent, [])


# worst of several values

@pytest.mark.parametrize("order", [1, -1])
def test_worst_under_a_maximum(order):
    values = [Value("tt", 0.2, "mV", "schematic"), Value("slow", 0.7, "mV", "schematic")][::order]
    assert report.worst(values, maximum=0.8).where == "slow"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_a_minimum(order):
    values = [Value("tt", 74.1, "dB", "schematic"), Value("slow", 68.3, "dB", "schematic")][::order]
    assert report.worst(values, minimum=60).where == "slow"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_inside_a_window(order):
    values = [Value("tt", 1.9, "V", "schematic"), Value("fast", 1.05, "V", "schematic")][::order]
    assert report.worst(values, minimum=1.0, maximum=2.0).where == "fast"


def test_worst_of_several_with_no_limit_fails():
    values = [Value("tt", 1.0, "", ""), Value("slow", 2.0, "", "")]
    with pytest.raises(ReportError):
        report.worst(values)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_of_a_row_with_no_limit(order):
    values = [Value("fast", -378.0, "uV", ""), Value("tt", -166.7, "uV", ""), Value("slow", 12.0, "uV", "")][::order]
    low, high = report.spread(values)
    assert (low.where, high.where) == ("fast", "slow")


def test_spread_of_one_value_fails():
    with pytest.raises(ReportError):
        report.spread([Value("tt", 1.0, "", "")])


def test_format_value():
    assert report.format_value(0.950467) == "0.950"
    assert report.format_value(0.002612) == "0.00261"
    assert report.format_value(16614.6) == "16,615"
    assert report.format_value(-3.06415) == "-3.06"
    assert report.format_value(1.0, whole=True) == "1"


# missing or garbled inputs

def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        report.read_report(tmp_path / "report.json")


@pytest.mark.parametrize("name", ["report_truncated.json", "report_bad_verdict.json"])
def test_garbled_report_fails(name):
    with pytest.raises(ReportError):
        report.read_report(SMALL / name)


def test_garbled_values_fail():
    with pytest.raises(ReportError, match="not a number"):
        report.read_values(SMALL / "values_garbled.csv")


def test_spectrum_reads():
    data = report.read_columns(SMALL / "reports" / "small" / "spec" / "model" / "tt" / "spectrum.txt",
                               ["frequency_hz", "power_dbfs"])
    assert data["power_dbfs"].max() == pytest.approx(-4.0, abs=0.1)
    assert data["frequency_hz"][0] == pytest.approx(4882.8125)


@pytest.mark.parametrize("name", ["spectrum_garbled.txt", "spectrum_no_header.txt", "absent.txt"])
def test_bad_spectrum_fails(name):
    with pytest.raises(ReportError):
        report.read_columns(SMALL / name, ["frequency_hz", "power_dbfs"])


def test_spectrum_with_other_columns_fails():
    with pytest.raises(ReportError, match="header"):
        report.read_columns(SMALL / "reports" / "small" / "spec" / "model" / "tt" / "sndr_sweep.txt",
                            ["frequency_hz", "power_dbfs"])


def test_description_is_not_a_column(tmp_path):
    source = tmp_path / "spectrum.txt"
    source.write_text("# frequency_hz, power_dbfs\n1000 -120\n2000 -110\n")
    with pytest.raises(ReportError, match="header"):
        report.read_columns(source, ["frequency_hz", "power_dbfs"])


def test_log_figures():
    figures = report.read_log_figures(SMALL / "reports" / "small" / "spec" / "trim" / "tt_sample_2" / "command.log")
    assert figures["offset_untrimmed_mv"] == 2.75
    assert figures["offset_trimmed_mv"] == -0.31


# the note on inputs toward full scale

def test_overload_text_reads_full_scale_and_the_level_below(tmp_path):
    source = tmp_path / "sndr_sweep.txt"
    source.write_text("# level_dbfs sndr_db, model\n-10 70.4\n-5 73.5\n0 43.5\n")
    text = load_datasheet().overload_text(source, 70)
    assert "73.5 dB at -5 dBFS and 43.5 dB at 0 dBFS, which fails the 70 dB" in text


def test_overload_text_at_full_scale_above_the_limit(tmp_path):
    source = tmp_path / "sndr_sweep.txt"
    source.write_text("# level_dbfs sndr_db, model\n-12 68.0\n-6 74.0\n0 71.0\n")
    text = load_datasheet().overload_text(source, 70)
    assert "74.0 dB at -6 dBFS and 71.0 dB at 0 dBFS, which meets the 70 dB" in text


@pytest.mark.parametrize("body", ["-10 70.4\n-5 73.5\n", "0 43.5\n", "-5 seventy\n0 43.5\n"])
def test_overload_text_without_its_points_fails(tmp_path, body):
    source = tmp_path / "sndr_sweep.txt"
    source.write_text("# level_dbfs sndr_db, model\n" + body)
    with pytest.raises(ReportError):
        load_datasheet().overload_text(source, 70)


def test_overload_text_with_no_file_fails(tmp_path):
    with pytest.raises(ReportError):
        load_datasheet().overload_text(tmp_path / "sndr_sweep.txt", 70)


# the whole datasheet

def arguments(tree, output):
    return ["--build", str(tree / "reports"), "--output", str(output),
            "--config", str(tree / "signoff" / "small.toml"),
            "--layout-config", str(tree / "signoff" / "cell.toml"),
            "--pending", str(tree / "signoff" / "pending")]


def test_datasheet_builds(tmp_path):
    datasheet = load_datasheet()
    assert datasheet.main(arguments(SMALL, tmp_path)) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "| DC gain at zero output | at least 60 dB | 72.4 dB | slow (worst of 2) |" in text
    assert "last line SIGNOFF OPEN" in text
    for name in ["spectrum.png", "sndr_sweep.png", "ota1_noise.png", "phase_margins.png", "trim_offset.png"]:
        assert (tmp_path / name).stat().st_size < 100_000


@pytest.mark.parametrize("missing", ["model/tt/spectrum.txt", "model/tt/sndr_sweep.txt",
                                     "ota1_noise/slow/noise_density.txt", "trim/tt_sample_2/command.log"])
def test_missing_plot_file_fails(tmp_path, capsys, missing):
    tree = tmp_path / "tree"
    shutil.copytree(SMALL, tree)
    (tree / "reports" / "small" / "spec" / missing).unlink()
    datasheet = load_datasheet()
    assert datasheet.main(arguments(tree, tmp_path / "out")) == 1
    assert missing in capsys.readouterr().err


def test_missing_report_stops_the_datasheet(tmp_path, capsys):
    tree = tmp_path / "tree"
    shutil.copytree(SMALL, tree)
    (tree / "reports" / "cell" / "report.json").unlink()
    datasheet = load_datasheet()
    assert datasheet.main(arguments(tree, tmp_path / "out")) == 1
    assert "cell/report.json: missing" in capsys.readouterr().err
    assert not (tmp_path / "out" / "datasheet.md").exists()
