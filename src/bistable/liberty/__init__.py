from bistable.liberty.tables import Table
from bistable.liberty.writer import (
    CONSTRAINT_TABLES,
    DELAY_TABLES,
    Group,
    LibertyError,
    LibertySyntaxError,
    constraint_template_name,
    delay_template_name,
    load_limit,
    read_library,
    transition_limit,
    write_library,
)

__all__ = [
    "CONSTRAINT_TABLES",
    "DELAY_TABLES",
    "Group",
    "LibertyError",
    "LibertySyntaxError",
    "Table",
    "constraint_template_name",
    "delay_template_name",
    "load_limit",
    "read_library",
    "transition_limit",
    "write_library",
]
