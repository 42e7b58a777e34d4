import math
from dataclasses import dataclass

from tankcells import sizing
from tankcells.capbank import Resistor
from tankcells.devices import Mos

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
SWITCH_L_UM = 0.13

BIASDAC_PORTS = ("EN", "NBIAS", "VDD", "VSS")

# units of the tail row, left to right, one centroid for each leg
MIRROR_PATTERN = ("B2", "A", "B1", "B2", "A", "B0", "A", "B2", "B1", "A", "B2")


def mirror_ports(bits):
    return ("TAIL", "NBIAS", "EN", *(f"BIAS[{bit}]" for bit in reversed(range(bits))), "VSS")


def _finger_count(width_um, largest_um):
    return max(1, math.ceil(width_um / largest_um - 1e-9))


def _snap(value_um):
    return sizing.snap_grid(value_um, 0.01)


@dataclass(frozen=True)
class MirrorParams:
    """Tail legs that copy the reference diode of biasdac, each behind a drain switch."""

    bits: int
    l_um: float
    finger_um: float
    binary_finger_um: float
    unit_fingers: int
    base_units: int
    switch_ratio: float
    switch_finger_max_um: float

    @classmethod
    def from_design(cls, design):
        bits = sizing.integer(design, "bias.bits", minimum=1)
        finger = sizing.number(design, "bias.finger_um", above=0)
        binary = sizing.number(design, "bias.binary_finger_um", above=0)
        params = cls(
            bits=bits,
            l_um=sizing.number(design, "bias.l_um", above=0),
            finger_um=finger,
            binary_finger_um=binary,
            unit_fingers=sizing.integer(design, "bias.unit_fingers", minimum=1),
            base_units=sizing.integer(design, "bias.base_units", minimum=1),
            switch_ratio=sizing.number(design, "bias.switch_ratio", above=0),
            switch_finger_max_um=sizing.number(design, "bias.switch_finger_max_um", above=0),
        )
        if bits != 3:
            raise sizing.SizingError(f"bias.bits is {bits}, the mirror's row is drawn for 3 bits")
        if MIRROR_PATTERN.count("A") != params.base_units:
            raise sizing.SizingError(f"bias.base_units is {params.base_units}, the mirror's row holds "
                                     f"{MIRROR_PATTERN.count('A')}")
        return params

    def legs(self):
        """Leg name, gate of its switch, units and finger width."""
        legs = [("A", "EN", self.base_units, self.finger_um)]
        for bit in range(self.bits):
            legs.append((f"B{bit}", f"BIAS[{bit}]", 2 ** bit, self.binary_finger_um))
        return legs

    def lsb_over_base(self):
        return self.binary_finger_um / (self.base_units * self.finger_um)

    def units(self):
        count = {}
        devices = []
        widths = {name: finger for name, _, _, finger in self.legs()}
        for leg in MIRROR_PATTERN:
            count[leg] = count.get(leg, 0) + 1
            devices.append(Mos(f"M{leg}_{count[leg]}", NMOS, widths[leg], self.l_um, self.unit_fingers,
                               f"D{leg}", "NBIAS", "VSS", "VSS"))
        return devices

    def switches(self):
        devices = []
        for leg, gate, units, finger in self.legs():
            width = self.switch_ratio * units * self.unit_fingers * finger
            fingers = _finger_count(width, self.switch_finger_max_um)
            devices.append(Mos(f"MS{leg}", NMOS, _snap(width / fingers), SWITCH_L_UM, fingers,
                               "TAIL", gate, f"D{leg}", "VSS"))
        return devices

    def dummies(self):
        return [Mos(name, NMOS, self.finger_um, self.l_um, 1, "VSS", "VSS", "VSS", "VSS") for name in ("DL", "DR")]

    def transistors(self):
        dummies = self.dummies()
        return [dummies[0], *self.units(), dummies[1], *self.switches()]

    def resistors(self):
        return []


@dataclass(frozen=True)
class BiasdacParams:
    """Beta multiplier with an rppd source resistor, its start-up and the EN switches."""

    l_um: float
    finger_um: float
    beta_fingers: int
    switch_ratio: float
    pmos_um: float
    pmos_l_um: float
    resistor_width_um: float
    resistor_length_um: float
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
            resistor_width_um=sizing.number(design, "bias.resistor_width_um", above=0),
            resistor_length_um=sizing.number(design, "bias.resistor_length_um", above=0),
        )

    def core(self):
        diode = [
            Mos("MR", NMOS, self.finger_um, self.l_um, 1, "DR", "NBIAS", "VSS", "VSS"),
            Mos("MRS", NMOS, _snap(self.switch_ratio * self.finger_um), SWITCH_L_UM, 1, "NBIAS", "EN", "DR", "VSS"),
        ]
        beta = [Mos(f"MK{index}", NMOS, self.finger_um, self.l_um, 1, "PBIAS", "NBIAS", "SK", "VSS")
                for index in range(1, self.beta_fingers + 1)]
        pmos = [
            Mos("MPD", PMOS, self.pmos_um, self.pmos_l_um, 1, "PBIAS", "PBIAS", "VDD", "VDD"),
            Mos("MPM", PMOS, self.pmos_um, self.pmos_l_um, 1, "NBIAS", "PBIAS", "VDD", "VDD"),
        ]
        return diode + beta + pmos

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
        return self.core() + self.dummies() + self.enable() + self.start()

    def resistors(self):
        return [Resistor("RK", "SK", "VSS", 1, self.resistor_length_um, self.resistor_width_um)]
