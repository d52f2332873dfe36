# ------------------------------------------------------------------------------
# corners.py  process, supply and temperature of each corner
# ------------------------------------------------------------------------------
from dataclasses import dataclass

from katrace import KatraceError


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    header:  str
    tables:  str | None


# The kit ships no slow library at 125 C, so ss takes its header from ss_100C_1v60
# and has no kit tables to be compared with.
CORNERS = {
    corner.name: corner for corner in (
        Corner("tt_025C_1v80", "tt", 1.80,  25, "sky130_fd_sc_hd__tt_025C_1v80", "sky130_fd_sc_hd__tt_025C_1v80"),
        Corner("ss_125C_1v62", "ss", 1.62, 125, "sky130_fd_sc_hd__ss_100C_1v60", None),
        Corner("ff_n40C_1v95", "ff", 1.95, -40, "sky130_fd_sc_hd__ff_n40C_1v95", "sky130_fd_sc_hd__ff_n40C_1v95"),
    )
}


def corner(name):
    if name not in CORNERS:
        raise KatraceError(f"unknown corner {name}; the corners are {', '.join(CORNERS)}")
    return CORNERS[name]
