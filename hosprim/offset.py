# Offset bench output

from .spice import SpiceError, read_measures

FIGURES = ("trip_up_mv", "trip_down_mv", "offset_mv")


def read_offset(text, where="offset bench output"):
    """Trip points and offset of one run; the offset must be the mean of the two trips."""
    figures = read_measures(text, FIGURES, where=where)
    mean = (figures["trip_up_mv"] + figures["trip_down_mv"]) / 2
    if abs(figures["offset_mv"] - mean) > 1e-3:
        raise SpiceError(f"{where}: offset_mv {figures['offset_mv']:g} is not the mean {mean:g} of the two trips")
    return figures
