# Test waveform helpers

import numpy as np

F0 = 1.9e9
PERIOD = 1 / F0


def random_times(duration, points_per_cycle, seed):
    rng = np.random.default_rng(seed)
    count = int(1.2 * duration / PERIOD * points_per_cycle) + 1
    steps = rng.uniform(0.3, 1.7, size=count) * PERIOD / points_per_cycle
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < duration - 0.3 * PERIOD / points_per_cycle], duration)
