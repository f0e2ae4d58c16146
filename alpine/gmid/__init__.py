from .grid import DEVICES, PROCESSES, TEMPERATURES, points, table_name
from .table import GridError, Table, TableError, load

__all__ = ["DEVICES", "PROCESSES", "TEMPERATURES", "GridError", "Table", "TableError",
           "load", "points", "table_name"]
