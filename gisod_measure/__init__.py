from .measure import (EdgeTiming, MeasurementError, Tone, coherent_spectrum, common_mode_deviation,
                      crossings, cycle_mean, differential_offset, driver_edges, frequency,
                      limit_cycle_running, mean_over, signed_gain, supply_power, whole_cycles)
from .raw import RawFileError, RawPlot, bare_name, find_plot, load_vectors, read_raw

__all__ = [
    "EdgeTiming", "MeasurementError", "RawFileError", "RawPlot", "Tone", "bare_name",
    "coherent_spectrum", "common_mode_deviation", "crossings", "cycle_mean",
    "differential_offset", "driver_edges", "find_plot", "frequency", "limit_cycle_running",
    "load_vectors", "mean_over", "read_raw", "signed_gain", "supply_power", "whole_cycles",
]
