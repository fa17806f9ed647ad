"""Design constants shared by the circuits' benches, the model and the logic."""

from dataclasses import dataclass

# Tuning window, set at ss by the pump's compliance and the header's overdrive
VTUNE_WINDOW = (0.22, 0.38)
VTUNE_POINTS = (0.22, 0.26, 0.30, 0.34, 0.38)
VMID = 0.30

# Clamp taps as fractions of vref (0.40 V gives vlo, vmid, vhi above)
CLAMP_FRACTIONS = (0.55, 0.75, 0.95)

# Loop bench lock point
LOCK_HZ = 4.0e9
LOCK_N = 16

# Reset codes of the logic
RESET_BAND = 8
RESET_TRIM = 3

# The loop is sized for this code's drawn current rather than the reset code's, so that the trim's span
# covers the rings' needs with room at both ends (make trim-law)
SIZING_TRIM = 4

# Pump trim: Icp at each code over Icp at the reset code, as drawn (trim_step 1.075 in the pump
# netlist, and pump.drawn_trim_ratios recomputes them from it)
TRIM_RATIOS = (
    0.804939,
    0.865290,
    0.930233,
    1.000000,
    1.074929,
    1.155523,
    1.242248,
    1.335417,
    1.435475,
    1.543101,
    1.658915,
    1.783333,
    1.916972,
    2.060697,
    2.215359,
    2.381510,
)


# Loop filter sizing point

FREF = 250e6


@dataclass(frozen=True)
class SizingPoint:
    """Measured at tt at the 4.0 GHz lock point (transistors)."""
    icp: float
    kvco: float
    header_gate: float
    source: str


# The lock point of the committed filter, typed in from `python3 -m jonspan.sizing --measure`. The logic's
# trim target follows from it, so calibration reads it here rather than from the sizing script.
SIZED = SizingPoint(icp=39.35257e-6, kvco=-6.212969e9, header_gate=14.43556e-15,
                    source="tt ring bench band 5 and pump bench, transistors")


def target_product(point=SIZED):
    """Icp |KVCO| / N of the sized loop (A Hz / V), which the trim holds."""
    return sizing_current(point) * abs(point.kvco) / LOCK_N


def sizing_current(point=SIZED):
    """The pump current that the loop is sized for: the drawn ratio of SIZING_TRIM times Icp at the reset code."""
    return point.icp * TRIM_RATIOS[SIZING_TRIM]
