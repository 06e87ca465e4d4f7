from .rows import COLUMNS, Row, RowError, read_rows, replace_rows, write_rows

__all__ = ["COLUMNS", "Row", "RowError", "read_rows", "replace_rows", "write_rows"]
