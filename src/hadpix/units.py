"""Grid and unit handling: sizes in micrometres, geometry in integer nanometres."""

GRID_NM = 5
NM_PER_UM = 1000


class GridError(ValueError):
    pass


def to_nm(value_um: float) -> int:
    """Exact nanometres of a size given in micrometres, rejecting values off the 5 nm grid."""
    nm = value_um * NM_PER_UM
    whole = round(nm)
    if abs(nm - whole) > 1e-6 or whole % GRID_NM:
        raise GridError(f"{value_um} um is off the {GRID_NM} nm grid")
    return whole


def on_grid(value_um: float) -> bool:
    try:
        to_nm(value_um)
    except GridError:
        return False
    return True


def to_um(value_nm: int) -> float:
    return value_nm / NM_PER_UM


def snap_down(value_nm: int) -> int:
    return (value_nm // GRID_NM) * GRID_NM


def snap_up(value_nm: int) -> int:
    return -((-value_nm) // GRID_NM) * GRID_NM


def half(value_nm: int) -> int:
    """Half of a length, rounded down to the grid, for centring shapes."""
    return snap_down(value_nm // 2)


def fmt_um(value_nm: int) -> str:
    """Micrometres as the shortest exact decimal, for SPICE and LEF."""
    text = f"{value_nm / NM_PER_UM:.3f}".rstrip("0").rstrip(".")
    return text if text not in ("", "-0") else "0"
