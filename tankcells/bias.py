import math
from dataclasses import dataclass

from tankcells import rdac, sizing
from tankcells.devices import Mos

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
SWITCH_L_UM = 0.13

MIRROR_PORTS = ("TAIL", "NBIAS", "EN", "VSS")


def biasdac_ports(bits):
    return ("EN", *(f"BIAS[{bit}]" for bit in reversed(range(bits))), "NBIAS", "VDD", "VSS")


def _finger_count(width_um, largest_um):
    return max(1, math.ceil(width_um / largest_um - 1e-9))


def _snap(value_um):
    return sizing.snap_grid(value_um, 0.01)


@dataclass(frozen=True)
class MirrorParams:
    """Tail fingers that copy the reference diode of biasdac at a fixed ratio, behind one EN switch."""

    l_um: float
    finger_um: float
    unit_fingers: int
    units: int
    switch_ratio: float
    switch_finger_max_um: float

    @classmethod
    def from_design(cls, design):
        return cls(
            l_um=sizing.number(design, "bias.l_um", above=0),
            finger_um=sizing.number(design, "bias.finger_um", above=0),
            unit_fingers=sizing.integer(design, "bias.unit_fingers", minimum=1),
            units=sizing.integer(design, "bias.tail_units", minimum=1),
            switch_ratio=sizing.number(design, "bias.switch_ratio", above=0),
            switch_finger_max_um=sizing.number(design, "bias.switch_finger_max_um", above=0),
        )

    def ratio(self):
        """Tail over the reference diode's one finger."""
        return self.units * self.unit_fingers

    def width_um(self):
        return round(self.ratio() * self.finger_um, 6)

    def units_list(self):
        return [Mos(f"MA_{index}", NMOS, self.finger_um, self.l_um, self.unit_fingers, "DA", "NBIAS", "VSS", "VSS")
                for index in range(1, self.units + 1)]

    def switch(self):
        width = self.switch_ratio * self.width_um()
        fingers = _finger_count(width, self.switch_finger_max_um)
        return Mos("MSA", NMOS, _snap(width / fingers), SWITCH_L_UM, fingers, "TAIL", "EN", "DA", "VSS")

    def dummies(self):
        return [Mos(name, NMOS, self.finger_um, self.l_um, 1, "VSS", "VSS", "VSS", "VSS") for name in ("DL", "DR")]

    def transistors(self):
        dummies = self.dummies()
        return [dummies[0], *self.units_list(), dummies[1], self.switch()]

    def resistors(self):
        return []


@dataclass(frozen=True)
class BiasdacParams:
    """Beta multiplier with an rppd conductance DAC under its sources, its start-up and the EN switches."""

    l_um: float
    finger_um: float
    beta_fingers: int
    switch_ratio: float
    pmos_um: float
    pmos_l_um: float
    pmos_fingers: int
    dac: rdac.RdacParams
    logic_um: float = 1.0
    inverter_n_um: float = 0.5
    start_pullup_um: float = 0.5
    start_pullup_l_um: float = 2.0
    start_um: float = 4.0

    @classmethod
    def from_design(cls, design):
        return cls(
            l_um=sizing.number(design, "bias.l_um", above=0),
            finger_um=sizing.number(design, "bias.finger_um", above=0),
            beta_fingers=sizing.integer(design, "bias.beta_fingers", minimum=2),
            switch_ratio=sizing.number(design, "bias.switch_ratio", above=0),
            pmos_um=sizing.number(design, "bias.pmos_um", above=0),
            pmos_l_um=sizing.number(design, "bias.pmos_l_um", above=0),
            pmos_fingers=sizing.integer(design, "bias.pmos_fingers", minimum=1),
            dac=rdac.RdacParams.from_design(design),
        )

    def core(self):
        diode = [
            Mos("MR", NMOS, self.finger_um, self.l_um, 1, "DR", "NBIAS", "VSS", "VSS"),
            Mos("MRS", NMOS, _snap(self.switch_ratio * self.finger_um), SWITCH_L_UM, 1, "NBIAS", "EN", "DR", "VSS"),
        ]
        beta = [Mos(f"MK{index}", NMOS, self.finger_um, self.l_um, 1, "PBIAS", "NBIAS", "SK", "VSS")
                for index in range(1, self.beta_fingers + 1)]
        pmos = [
            Mos("MPD", PMOS, self._pmos_finger_um(), self.pmos_l_um, self.pmos_fingers, "PBIAS", "PBIAS", "VDD", "VDD"),
            Mos("MPM", PMOS, self._pmos_finger_um(), self.pmos_l_um, self.pmos_fingers, "NBIAS", "PBIAS", "VDD", "VDD"),
        ]
        return diode + beta + pmos

    def _pmos_finger_um(self):
        return _snap(self.pmos_um / self.pmos_fingers)

    def ports(self):
        return biasdac_ports(self.dac.bits)

    def enable(self):
        return [
            Mos("MIN", NMOS, self.inverter_n_um, SWITCH_L_UM, 1, "ENB", "EN", "VSS", "VSS"),
            Mos("MIP", PMOS, self.logic_um, SWITCH_L_UM, 1, "ENB", "EN", "VDD", "VDD"),
            Mos("MOP", PMOS, self.logic_um, SWITCH_L_UM, 1, "PBIAS", "EN", "VDD", "VDD"),
            Mos("MON", NMOS, self.logic_um, SWITCH_L_UM, 1, "NBIAS", "ENB", "VSS", "VSS"),
        ]

    def start(self):
        return [
            Mos("MSP", PMOS, self.start_pullup_um, self.start_pullup_l_um, 1, "START", "ENB", "VDD", "VDD"),
            Mos("MSN", NMOS, self.start_um, SWITCH_L_UM, 1, "START", "NBIAS", "VSS", "VSS"),
            Mos("MSI", NMOS, self.start_um, SWITCH_L_UM, 1, "PBIAS", "START", "NBIAS", "VSS"),
            Mos("MSO", NMOS, self.inverter_n_um, SWITCH_L_UM, 1, "START", "ENB", "VSS", "VSS"),
        ]

    def dummies(self):
        return [Mos(name, NMOS, self.finger_um, self.l_um, 1, "VSS", "VSS", "VSS", "VSS") for name in ("DL", "DR")]

    def transistors(self):
        return self.core() + self.dummies() + self.enable() + self.start() + self.dac.switches()

    def resistors(self):
        return self.dac.resistors()
