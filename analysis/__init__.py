from .spectrum import (AnalysisError, from_levels, largest_spur, power_spectrum, read_bitstream,
                       signal_dbfs, sndr_db, tone_dbfs)

__all__ = ["AnalysisError", "from_levels", "largest_spur", "power_spectrum", "read_bitstream",
           "signal_dbfs", "sndr_db", "tone_dbfs"]
