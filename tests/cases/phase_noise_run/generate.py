"""Writes the synthetic sign-off run beside this file: the model bench's spectrum and log at ss.

The three sources are 1/f densities, which integrate exactly in log frequency, and their total gives 2.5 ps
rms from 10 kHz to 100 MHz at 4.0 GHz.
"""

import math
from pathlib import Path

import numpy as np

JITTER_PS = 2.5
CARRIER_HZ = 4.0e9
BAND_HZ = (10e3, 100e6)
SHARES = {"ring": 0.6, "resistors": 0.3, "pump": 0.1}
FREE_RUNNING = 4e3  # rad^2 Hz, A/f^2


def main():
    folder = Path(__file__).resolve().parent / "model" / "ss"
    folder.mkdir(parents=True, exist_ok=True)
    variance = (JITTER_PS * 1e-12 * 2 * math.pi * CARRIER_HZ) ** 2
    coefficient = variance / math.log(BAND_HZ[1] / BAND_HZ[0])
    frequency = np.logspace(4, 8, 33)
    with open(folder / "phase_noise.csv", "w") as table:
        table.write("frequency_hz,free_running,ring,resistors,pump,total\n")
        for f in frequency:
            values = [share * coefficient / f for share in SHARES.values()]
            table.write(f"{f:.6e},{FREE_RUNNING / f ** 2:.6e}," + ",".join(f"{v:.6e}" for v in values)
                        + f",{sum(values):.6e}\n")
    (folder / "command.log").write_text(
        f"synthetic model bench log from {Path(__file__).name}\n"
        "model bench at ss, wire_scale 1\n"
        f"jitter_rms_ps = {JITTER_PS:.4g}\n"
        f"jitter_ring_ps = {math.sqrt(SHARES['ring']) * JITTER_PS:.4g}\n"
        "cpu_s = 1\n")


if __name__ == "__main__":
    main()
