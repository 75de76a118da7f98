#!/usr/bin/env python3
"""Input-referred in-band noise of the first integrator from the noise bench's .noise results."""

import math
import os
import re
import sys

OSR = 64
TOP = 5
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
FIGURES = ("ct_ff", "cs1_ff", "charge_ff", "charge1_ff", "charge_flicker_uv", "charge_white_uv", "sample_side_uv")


def read_figures(text):
    figures = {}
    for name, value in re.findall(r"^(\w+) = " + NUMBER + r"\s*$", text, flags=re.M):
        figures[name] = float(value)
    return figures


def contributors(text):
    # per-device integrated noise of the white charge run, printed by 'print all' after 'noise ... 1'
    found = {}
    for name, value in re.findall(r"^onoise_total\.m\.(\S+?)\.msky130_fd_pr__\w+ = " + NUMBER + r"\s*$",
                                  text, flags=re.M):
        found[name] = found.get(name, 0.0) + float(value) ** 2
    for name, value in re.findall(r"^onoise_total_r\.(\S+?) = " + NUMBER + r"\s*$", text, flags=re.M):
        if name.endswith("_thermal"):
            continue
        name = re.sub(r"(\.x0)?\.r\w*$", "", name)
        found[name] = found.get(name, 0.0) + float(value) ** 2
    return sorted(((math.sqrt(power), device) for device, power in found.items() if power > 0), reverse=True)


def referral(figures, osr=OSR):
    """In-band input-referred noise terms in uV rms.

    The bench reads charge: what the top plates give to the summing nodes in ph2 (the OTA's noise and
    the ph2 switches' kT/C together) and what one top plate keeps when ph1 ends, each as a voltage on
    a read-out capacitor. A charge Q is an input of Q/Cs1. White noise is sampled once a cycle and
    folds evenly into the Nyquist band, 1/OSR of which is in band. The flicker figure is already in
    band. The sampled kT/C of the two sides adds in power. The referral factor 1 + Ct/Cs1 takes a
    voltage at the summing node to the input.
    """
    cs1 = figures["cs1_ff"]
    integrating = figures["charge_ff"] / cs1
    sampling = figures["charge1_ff"] / cs1
    terms = {
        "referral_factor": 1 + figures["ct_ff"] / cs1,
        "flicker_uvrms": integrating * figures["charge_flicker_uv"],
        "integrating_uvrms": integrating * figures["charge_white_uv"] / math.sqrt(osr),
        "sampling_uvrms": math.sqrt(2) * sampling * figures["sample_side_uv"] / math.sqrt(osr),
    }
    terms["inband_uvrms"] = math.sqrt(
        terms["flicker_uvrms"] ** 2 + terms["integrating_uvrms"] ** 2 + terms["sampling_uvrms"] ** 2
    )
    return terms


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(run_dir, "run.log")) as log:
        text = log.read()
    figures = read_figures(text)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError("run.log lacks " + ", ".join(missing))
    for name, value in referral(figures).items():
        print(f"{name} = {value:.4g}")
    ranked = contributors(text)
    if not ranked:
        raise ValueError("run.log lacks the per-device noise summary")
    for value, device in ranked[:TOP]:
        print(f"charge_noise_{device.replace('.', '_')}_uv = {1e6 * value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"noise_referral: {error}", file=sys.stderr)
        sys.exit(1)
