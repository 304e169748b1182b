"""Typed device records, checked against the kit's model limits when created."""

import math
from dataclasses import dataclass

from . import tech
from .units import GridError, to_nm


class DeviceError(ValueError):
    """A device record that the kit's models or rules do not allow."""


def _check_kit(name: str, model: str, kit: str) -> None:
    if kit not in tech.KITS:
        raise DeviceError(f"{name} ({model}): kit '{kit}' is unknown (known: {', '.join(tech.KITS)})")


def _check_count(name: str, model: str, what: str, count) -> None:
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise DeviceError(f"{name} ({model}): {what} = {count!r} must be a whole number of at least 1")


def _exact_nm(name: str, model: str, what: str, value: float) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DeviceError(f"{name} ({model}): {what} = {value!r} is not a finite number of micrometres "
                          f"(a record's sizes are numbers in um)")
    try:
        return to_nm(value)
    except GridError as error:
        raise DeviceError(f"{name} ({model}): {what} = {value} um is off the 5 nm grid (x.1b)") from error


class _Sized:
    """Kit and model checks, and W and L kept as exact grid values (0.42000000001 becomes 0.42)."""

    models: dict = {}

    def _check_model(self) -> None:
        _check_kit(self.name, self.model, self.kit)
        if self.model not in self.models:
            raise DeviceError(f"{self.name}: model '{self.model}' is unknown (known: {', '.join(self.models)})")

    def _snap(self) -> None:
        object.__setattr__(self, "w", to_nm(self.w) / 1000)
        object.__setattr__(self, "l", to_nm(self.l) / 1000)

    @property
    def w_nm(self) -> int:
        return to_nm(self.w)

    @property
    def l_nm(self) -> int:
        return to_nm(self.l)


@dataclass(frozen=True)
class Mos(_Sized):
    """A thick-oxide MOS: W and L per finger in um, fingers in one row, multiplier for copies."""

    model: str
    w: float
    l: float
    fingers: int = 1
    multiplier: int = 1
    name: str = "M"
    kit: str = tech.KIT

    models = tech.MODELS

    def __post_init__(self):
        self._check_model()
        limits = tech.MODELS[self.model]
        w_nm = _exact_nm(self.name, self.model, "W", self.w)
        l_nm = _exact_nm(self.name, self.model, "L", self.l)
        if w_nm < to_nm(limits.w_min) or w_nm > to_nm(limits.w_max):
            raise DeviceError(
                f"{self.name} ({self.model}): W = {self.w} um is outside the model's "
                f"{limits.w_min} to {limits.w_max} um (model limit w_min/w_max)")
        if l_nm < to_nm(limits.l_min) or l_nm > to_nm(limits.l_max):
            raise DeviceError(
                f"{self.name} ({self.model}): L = {self.l} um is outside the model's "
                f"{limits.l_min} to {limits.l_max} um (model limit l_min/l_max, poly.13)")
        for what, count in (("fingers", self.fingers), ("multiplier", self.multiplier)):
            _check_count(self.name, self.model, what, count)
        self._snap()

    @property
    def polarity(self) -> str:
        return tech.MODELS[self.model].polarity

    @property
    def spice_model(self) -> str:
        return tech.MODELS[self.model].spice

    @property
    def count(self) -> int:
        """Parallel gates that the layout draws and the netlist multiplies."""
        return self.fingers * self.multiplier

    def renamed(self, name: str, fingers: int | None = None) -> "Mos":
        return Mos(self.model, self.w, self.l, self.fingers if fingers is None else fingers,
                   self.multiplier, name, self.kit)


@dataclass(frozen=True)
class MimCap(_Sized):
    """A cap_mim_m3_1 unit: W and L of the capm rectangle in um, copies in parallel."""

    model: str
    w: float
    l: float
    multiplier: int = 1
    name: str = "C"
    kit: str = tech.KIT

    models = tech.MIM_MODELS

    def __post_init__(self):
        self._check_model()
        minimum = to_nm(tech.rule("capm.1"))
        for what, value in (("W", self.w), ("L", self.l)):
            if _exact_nm(self.name, self.model, what, value) < minimum:
                raise DeviceError(f"{self.name} ({self.model}): {what} = {value} um is below the capm width "
                                  f"{tech.rule('capm.1')} um (capm.1)")
        _check_count(self.name, self.model, "multiplier", self.multiplier)
        self._snap()

    @property
    def spice_model(self) -> str:
        return tech.MIM_MODELS[self.model]

    @property
    def count(self) -> int:
        return self.multiplier

    def capacitance_ff(self, edge_um: float = tech.MIM_EDGE_UM) -> float:
        """Model value at tt: area capacitance over the capm sides, each grown by the model's edge term."""
        return self.multiplier * tech.MIM_FF_PER_UM2 * (self.w + edge_um) * (self.l + edge_um)
