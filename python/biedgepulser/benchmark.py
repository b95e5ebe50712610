"""Speed of the measurements on a long record"""

import time

import numpy as np

from . import measure


def main():
    # a 10 ns record of 20,000 uneven steps, as the pulse bench writes
    rng = np.random.default_rng(8)
    t = np.sort(np.concatenate([[0.0, 10e-9], rng.uniform(0, 10e-9, 19998)]))
    v = np.exp(-0.5 * ((t - 5e-9) / 30e-12) ** 2)
    f = np.linspace(0, 30e9, 2000)

    # time the Fourier integral, best of three
    times = []
    for _ in range(3):
        started = time.perf_counter()
        measure.fourier(t, v, f)
        times.append(time.perf_counter() - started)
    print(f"fourier of {t.size} samples at {f.size} frequencies: {min(times):.3f} s")


if __name__ == "__main__":
    main()
