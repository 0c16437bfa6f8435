import numpy as np
import pytest

from tgc import DataError, MissingFigureError, SimulationError
from tgc.spice import check_log, parse_figures, read_raw_ascii, read_raw_ascii_items, read_wrdata, run_ngspice

from .helpers import needs_ngspice

# Header and rows as ngspice 45 writes them with wr_singlescale and wr_vecnames
AC_TEXT = """\
 frequency       v(b)            v(b)            gain            i(v1)           i(v1)          
 1.00000000e+03  9.99960523e-01 -6.28293727e-03  9.99980261e-01 -3.94768591e-08 -6.28293727e-06 
 1.00000000e+04  9.96067682e-01 -6.25847783e-02  9.98031905e-01 -3.93231759e-06 -6.25847783e-05 
"""


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# LOG CHECKS


def test_clean_log_passes():
    check_log("Circuit: rc\nInitial Transient Solution\nvmax = 1.0\nerror_db = 0.3\nerror = 0.2\n")


@pytest.mark.parametrize(
    "line",
    [
        "Error: measure  never  when(WHEN) : out of interval",
        "error: no such vector",
        "   ERROR on line 4",
        "Note: Transient op started",
        "Warning: simulation(s) aborted",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-21",
    ],
)
def test_failed_log_raises(line):
    with pytest.raises(SimulationError):
        check_log(f"Circuit: rc\n{line}\nvmax = 1.0\n")


# WRDATA


def test_read_wrdata_complex_and_real(tmp_path):
    vectors = read_wrdata(write(tmp_path, AC_TEXT))
    assert list(vectors) == ["frequency", "v(b)", "gain", "i(v1)"]
    assert vectors["frequency"].dtype == float
    assert vectors["gain"].dtype == float
    assert vectors["v(b)"].dtype == complex
    assert vectors["v(b)"][1] == pytest.approx(9.96067682e-01 - 6.25847783e-02j)
    assert vectors["i(v1)"][0] == pytest.approx(-3.94768591e-08 - 6.28293727e-06j)
    assert vectors["gain"] == pytest.approx(np.abs(vectors["v(b)"]), rel=1e-8)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        (" time  v(out)\n", "no data rows"),
        (" 1.0e-9  2.0\n 2.0e-9  3.0\n", "no header"),
        (" time  v(out)\n 0.0  1.0\n 1.0e-9\n", "fields"),
        (" time  v(out)\n 0.0  1.0\n 1.0e-9  1.2.3\n", "cannot parse"),
        (" time  v(out)\n 0.0  nan\n", "non-finite"),
        (" time  v(out)\n 0.0  -inf\n", "non-finite"),
        (" frequency  v(a)  v(a)  frequency  v(b)\n 1  2  3  1  4\n", "wr_singlescale"),
        (" time  v(a)  v(b)  v(a)\n 0  1  2  3\n", "more than once"),
        (" frequency  v(a)  v(a)  v(a)\n 1  2  3  4\n", "more than once"),
        (" frequency  mag  mag\n 1  0.5  0.5\n 2  0.4  0.4\n", "two equal columns"),
    ],
)
def test_read_wrdata_bad_input_raises(tmp_path, text, message):
    with pytest.raises(DataError, match=message):
        read_wrdata(write(tmp_path, text))


def test_read_wrdata_missing_vector_raises_value_error(tmp_path):
    vectors = read_wrdata(write(tmp_path, AC_TEXT))
    with pytest.raises(ValueError, match="v\\(out\\)"):
        vectors["v(out)"]
    with pytest.raises(KeyError):
        vectors.get("v(out)")


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_binary_raises(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(b"\xff\xfe\x00\x81garbage")
    with pytest.raises(DataError):
        read_wrdata(path)


# FIGURES

MEAS_LOG = """\
  Measurements for Transient Analysis

tdel                =  6.931367e-07 targ=  1.693637e-06 trig=  1.000500e-06
vmax                =  9.932657e-01 at=  6.001000e-06
avgb                =  5.665112e-01 from=  1.000000e-06 to=  3.003675e-06
z = 9.980319e-01
gain_mid_db = 87.25
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Total analysis time (seconds) = 0.00955965
Stack = 0 bytes.
tdel                =  6.931367e-07 targ=  1.693637e-06 trig=  1.000500e-06
"""


def test_parse_figures_reads_meas_print_and_echo():
    figures = parse_figures(MEAS_LOG)
    assert figures == {
        "tdel": 6.931367e-07,
        "vmax": 9.932657e-01,
        "avgb": 5.665112e-01,
        "z": 9.980319e-01,
        "gain_mid_db": 87.25,
    }


def test_parse_figures_missing_name_raises_value_error():
    figures = parse_figures(MEAS_LOG)
    with pytest.raises(ValueError, match="absent"):
        figures["absent"]
    with pytest.raises(MissingFigureError):
        figures.get("absent")
    assert figures.get("absent", 2.5) == 2.5
    assert figures.get("vmax") == pytest.approx(9.932657e-01)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no 'name = number'"),
        ("Circuit: rc\nNo. of Data Rows : 7\n", "no 'name = number'"),
        ("gain = 3.0\ngain = 3.5\n", "given twice"),
        ("v(b)[1] = 9.960677e-01,-6.25848e-02\n", "cannot parse"),
        ("gain = nan\n", "non-finite"),
        ("fc = failed\n", "cannot parse"),
    ],
)
def test_parse_figures_bad_input_raises(text, message):
    with pytest.raises(DataError, match=message):
        parse_figures(text)


def test_parse_figures_rejects_non_text():
    with pytest.raises(DataError):
        parse_figures(None)


# NGSPICE RUNS


@needs_ngspice
def test_ngspice_rc_wrdata_matches_analytic(case_folder):
    folder = case_folder("wrdata_rc.sp")
    log = run_ngspice("wrdata_rc.sp", folder)

    ac = read_wrdata(folder / "rc_ac.txt")
    expected = 1 / (1 + 2j * np.pi * ac["frequency"] * 1e3 * 1e-9)
    assert ac["v(b)"] == pytest.approx(expected, rel=1e-6)
    assert ac["gain"] == pytest.approx(np.abs(expected), rel=1e-6)
    assert ac["i(v1)"] == pytest.approx(-(1 - expected) / 1e3, rel=1e-6)

    tran = read_wrdata(folder / "rc_tran.txt")
    assert list(tran) == ["time", "v(b)", "v(a)"]
    late = tran["time"] > 5e-6
    settled = 1 - np.exp(-(tran["time"][late] - 1e-6) / 1e-6)
    assert tran["v(b)"][late] == pytest.approx(settled, abs=2e-3)

    figures = parse_figures(log)
    assert figures["vmax"] == pytest.approx(1 - np.exp(-5), abs=2e-3)
    assert figures["title_check"] == 1


@needs_ngspice
def test_ngspice_failed_measure_raises(case_folder):
    folder = case_folder("meas_fail.sp")
    with pytest.raises(SimulationError, match="measure"):
        run_ngspice("meas_fail.sp", folder)


@needs_ngspice
def test_ngspice_bad_netlist_raises(case_folder):
    folder = case_folder("syntax_fail.sp")
    with pytest.raises(SimulationError):
        run_ngspice("syntax_fail.sp", folder)


def test_run_ngspice_missing_deck_raises(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        run_ngspice("absent.sp", tmp_path)


def test_run_ngspice_rejects_wall_timeout(tmp_path):
    with pytest.raises(SimulationError, match="timeout_count"):
        run_ngspice("absent.sp", tmp_path, timeout_count=10)


# RAW FILES


@needs_ngspice
def test_noise_rawfile_matches_resistor_noise(case_folder):
    folder = case_folder("noise_raw.sp")
    run_ngspice("noise_raw.sp", folder)
    noise = read_raw_ascii(folder / "noise_raw.raw")
    four_kt = 4 * 1.380649e-23 * 300.15
    total = np.abs(noise["onoise_spectrum"])
    assert total == pytest.approx(np.sqrt(four_kt * 2e3), rel=0.01)
    for name in ("onoise_r1", "onoise_r2"):
        assert np.abs(noise[name]) == pytest.approx(np.sqrt(four_kt * 1e3), rel=0.01)


@pytest.mark.parametrize(
    "text, message",
    [
        ("Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n\t1\ta\tV\nValues:\n 0\t1e6\n", "values"),
        ("Title: x\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\nValues:\n 0\t1e6\n", "count"),
        ("Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n", "Values"),
        ("Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\nValues:\n 0\tabc\n", "cannot parse"),
    ],
)
def test_read_raw_ascii_garbled_raises(tmp_path, text, message):
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(DataError, match=message):
        read_raw_ascii(path)


def test_read_raw_ascii_missing_file_raises(tmp_path):
    with pytest.raises(DataError):
        read_raw_ascii(tmp_path / "absent.raw")


def test_raw_items_keep_repeated_names(tmp_path):
    path = tmp_path / "repeat.raw"
    path.write_text(
        "Title: x\nNo. Variables: 3\nNo. Points: 1\nVariables:\n"
        "\t0\tfrequency\tfrequency\n\t1\tonoise_m1_flicker\tV\n\t2\tonoise_m1_flicker\tV\n"
        "Values:\n 0\t1e6\n\t2e-9\n\t3e-9\n"
    )
    items = read_raw_ascii_items(path)
    assert [name for name, _ in items] == ["frequency", "onoise_m1_flicker", "onoise_m1_flicker"]
    assert items[1][1][0] == pytest.approx(2e-9) and items[2][1][0] == pytest.approx(3e-9)
    with pytest.raises(DataError, match="repeats"):
        read_raw_ascii(path)
