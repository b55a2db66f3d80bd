import numpy as np
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
TONE = 8e6
SUPPLY = 1.2
RISE, FALL, END = 0.6e-6, 1.2e-6, 1.8e-6  # mid-edge times of the mode line, end of the record
EDGE = 2e-9

CM_DEFAULT, CM_MODE, CM_KICK = 0.590, 0.586, 0.030
AMP_DEFAULT, AMP_MODE = 0.100, 0.104
IMAGE = 0.002  # image residue, twice the band of the default amplitude


def time_grid(seed):
    # non-uniform steps, with the mode line's corners on the grid
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1.5e-9, 3e-9, int(END / 1.5e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    corners = [RISE - EDGE / 2, RISE + EDGE / 2, FALL - EDGE / 2, FALL + EDGE / 2, END]
    return np.unique(np.round(np.concatenate((time[time < END], corners)), 15))


def mode_line(time):
    corners = [0, RISE - EDGE / 2, RISE + EDGE / 2, FALL - EDGE / 2, FALL + EDGE / 2, END]
    return np.interp(time, corners, [0, 0, SUPPLY, SUPPLY, 0, 0])


def steps(time, default, mode, start_up, start_down, up, down):
    # exponential settling after each step; up and down give the deviation from the final value
    value = np.full(time.shape, default)
    after_up = (time >= RISE) & (time < FALL)
    after_down = time >= FALL
    value[after_up] = mode + up(time[after_up] - RISE, start_up - mode)
    value[after_down] = default + down(time[after_down] - FALL, start_down - default)
    return value


def exponential(tau):
    return lambda elapsed, deviation: deviation * np.exp(-elapsed / tau)


def write(name, seed, cm_up, cm_down, amp_up, amp_down):
    time = time_grid(seed)
    common = steps(time, CM_DEFAULT, CM_MODE, CM_MODE - CM_KICK, CM_DEFAULT + CM_KICK, cm_up, cm_down)
    # the amplitude enters the down step where the up step left it
    left = AMP_MODE + amp_up(np.array([FALL - RISE]), AMP_DEFAULT - AMP_MODE)[0]
    amplitude = steps(time, AMP_DEFAULT, AMP_MODE, AMP_DEFAULT, left, amp_up, amp_down)
    phase = 2 * np.pi * TONE * time
    out_i = (amplitude + IMAGE) * np.cos(phase)
    out_q = (amplitude - IMAGE) * np.sin(phase)
    rows = np.column_stack((time, out_i, out_q, common, mode_line(time)))
    lines = [" ".join(f"{name:<14}" for name in ("time", "out_i", "out_q", "out_cm", "mode"))]
    lines += [" ".join(f"{number: .6e}" for number in row) for row in rows]
    (FOLDER / name).write_text("\n".join(lines) + "\n")


# known time constants in ns: common mode up and down, amplitude up and down
write("known.dat", 1, exponential(40e-9), exponential(25e-9), exponential(60e-9), exponential(45e-9))
write("worse_up.dat", 2, exponential(50e-9), exponential(20e-9), exponential(70e-9), exponential(30e-9))
write("worse_down.dat", 3, exponential(20e-9), exponential(50e-9), exponential(30e-9), exponential(70e-9))

# the common mode rings by 10 mV at 16 MHz for good after the up step
write("cm_rings.dat", 6,
      lambda elapsed, deviation: deviation * np.exp(-elapsed / 40e-9) + 0.010 * np.sin(2 * np.pi * 16e6 * elapsed),
      exponential(25e-9), exponential(60e-9), exponential(45e-9))

# the amplitude rings by 3 % at 1.5 MHz for good after the up step
write("never_settles.dat", 4, exponential(40e-9), exponential(25e-9),
      lambda elapsed, deviation: deviation * np.exp(-elapsed / 60e-9)
      + 0.03 * AMP_MODE * np.sin(2 * np.pi * 1.5e6 * elapsed),
      exponential(45e-9))

# the amplitude settles, then creeps by 2 % of its value over the up step's 600 ns
write("drift.dat", 5, exponential(40e-9), exponential(25e-9),
      lambda elapsed, deviation: deviation * np.exp(-elapsed / 60e-9) + 0.02 * AMP_MODE * (elapsed / 600e-9 - 1),
      exponential(45e-9))
