import json
import math


def load_params(path):
    with open(path) as file:
        return json.load(file)


def closed_loop_gain(f, p):
    return p["gain"] / (1 + 1j * f / p["corner_hz"])


def input_noise_density(f, p):
    return p["white_v"] * math.sqrt(1 + p["flicker_corner_hz"] / f)
