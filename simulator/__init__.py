# libngspice sessions for the trim, the benches and the model

from .ngspice import NgspiceSession, SpiceError, analysis_temperatures, error_lines, ngspice_library

__all__ = ["NgspiceSession", "SpiceError", "analysis_temperatures", "error_lines", "ngspice_library"]
