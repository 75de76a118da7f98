import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import fit_smallsignal  # noqa: E402
import noise_referral  # noqa: E402

BOLTZMANN = 1.380649e-23


def figures(ct=104.0, cs1=1000.0, charge=1000.0, flicker=1.0, white=0.0, sample=0.0):
    return {"ct_ff": ct, "cs1_ff": cs1, "charge_ff": charge, "charge1_ff": charge, "charge_flicker_uv": flicker,
            "charge_white_uv": white, "sample_side_uv": sample}


# KNOWN ANSWER

def test_offset_moves_x1_by_the_referral_factor(tmp_path):
    # An ideal amplifier with a 1 mV input offset in a clocked integrator: the error that reaches x1,
    # referred to the input, is the offset times 1 + (Ct + Cg)/Cs. The first cut's factor of 2 must fail.
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    result = subprocess.run([ngspice, "-b", str(CASES / "offset_referral.sp")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    found = re.search(r"^measured_factor = (\S+)", result.stdout, flags=re.M)
    assert found, result.stdout[-2000:]
    measured = float(found.group(1))
    expected = noise_referral.referral(figures(ct=104.0, cs1=1000.0))["referral_factor"]
    assert expected == pytest.approx(1.104)
    assert measured == pytest.approx(expected, rel=0.02)
    assert abs(measured / 2 - 1) > 0.3


# ARITHMETIC

def test_terms_add_in_power():
    # charge read on 2 pF and referred to Cs1 of 1 pF doubles every term
    terms = noise_referral.referral(figures(ct=100.0, cs1=1000.0, charge=2000.0, flicker=2.0, white=80.0,
                                            sample=40.0))
    assert terms["referral_factor"] == pytest.approx(1.1)
    assert terms["flicker_uvrms"] == pytest.approx(4.0)
    assert terms["integrating_uvrms"] == pytest.approx(2 * 80 / 8)
    assert terms["sampling_uvrms"] == pytest.approx(math.sqrt(2) * 2 * 40 / 8)
    total = math.sqrt(4.0 ** 2 + 20.0 ** 2 + (math.sqrt(2) * 10) ** 2)
    assert terms["inband_uvrms"] == pytest.approx(total)


def test_ktc_of_both_phases(tmp_path):
    # The noise bench on ideal switches of 100 ohm and a noiseless ideal amplifier: the charge that
    # one top plate keeps in ph1, and the charge that it gives in ph2, is kT (Cs1 + Ct) whatever the
    # switches' resistance. A noiseless resistance in the sampling loop, a reading of the summing
    # node that the amplifier holds, or an integration that stops near the switches' pole reads low.
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    header = tmp_path / "header.spice"
    header.write_text(f".include {CASES / 'ideal_kit.spice'}\n.temp 27\n.param vdd=1.8\n")
    deck = tmp_path / "noise.sp"
    deck.write_text("\n".join(fit_smallsignal.from_bench("noise.sp", header, CASES / "ideal_ota1.spice")) + "\n")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:]
    values = noise_referral.read_figures(result.stdout)
    terms = noise_referral.referral(values)
    cs1, ct = 1e-15 * values["cs1_ff"], 1e-15 * values["ct_ff"]
    assert cs1 == pytest.approx(968e-15) and ct > 20e-15
    side = 1e6 * math.sqrt(BOLTZMANN * 300.15 * (cs1 + ct)) / cs1
    expected = math.sqrt(2) * side / math.sqrt(noise_referral.OSR)
    assert terms["sampling_uvrms"] == pytest.approx(expected, rel=0.02)
    assert terms["integrating_uvrms"] == pytest.approx(expected, rel=0.02)
    assert terms["flicker_uvrms"] < 0.05 * expected


def test_missing_capacitance_is_an_error():
    with pytest.raises(KeyError):
        noise_referral.referral({"sum_white_uv": 1.0})


# CONTRIBUTORS

def test_contributors_from_a_captured_summary():
    text = (CASES / "typical_summary.log").read_text()
    ranked = noise_referral.contributors(text)
    names = [device for _, device in ranked]
    assert names[0] in ("xdut.xm10", "xdut.xm1")
    assert "xdut.xrz2" in names
    assert all(value > 0 for value, _ in ranked)
    values = noise_referral.read_figures(text)
    assert values["cs1_ff"] == pytest.approx(981.245, rel=1e-4)
