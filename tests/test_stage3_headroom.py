import math

import numpy as np
import pytest

from test_measure import assert_fails, db, figures, write_table

# STAGE 3 ALONE
# Stage 3 forms out_I = LP(in_I) + HP(in_Q) and out_Q = LP(in_Q) - HP(in_I). With
# HP = 1.01 (j f / fp) exp(-j phi) LP, its own null sits at fp / 1.01 with a depth of tan(phi / 2).

POLE = 13e6
FREQUENCY = np.logspace(np.log10(5e6), np.log10(30e6), 401)


def stage3_paths(frequency, phase_error, gain_error=0.01):
    lowpass = 0.9 / (1 + 1j * frequency / POLE)
    highpass = lowpass * (1 + gain_error) * 1j * frequency / POLE * np.exp(-1j * phase_error)
    return lowpass, highpass


def write_stage3(folder, phase_i=math.radians(0.5), phase_q=math.radians(0.5), same_drive=False,
                 reverse=False):
    lp_i, hp_i = stage3_paths(FREQUENCY, phase_i)
    lp_q, hp_q = stage3_paths(FREQUENCY, phase_q)
    if reverse:
        hp_i, hp_q = -hp_i, -hp_q
    # stage 2 hands on a sequence that is neither pure, differently in each run
    drives = {"wanted": (0.8 * np.exp(0.2j), -0.85j * np.exp(0.25j)),
              "image": (0.7 * np.exp(-0.1j), 0.6j * np.exp(0.05j))}
    if same_drive:
        drives["image"] = drives["wanted"]
    for run, (in_i, in_q) in drives.items():
        in_i = np.full(FREQUENCY.size, in_i)
        in_q = np.full(FREQUENCY.size, in_q)
        out_i = lp_i * in_i + hp_q * in_q
        out_q = lp_q * in_q - hp_i * in_i
        write_table(folder / f"stage3_{run}.dat", "frequency", FREQUENCY,
                    in_i=in_i, in_q=in_q, out_i=out_i, out_q=out_q)


def test_stage3_known_answer(tmp_path):
    phase_error = math.radians(0.5)
    write_stage3(tmp_path, phase_error, phase_error)
    values = figures("stage3", tmp_path)
    assert values["null_mhz"] == pytest.approx(13.0 / 1.01, rel=1e-3)
    assert values["null_irr_db"] == pytest.approx(-db(math.tan(phase_error / 2)), abs=0.05)
    assert values["null_gain_db"] == pytest.approx(db(0.9 * 2 / math.sqrt(1 + 1 / 1.01 ** 2)), abs=0.1)


@pytest.mark.parametrize("phases", [(1.0, 0.25), (0.25, 1.0)])
def test_stage3_worse_half_sets_the_figure(tmp_path, phases):
    write_stage3(tmp_path, math.radians(phases[0]), math.radians(phases[1]))
    values = figures("stage3", tmp_path)
    # A phase error of one degree leaves about 41.2 dB, a quarter degree about 53.2 dB.
    assert values["null_irr_db"] == pytest.approx(-db(math.tan(math.radians(1.0) / 2)), abs=0.3)


def test_stage3_runs_in_either_order(tmp_path):
    write_stage3(tmp_path)
    wanted = tmp_path / "stage3_wanted.dat"
    image = tmp_path / "stage3_image.dat"
    text = wanted.read_text()
    wanted.write_text(image.read_text())
    image.write_text(text)
    # The solved matrix does not depend on which run comes first.
    assert figures("stage3", tmp_path)["null_irr_db"] == pytest.approx(-db(math.tan(math.radians(0.5) / 2)), abs=0.05)


def test_stage3_reversed_high_pass(tmp_path):
    # A high pass of the wrong sign passes the image and has no null inside the sweep.
    write_stage3(tmp_path, reverse=True)
    assert_fails("stage3", tmp_path, "sweep edge")


def test_stage3_dependent_runs_fail(tmp_path):
    write_stage3(tmp_path, same_drive=True)
    assert_fails("stage3", tmp_path, "independently")


@pytest.mark.parametrize("name", ["stage3_wanted.dat", "stage3_image.dat"])
def test_stage3_missing_file(tmp_path, name):
    write_stage3(tmp_path)
    (tmp_path / name).unlink()
    assert_fails("stage3", tmp_path, "missing")


def test_stage3_garbled_file(tmp_path):
    write_stage3(tmp_path)
    path = tmp_path / "stage3_image.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails("stage3", tmp_path, "not a number")


# HEADROOM
# ngspice's 'show' cuts names to 21 characters and lists devices in the reverse of the listing.

DEVICES = [
    ("n.x1.xc.xb.xmp1.nsg13_lv_pmos", 0.20, 0.17),
    ("n.x1.xc.xb.xmn15.nsg13_lv_nmos", 0.003, 0.24),
    ("n.x1.xc.x1.x0.xi.xmlpc.nsg13_lv_nmos", 0.30, 0.15),
    ("n.x1.xc.x2.x0.xi.xmdpc.nsg13_lv_pmos", 0.25, 0.20),
    ("n.x1.xc.x3.xsdip1.nsg13_lv_nmos", 0.21, 0.15),
    ("n.x1.xc.x3.xofcip.nsg13_lv_pmos", 0.28, 0.12),
]


def write_headroom(folder, devices=DEVICES, peak=(0.040, 0.010), cut=21):
    listing = ["* expanded deck"]
    for number, (name, *_) in enumerate(devices, start=200):
        listing.append(f"  {number} : {name} d g s b model w=1e-06 l=1e-06")
        listing.append(f"  {number} : n.x1.xc.x3.xrl.nr1 a b c r3")
    (folder / "headroom_listing.txt").write_text("\n".join(listing) + "\n")

    shown = list(reversed(devices))
    text = [" PSP103VA: A simulator independent device loaded with OSDI"]
    for start in range(0, len(shown), 3):
        group = shown[start:start + 3]
        text.append("     device " + " ".join(f"{device[0][:cut]:>21}" for device in group))
        text.append("      model " + " ".join(f"{'x':>21}" for _ in group))
        text.append("        vds " + " ".join(f"{device[1]:21.6g}" for device in group))
        text.append("       vdss " + " ".join(f"{device[2]:21.6g}" for device in group))
        text.append("        ids " + " ".join(f"{(device[3] if len(device) > 3 else 1e-5):21.6g}" for device in group))
        text.append("")
    text += [" r3_cmc: A simulator independent device loaded with OSDI",
             "     device n.x1.xc.x3.xrl.nr1", "        vds             ?????????"]
    (folder / "headroom_rest.txt").write_text("\n".join(text) + "\n")

    time = np.linspace(0, 5e-6, 2001)
    first = peak[0] + 0.02 * np.cos(2 * np.pi * 1e6 * time)
    second = peak[1] + 0.03 + 0.03 * np.cos(2 * np.pi * 1e6 * time + 1)
    write_table(folder / "headroom_peak.dat", "time", time, m_xofcip=first + 0.02, m_xtlip1=second)


def test_headroom_known_answer(tmp_path):
    write_headroom(tmp_path)
    values = figures("headroom", tmp_path)
    assert values["rest_bias_mv"] == pytest.approx(30.0, abs=1e-6)
    assert values["rest_s1_mv"] == pytest.approx(150.0, abs=1e-6)
    assert values["rest_s2_mv"] == pytest.approx(50.0, abs=1e-6)
    assert values["rest_s3_mv"] == pytest.approx(60.0, abs=1e-6)
    assert values["rest_min_mv"] == pytest.approx(30.0, abs=1e-6)
    assert values["peak_s3_mv"] == pytest.approx(10.0, abs=0.1)
    assert (tmp_path / "headroom_table.txt").is_file()


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_worst_in_either_order(tmp_path, order):
    devices = [("n.x1.xc.x3.xlpcip.nsg13_lv_nmos", 0.22, 0.20), ("n.x1.xc.x3.xlpcin.nsg13_lv_nmos", 0.30, 0.20)]
    write_headroom(tmp_path, DEVICES[:4] + devices[::order], peak=(0.050, 0.060)[::order])
    values = figures("headroom", tmp_path)
    assert values["rest_s3_mv"] == pytest.approx(20.0, abs=1e-6)
    assert values["peak_s3_mv"] == pytest.approx(50.0, abs=0.1)


def test_headroom_start_up_in_triode_is_left_out(tmp_path):
    write_headroom(tmp_path)
    assert figures("headroom", tmp_path)["rest_bias_mv"] > 0


def test_headroom_triode_is_negative(tmp_path):
    devices = DEVICES[:2] + [("n.x1.xc.x1.x0.xi.xmlpc.nsg13_lv_nmos", 0.12, 0.17)] + DEVICES[3:]
    write_headroom(tmp_path, devices)
    assert figures("headroom", tmp_path)["rest_s1_mv"] == pytest.approx(-50.0, abs=1e-6)


def test_headroom_names_out_of_order(tmp_path):
    write_headroom(tmp_path)
    path = tmp_path / "headroom_listing.txt"
    lines = path.read_text().splitlines()
    lines[1], lines[3] = lines[3], lines[1]
    path.write_text("\n".join(lines) + "\n")
    assert_fails("headroom", tmp_path, "is not the listing's")


@pytest.mark.parametrize("name", ["headroom_rest.txt", "headroom_listing.txt", "headroom_peak.dat"])
def test_headroom_missing_file(tmp_path, name):
    write_headroom(tmp_path)
    (tmp_path / name).unlink()
    assert_fails("headroom", tmp_path, "missing")


def test_headroom_garbled_value(tmp_path):
    write_headroom(tmp_path)
    path = tmp_path / "headroom_rest.txt"
    path.write_text(path.read_text().replace("0.17", "0.1x7", 1))
    assert_fails("headroom", tmp_path, "not a number")


def test_headroom_block_missing(tmp_path):
    write_headroom(tmp_path, DEVICES[:4])
    assert_fails("headroom", tmp_path, "block s3")


def mode_units(off, margin_on=(0.05, 0.15)):
    # the two switched pairs of the bias, the pair named in off carrying no current
    devices = []
    for pair in (("xmp20", "xmp21"), ("xmp22", "xmp23")):
        for device in pair:
            current = 0.0 if pair == off else -2.4e-6
            devices.append((f"n.x1.xc.xb.{device}.nsg13_lv_pmos", *margin_on, current))
    return devices


@pytest.mark.parametrize("off", [("xmp20", "xmp21"), ("xmp22", "xmp23")])
def test_headroom_switched_pair_counts_only_when_on(tmp_path, off):
    # an off unit's drain sits at its source; an on unit is judged like any other device
    write_headroom(tmp_path, DEVICES + mode_units(off))
    assert figures("headroom", tmp_path)["rest_bias_mv"] == pytest.approx(-100.0, abs=1e-6)


def test_headroom_off_pair_left_out(tmp_path):
    write_headroom(tmp_path, DEVICES + mode_units(("xmp22", "xmp23"), margin_on=(0.25, 0.15)))
    assert figures("headroom", tmp_path)["rest_bias_mv"] == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("case", ["both_on", "both_off", "one_unit_off", "unit_missing"])
def test_headroom_broken_mode_switch_fails(tmp_path, case):
    devices = mode_units(("xmp20", "xmp21"))
    if case == "both_on":
        devices = mode_units(None)
    elif case == "both_off":
        devices = [(name, vds, vdss, 0.0) for name, vds, vdss, _ in devices]
    elif case == "one_unit_off":
        devices = mode_units(None)
        devices[2] = devices[2][:3] + (0.0,)
    else:
        devices = devices[:3]
    write_headroom(tmp_path, DEVICES + devices)
    assert_fails("headroom", tmp_path, "exactly one pair must be off")


def test_headroom_mode_switch_is_left_out(tmp_path):
    devices = DEVICES + [("n.x1.xc.xb.xms8.nsg13_lv_pmos", 0.0, 0.6)]
    write_headroom(tmp_path, devices)
    assert figures("headroom", tmp_path)["rest_bias_mv"] == pytest.approx(30.0, abs=1e-6)


def test_headroom_current_missing(tmp_path):
    write_headroom(tmp_path)
    path = tmp_path / "headroom_rest.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "ids" not in line))
    assert_fails("headroom", tmp_path, "no ids")
