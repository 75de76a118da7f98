import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tables"))
import delay  # noqa: E402
import gmid  # noqa: E402
import spice  # noqa: E402


# TRANSIT FREQUENCY

def test_ft_from_gm_and_cgg():
    assert spice.ft_hz(1e-3, 1e-12 / (2 * math.pi)) == pytest.approx(1e9, rel=1e-9)


def test_ft_ignores_sign_of_gm():
    assert spice.ft_hz(-2e-3, 1e-12) == pytest.approx(2e-3 / (2 * math.pi * 1e-12))


def test_ft_rejects_zero_capacitance():
    with pytest.raises(ValueError):
        spice.ft_hz(1e-3, 0.0)


# NGSPICE OUTPUT

def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_columns(tmp_path):
    path = write(tmp_path / "sweep.txt", " v-sweep a b\n 0.2 1e-3 -2\n 0.3 2e-3 -4\n")
    data = spice.read_wrdata(path, ["v-sweep", "b"])
    assert list(data["b"]) == [-2, -4]
    assert list(data["v-sweep"]) == [0.2, 0.3]


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "none.txt", ["v-sweep"])


@pytest.mark.parametrize(
    "text",
    ["", " v-sweep a\n", " v-sweep a\n 0.2 1e-3\n 0.3 garbage\n", " v-sweep a\n 0.2\n", " v-sweep a\n 0.2 nan\n"],
)
def test_wrdata_garbled(tmp_path, text):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(write(tmp_path / "sweep.txt", text), ["v-sweep", "a"])


def test_wrdata_missing_vector(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(write(tmp_path / "sweep.txt", " v-sweep a\n 0.2 1\n"), ["v-sweep", "b"])


def test_results_parsed():
    values = spice.read_results("noise\nRESULT tphl0 1.5e-10\nRESULT i0 -2e-6\n", ["tphl0", "i0"])
    assert values == {"tphl0": 1.5e-10, "i0": -2e-6}


@pytest.mark.parametrize("text", ["RESULT tphl0 1e-10\n", "RESULT tphl0 1e-10\nRESULT i0 failed\n"])
def test_results_missing_or_garbled(text):
    with pytest.raises(spice.SpiceError):
        spice.read_results(text, ["tphl0", "i0"])


@pytest.mark.parametrize("line", ["Error: no such vector", "doAnalyses: TRAN:  Timestep too small", "Fatal error"])
def test_log_voids_run(line):
    with pytest.raises(spice.SpiceError):
        spice.check_log("Circuit: x\n" + line + "\n")


# TABLE ARITHMETIC

def sweep(device, vgs, current, gm, gds):
    _, lengths = gmid.DEVICES[device]
    data = {"v-sweep": np.array(vgs)}
    for index in range(len(lengths)):
        values = {"id": current, "gm": gm, "gds": gds, "cgg": 8e-15, "cgso": 1e-15, "cgdo": 1e-15, "cgbo": 0.0}
        for quantity, value in values.items():
            data[gmid.vector(index, device, quantity)] = np.full(len(vgs), value)
    return data


def test_gmid_rows_nfet():
    rows = gmid.table_rows("nfet_01v8", sweep("nfet_01v8", [0.5, 0.6], 1e-5, 1e-4, 1e-6))
    length, vgs, density, gm_id, gain, transit = rows[1]
    assert (length, vgs) == (0.15, 0.6)
    assert density == pytest.approx(2e-6)
    assert gm_id == pytest.approx(10)
    assert gain == pytest.approx(100)
    assert transit == pytest.approx(1e-4 / (2 * math.pi * 1e-14))
    assert len(rows) == 2 * len(gmid.DEVICES["nfet_01v8"][1])


def test_gmid_rows_pfet_signs():
    rows = gmid.table_rows("pfet_01v8", sweep("pfet_01v8", [-0.5, -0.6], -1e-5, 1e-4, 1e-6))
    assert rows[1][1] == pytest.approx(0.6)
    assert rows[1][2] == pytest.approx(2e-6)
    assert rows[1][3] == pytest.approx(10)


def test_gmid_rejects_zero_current():
    with pytest.raises(spice.SpiceError):
        gmid.table_rows("nfet_01v8", sweep("nfet_01v8", [0.5], 0.0, 1e-4, 1e-6))


def test_on_resistance():
    assert delay.on_resistance(1e-3) == pytest.approx(2.0)
    assert delay.on_resistance(-1e-3) == pytest.approx(2.0)
    with pytest.raises(spice.SpiceError):
        delay.on_resistance(0.0)


def test_delay_rows():
    results = {}
    for index in range(len(delay.inverter_cases())):
        results[f"tphl{index}"] = 1e-10
        results[f"tplh{index}"] = 3e-10
    for index in range(len(delay.switch_cases())):
        results[f"i{index}"] = -2e-6
    rows = delay.table_rows(1.8, results)
    inverter = rows[0]
    assert inverter[6:9] == (pytest.approx(0.1), pytest.approx(0.3), pytest.approx(0.2))
    switch = rows[len(delay.inverter_cases())]
    assert switch[0] == "tgate"
    assert switch[9] == pytest.approx(1000)


def test_delay_rejects_negative_delay():
    results = {f"{edge}{index}": -1e-10 for index in range(len(delay.inverter_cases())) for edge in ("tphl", "tplh")}
    results.update({f"i{index}": 1e-6 for index in range(len(delay.switch_cases()))})
    with pytest.raises(spice.SpiceError):
        delay.table_rows(1.8, results)
