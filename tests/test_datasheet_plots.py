import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots as plots  # noqa: E402

PICTURES = ["vref_temperature.png", "trip_temperature.png", "untrimmed_histogram.png",
            "io_trip_temperature.png", "io_trim_histogram.png", "rejection.png", "startup.png"]

IO_FIGURES = "io_falling_v = 2.79863\nio_rising_v = 2.85\n"


EXTRACTED_CELLS = ("* The cells of bench b\n* ptat_core, extracted by Magic\n"
                   ".subckt ptat_core VDDA VSS\n")
SCHEMATIC_CELLS = "* The cells of bench b\n.subckt ptat_core VDDA VSS\n"


def header(label, temp_c, vdda_v):
    return f"* {label}\n.param MC_MM_SWITCH=0\n.temp {temp_c}\n.param vdd={vdda_v}\n"


def run_deck(process, temp_c, vdda_v):
    # the body's .param vdd comes after the header's and wins
    return (f"* run at {process}, {vdda_v} V, {temp_c} C\n.temp {temp_c}\n.param vdd=3.3\n"
            f".include cells.spice\n.param vdd={vdda_v}\n")


def point_folder(spec, bench, name, files, cells=EXTRACTED_CELLS):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    for file, text in files.items():
        (folder / file).write_text(text)
    return folder


# BANDGAP POINTS

def test_vref_points_known_answer():
    points = plots.read_vref_points(CASES / "plots_bandgap_ok.log")
    assert points == [(-40.0, 1.23176), (27.0, 1.23751), (50.0, 1.23813), (125.0, 1.23616)]


def test_vref_points_garbled_fails():
    with pytest.raises(plots.SourceError, match="not a number"):
        plots.read_vref_points(CASES / "plots_bandgap_garbled.log")


def test_vref_points_missing_fails(tmp_path):
    with pytest.raises(plots.SourceError, match="cannot read"):
        plots.read_vref_points(tmp_path / "model_ngspice.log")


def test_vref_points_gap_fails(tmp_path):
    log = tmp_path / "model_ngspice.log"
    log.write_text("vref_point 0 27 1.2375\nvref_point 2 125 1.2362\n")
    with pytest.raises(plots.SourceError, match="gaps"):
        plots.read_vref_points(log)


def test_vref_points_unmeasured_fails(tmp_path):
    # the deck's measure leaves -1 where it found nothing
    log = tmp_path / "model_ngspice.log"
    log.write_text("vref_point 0 27 1.2375\nvref_point 1 125 -1\n")
    with pytest.raises(plots.SourceError, match="not measured"):
        plots.read_vref_points(log)


# PRINTED FIGURES

def test_figures_known_answer():
    figures = plots.read_figures(CASES / "plots_figures_ok.log")
    assert figures["falling_v"] == 1.61785
    assert figures["rising_v"] == 1.647
    assert figures["hyst_mv"] == 29.15
    assert set(figures) == {"falling_v", "rising_v", "hyst_mv", "code", "err", "errors"}


def test_figures_garbled_fails():
    with pytest.raises(plots.SourceError, match="rising_v|1.64 7"):
        plots.read_figures(CASES / "plots_figures_garbled.log")


def test_figures_missing_fails(tmp_path):
    with pytest.raises(plots.SourceError):
        plots.read_figures(tmp_path / "command.log")


def test_figure_not_printed_fails():
    figures = plots.read_figures(CASES / "plots_figures_ok.log")
    with pytest.raises(plots.SourceError, match="no figure untrimmed_error_mv"):
        plots.figure(figures, "untrimmed_error_mv", "command.log")


def test_figure_printed_twice_differently_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("falling_v = 1.618\nfalling_v = 1.625\n")
    with pytest.raises(plots.SourceError, match="twice"):
        plots.read_figures(log)


# VALUES.CSV

def test_values_known_answer():
    values = plots.read_values(CASES / "plots_values_ok.csv")
    assert [v["row"] for v in values] == ["trip", "psrr_ref", "psrr_ref", "ramp_settle",
                                          "untrimmed_trip"]
    assert values[1]["value"] == 35.0454
    assert values[2]["where"] == "ss_cold temp=125"
    assert plots.point_labels(values) == {"tt temp=-40 vdd=3.0", "tt temp=-40",
                                          "ss_cold temp=125", "tt temp=27", "tt"}


def test_values_garbled_fails():
    with pytest.raises(plots.SourceError, match="not a number"):
        plots.read_values(CASES / "plots_values_garbled.csv")


def test_values_missing_fails(tmp_path):
    with pytest.raises(plots.SourceError, match="cannot read"):
        plots.read_values(tmp_path / "values.csv")


# WRDATA FILES

def test_wrdata_known_answer():
    data = plots.read_wrdata(CASES / "plots_psrr_ok.txt")
    assert list(data) == ["frequency", "rej_ref", "rej_trip"]
    assert list(data["frequency"]) == [1e3, 1e5, 1e6, 1e7]
    assert data["rej_ref"][1] == pytest.approx(35.0454)
    assert data["rej_trip"][3] == pytest.approx(14.933)


def test_wrdata_names_in_lower_case():
    data = plots.read_wrdata(CASES / "plots_ramp_ok.txt")
    assert list(data["v(bod_a)"]) == [1.8, 1.8, 0.0]
    assert data["v(vdda_a)"][1] == 3.3
    with pytest.raises(plots.SourceError, match="no column"):
        plots.column(data, "v(bod_d)", "ramp_wave.txt")


def test_wrdata_garbled_fails():
    with pytest.raises(plots.SourceError, match="2 fields, 3 expected"):
        plots.read_wrdata(CASES / "plots_psrr_garbled.txt")


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(plots.SourceError, match="cannot read"):
        plots.read_wrdata(tmp_path / "psrr_curve.txt")


# POINTS

def test_command_point_from_its_header(tmp_path):
    folder = point_folder(tmp_path, "monitor", "ss_cold_temp_125_vdd_3.6",
                          {"header.spice": header("ss_cold temp=125 vdd=3.6", 125, 3.6)})
    point = plots.read_point(folder, set())
    assert (point.corner, point.temp_c, point.vdda_v, point.sample) == ("ss_cold", 125.0, 3.6, None)


def test_sample_point(tmp_path):
    folder = point_folder(tmp_path, "model_mc", "tt_sample_12",
                          {"header.spice": header("tt sample 12", 27, 3.3)})
    assert plots.read_point(folder, set()).sample == 12


def test_deck_point_from_values(tmp_path):
    labels = plots.point_labels(plots.read_values(CASES / "plots_values_ok.csv"))
    folder = point_folder(tmp_path, "psrr", "ss_cold_temp_125",
                          {"run.sp": run_deck("ss", 125, 3.0)})
    point = plots.read_point(folder, labels)
    assert (point.corner, point.temp_c, point.vdda_v) == ("ss_cold", 125.0, 3.0)


def test_deck_point_not_in_values_fails(tmp_path):
    labels = plots.point_labels(plots.read_values(CASES / "plots_values_ok.csv"))
    folder = point_folder(tmp_path, "psrr", "ff_hot_temp_-40", {"run.sp": run_deck("ff", -40, 3.6)})
    with pytest.raises(plots.SourceError, match="0 points"):
        plots.read_point(folder, labels)


def test_point_without_temperature_fails(tmp_path):
    folder = point_folder(tmp_path, "model", "tt", {"header.spice": "* tt\n.param vdd=3.3\n"})
    with pytest.raises(plots.SourceError, match=".temp"):
        plots.read_point(folder, set())


def test_netlist_kind(tmp_path):
    extracted = point_folder(tmp_path, "model", "tt", {"header.spice": header("tt", 27, 3.3)})
    plain = point_folder(tmp_path, "model", "ff_hot", {"header.spice": header("ff_hot", 125, 3.6)},
                         cells=SCHEMATIC_CELLS)
    one, other = plots.read_point(extracted, set()), plots.read_point(plain, set())
    assert plots.netlist_kind([one]) == "extracted core"
    assert plots.netlist_kind([other]) == "schematic"
    with pytest.raises(plots.SourceError, match="differ"):
        plots.netlist_kind([one, other])
    four = point_folder(tmp_path, "model", "ss_cold", {"header.spice": header("ss_cold", -40, 3.0)},
                        cells=EXTRACTED_CELLS + "* comparator, extracted by Magic\n"
                        "* trim_divider, extracted by Magic\n* level_down, extracted by Magic\n")
    more = plots.read_point(four, set())
    assert plots.netlist_kind([more]) == "4 blocks extracted"
    with pytest.raises(plots.SourceError, match="differ"):
        plots.netlist_kind([more, one])


# CHOICES AND STATISTICS

def test_worst_and_best_in_both_orders():
    low, high = [40.0, 14.1, 30.0], [41.0, 14.9, 31.0]
    assert plots.worst_and_best([low, high]) == (0, 1)
    assert plots.worst_and_best([high, low]) == (1, 0)


def test_mean_and_3sigma_known_answer():
    mean, spread = plots.mean_and_3sigma([1.0, 2.0, 3.0, 4.0, 5.0])
    assert mean == pytest.approx(3.0)
    assert spread == pytest.approx(3.0 * 2.5 ** 0.5)


def test_mean_and_3sigma_of_one_sample_fails():
    with pytest.raises(plots.SourceError):
        plots.mean_and_3sigma([5.2])


# WHOLE SET

def small_run(spec):
    """A spec folder as signoff leaves it, two corners where the pictures compare them."""
    shutil.copy(CASES / "plots_values_ok.csv", spec / "values.csv")
    bandgap = (CASES / "plots_bandgap_ok.log").read_text()
    point_folder(spec, "model", "tt", {"header.spice": header("tt", 27, 3.3),
                                       "model_ngspice.log": bandgap})
    point_folder(spec, "model", "ss_cold", {"header.spice": header("ss_cold", -40, 3.0),
                                            "model_ngspice.log": bandgap})
    figures = (CASES / "plots_figures_ok.log").read_text()
    for temp in (-40, 27, 125):
        point_folder(spec, "monitor", f"tt_temp_{temp}_vdd_3.0",
                     {"header.spice": header(f"tt temp={temp} vdd=3.0", temp, 3.0),
                      "command.log": figures + IO_FIGURES})
    for k, (error, io_error, io_trimmed) in enumerate(
            [(5.2, 7.5, -1.4), (-15.1, -30.2, 3.7), (29.0, 52.0, -6.1), (-8.4, -12.9, 0.8)],
            start=1):
        point_folder(spec, "model_mc", f"tt_sample_{k}",
                     {"header.spice": header(f"tt sample {k}", 27, 3.3),
                      "command.log": f"untrimmed_error_mv = {error}\n"
                                     f"io_untrimmed_error_mv = {io_error}\n"
                                     f"io_trimmed_error_mv = {io_trimmed}\n"})
    curve = (CASES / "plots_psrr_ok.txt").read_text()
    point_folder(spec, "psrr", "tt_temp_-40", {"run.sp": run_deck("tt", -40, 3.3),
                                               "psrr_curve.txt": curve})
    point_folder(spec, "psrr", "ss_cold_temp_125", {"run.sp": run_deck("ss", 125, 3.0),
                                                    "psrr_curve.txt": curve})
    wave = (CASES / "plots_ramp_ok.txt").read_text()
    point_folder(spec, "ramp", "tt_temp_27", {"run.sp": run_deck("tt", 27, 3.3),
                                              "ramp_wave.txt": wave})


def test_picture_data_known_answers(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    small_run(spec)
    labels = plots.point_labels(plots.read_values(spec / "values.csv"))
    found, kind = plots.trips(spec, labels)
    assert kind == "extracted core"
    assert [(p.temp_c, falling, rising) for p, falling, rising in found] == [
        (-40.0, 1.61785, 1.647), (27.0, 1.61785, 1.647), (125.0, 1.61785, 1.647)]
    groups, _ = plots.untrimmed_errors(spec, labels)
    assert groups == {"tt": [5.2, -15.1, 29.0, -8.4]}
    found, _ = plots.io_trips(spec, labels)
    assert [(falling, rising) for _, falling, rising in found] == [(2.79863, 2.85)] * 3
    groups, _ = plots.io_trim_errors(spec, labels)
    assert groups == {"code 16": [7.5, -30.2, 52.0, -12.9], "core's code": [-1.4, 3.7, -6.1, 0.8]}
    curves, _ = plots.rejections(spec, labels)
    assert [(p.corner, p.temp_c, p.vdda_v) for p, *_ in curves] == [("ss_cold", 125.0, 3.0),
                                                                  ("tt", -40.0, 3.3)]
    waves, _ = plots.startup_waves(spec, labels)
    assert [p.label for p, *_ in waves] == ["tt temp=27"]


def test_rising_trip_may_be_absent(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    small_run(spec)
    log = spec / "monitor" / "tt_temp_27_vdd_3.0" / "command.log"
    log.write_text("falling_v = 1.625\n")
    found, _ = plots.trips(spec, plots.point_labels(plots.read_values(spec / "values.csv")))
    assert [rising for _, _, rising in found] == [1.647, None, 1.647]


def test_whole_set_is_written(tmp_path):
    spec, out = tmp_path / "spec", tmp_path / "doc"
    spec.mkdir()
    small_run(spec)
    assert plots.main([str(spec), str(out)]) == 0
    assert sorted(p.name for p in out.iterdir()) == sorted(PICTURES)
    for name in PICTURES:
        assert (out / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("spoil", ["missing", "garbled"])
def test_spoilt_source_writes_no_picture(tmp_path, spoil):
    spec, out = tmp_path / "spec", tmp_path / "doc"
    spec.mkdir()
    out.mkdir()
    small_run(spec)
    wave = spec / "ramp" / "tt_temp_27" / "ramp_wave.txt"
    if spoil == "missing":
        wave.unlink()
    else:
        wave.write_text(wave.read_text().replace("3.3000000000e+00", "3.3e+00 x", 1))
    (out / "vref_temperature.png").write_bytes(b"earlier picture")
    assert plots.main([str(spec), str(out)]) == 1
    assert [p.name for p in out.iterdir()] == ["vref_temperature.png"]
    assert (out / "vref_temperature.png").read_bytes() == b"earlier picture"


def test_missing_bench_fails(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    small_run(spec)
    shutil.rmtree(spec / "psrr")
    with pytest.raises(plots.SourceError, match="no runs of bench psrr"):
        plots.make_pictures(spec, tmp_path / "doc")
    assert not (tmp_path / "doc").exists()


def test_histogram_without_samples_fails(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    small_run(spec)
    shutil.rmtree(spec / "model_mc")
    point_folder(spec, "model_mc", "tt", {"header.spice": header("tt", 27, 3.3),
                                          "command.log": "untrimmed_error_mv = 5.2\n"})
    with pytest.raises(plots.SourceError, match="no mismatch samples"):
        plots.make_pictures(spec, tmp_path / "doc")


def test_io_trim_errors_need_both_figures(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    small_run(spec)
    log = spec / "model_mc" / "tt_sample_3" / "command.log"
    log.write_text("untrimmed_error_mv = 29.0\nio_untrimmed_error_mv = 52.0\n")
    with pytest.raises(plots.SourceError, match="no figure io_trimmed_error_mv"):
        plots.io_trim_errors(spec, plots.point_labels(plots.read_values(spec / "values.csv")))


def test_io_trips_without_io_figures_fail(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    small_run(spec)
    log = spec / "monitor" / "tt_temp_125_vdd_3.0" / "command.log"
    log.write_text((CASES / "plots_figures_ok.log").read_text())
    with pytest.raises(plots.SourceError, match="no figure io_falling_v"):
        plots.make_pictures(spec, tmp_path / "doc")
    assert not (tmp_path / "doc").exists()
