from bistable.liberty.tables import Table
from bistable.liberty.writer import (
    CONSTRAINT_TABLES,
    DELAY_TABLES,
    Group,
    LibertySyntaxError,
    constraint_template_name,
    delay_template_name,
    read_library,
    write_library,
)

__all__ = [
    "CONSTRAINT_TABLES",
    "DELAY_TABLES",
    "Group",
    "LibertySyntaxError",
    "Table",
    "constraint_template_name",
    "delay_template_name",
    "read_library",
    "write_library",
]
