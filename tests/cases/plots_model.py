import json
import math


def load_params(path):
    with open(path) as file:
        return json.load(file)


STEP_GAIN = {"12db": 1.0, "6db": 0.5, "0db": 0.25}
STEP_NOISE = {"12db": 1.0, "6db": 1.5, "0db": 2.25}


def closed_loop_gain(f, p, step="12db"):
    return p["gain"] * STEP_GAIN[step] / (1 + 1j * f / p["corner_hz"])


def input_noise_density(f, p, step="12db"):
    return p["white_v"] * STEP_NOISE[step] * math.sqrt(1 + p["flicker_corner_hz"] / f)
