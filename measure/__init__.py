"""Receive TIA measurements"""

from measure.table import MeasureError, read_table

__all__ = ["MeasureError", "read_table"]
