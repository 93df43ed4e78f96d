"""The sized comparator: the shared reference and driver around one of the two candidate cores."""

from __future__ import annotations

from dataclasses import dataclass, field

from sizer.circuit import (MIM, NFET, PFET, RES_HIGH, RES_XHIGH, Capacitor, Finger, Group, InputPair, Instance,
                           Resistor, SizeError, chain)

PORTS = ("inp", "inn", "out", "vdd", "vss")


@dataclass(frozen=True)
class Unit:
    """One unit device of a mirror family; every ratio is a count of these."""

    width_um: float
    length_um: float


@dataclass(frozen=True)
class Reference:
    """Weak-inversion beta multiplier with a res_high_po resistor, its start-up and the bias filter.

    nb is the NMOS bias line (diode MRN1), na the PMOS one (diode MRP1). MRN2 is
    ratio units wide and its source runs through the resistor to vss.
    """

    nmos: Unit
    pmos: Unit
    ratio: int
    resistor_length_um: float
    resistor_segments: int
    startup_pull_up: Unit
    startup_switch: Unit
    capacitor: Unit
    capacitor_units: int

    def items(self) -> list:
        n, p = self.nmos, self.pmos
        groups = [
            Group("MRN1", NFET, "nb", "nb", "vss", "vss", n.width_um, n.length_um, 1),
            Group("MRN2", NFET, "na", "nb", "nr", "vss", n.width_um, n.length_um, self.ratio),
            Group("MRP1", PFET, "na", "na", "vdd", "vdd", p.width_um, p.length_um, 1),
            Group("MRP2", PFET, "nb", "na", "vdd", "vdd", p.width_um, p.length_um, 1),
            # start-up: an inverter on nb that pulls na low while nb is still near vss
            Group("MS1", PFET, "ns", "nb", "vdd", "vdd", self.startup_pull_up.width_um,
                  self.startup_pull_up.length_um, 1),
            Group("MS2", NFET, "ns", "nb", "vss", "vss", n.width_um, n.length_um, 1),
            Group("MS3", NFET, "na", "ns", "vss", "vss", self.startup_switch.width_um,
                  self.startup_switch.length_um, 1),
            Group("MCAP", NFET, "vss", "nb", "vss", "vss", self.capacitor.width_um, self.capacitor.length_um,
                  self.capacitor_units),
        ]
        resistors = chain("RR", RES_HIGH, "nr", "vss", "vss", self.resistor_length_um, self.resistor_segments)
        return _fingers(groups) + resistors


@dataclass(frozen=True)
class Inverter:
    nfet_width_um: float
    pfet_width_um: float
    length_um: float
    pfet_length_um: float | None = None

    @property
    def pfet_length(self) -> float:
        """The PMOS's length, the NMOS's unless drawn otherwise."""
        return self.length_um if self.pfet_length_um is None else self.pfet_length_um


@dataclass(frozen=True)
class Driver:
    """A first inverter whose pull-down is current-limited, then the output inverter into out.

    The first inverter's NMOS is held to limit_units of the reference's units, so that it
    draws little while o1 sits near its threshold. Its PMOS, long and straight from vdd,
    decides the threshold: o2 falls only where the PMOS carries less than the limit, at
    about vdd - VSG, so o2 sits at vdd wherever o1 rests below that, and the output PMOS
    is off (doc/comparator.rst, Driver). CP, a MIM plate from out back to o1, gives the
    two inverters a hysteresis of their own for the moments after out swings.
    """

    first: Inverter
    output: Inverter
    limit_units: int
    nmos: Unit
    hold_side_um: float
    decision: str = "o1"

    def items(self) -> list:
        first, output = self.first, self.output
        groups = [
            Group("MPI", PFET, "o2", self.decision, "vdd", "vdd", first.pfet_width_um, first.pfet_length, 1),
            Group("MNI", NFET, "o2", self.decision, "t1", "vss", first.nfet_width_um, first.length_um, 1),
            Group("MNS", NFET, "t1", "nb", "vss", "vss", self.nmos.width_um, self.nmos.length_um, self.limit_units),
            Group("MPO", PFET, "out", "o2", "vdd", "vdd", output.pfet_width_um, output.pfet_length, 1),
            Group("MNO", NFET, "out", "o2", "vss", "vss", output.nfet_width_um, output.length_um, 1),
        ]
        # out's edge kicks the decision node onward, so the driver holds it while the bounce moves its threshold
        hold = Capacitor("CP", MIM, self.decision, "out", self.hold_side_um, self.hold_side_um)
        return _fingers(groups) + [hold]


@dataclass(frozen=True)
class CoreA:
    """Preamplifier with diode and cross-coupled loads (beta below 1), then a current-mode decision stage.

    Bleed sinks on dp and dn keep the preamplifier's diodes on over the whole
    input range. PMOS mirrors of those diodes feed x and y, whose NMOS diode and
    cross-coupled loads (alpha above 1) give the hysteresis. MNM mirrors the diode
    on y against the source MPK into o1, which is high when y carries nothing.
    """

    pair: InputPair
    tail_units: int
    load: Unit
    beta_diode_units: int
    beta_cross_units: int
    bleed_units: int
    decision_mirror_units: int
    decision: Unit
    decision_units: int
    cross_width_um: float
    output_mirror_units: int
    source_units: int
    name: str = field(default="A", init=False)

    def items(self, bias: Unit, bias_p: Unit) -> list:
        load, decision = self.load, self.decision
        groups = [
            Group("MT", NFET, "tail", "nb", "vss", "vss", bias.width_um, bias.length_um, self.tail_units),
            Group("MLD1", PFET, "dp", "dp", "vdd", "vdd", load.width_um, load.length_um, self.beta_diode_units),
            Group("MLD2", PFET, "dn", "dn", "vdd", "vdd", load.width_um, load.length_um, self.beta_diode_units),
            Group("MLX1", PFET, "dp", "dn", "vdd", "vdd", load.width_um, load.length_um, self.beta_cross_units),
            Group("MLX2", PFET, "dn", "dp", "vdd", "vdd", load.width_um, load.length_um, self.beta_cross_units),
            Group("MB1", NFET, "dp", "nb", "vss", "vss", bias.width_um, bias.length_um, self.bleed_units),
            Group("MB2", NFET, "dn", "nb", "vss", "vss", bias.width_um, bias.length_um, self.bleed_units),
            # x takes more current when dp falls, that is when inp is above inn
            Group("MMX", PFET, "x", "dp", "vdd", "vdd", load.width_um, load.length_um, self.decision_mirror_units),
            Group("MMY", PFET, "y", "dn", "vdd", "vdd", load.width_um, load.length_um, self.decision_mirror_units),
            Group("MNX", NFET, "x", "x", "vss", "vss", decision.width_um, decision.length_um, self.decision_units),
            Group("MNY", NFET, "y", "y", "vss", "vss", decision.width_um, decision.length_um, self.decision_units),
            Group("MNXC", NFET, "x", "y", "vss", "vss", self.cross_width_um, decision.length_um, self.decision_units),
            Group("MNYC", NFET, "y", "x", "vss", "vss", self.cross_width_um, decision.length_um, self.decision_units),
            Group("MNM", NFET, "o1", "y", "vss", "vss", decision.width_um, decision.length_um,
                  self.output_mirror_units),
            Group("MPK", PFET, "o1", "na", "vdd", "vdd", bias_p.width_um, bias_p.length_um, self.source_units),
        ]
        return [Instance("PAIR", "input_pair", ("inp", "inn", "dp", "dn", "tail", "vdd", "vss"))] + _fingers(groups)

    @property
    def beta(self) -> float:
        return self.beta_cross_units / self.beta_diode_units

    @property
    def alpha(self) -> float:
        return self.cross_width_um / self.decision.width_um


@dataclass(frozen=True)
class CoreB:
    """Resistor-loaded preamplifier, a second stage with a mirror load, and resistive positive feedback.

    Rs runs from inp to the pair's gate g and Rf from out back to g, so the
    hysteresis is about vdd Rs / Rf. A matching Rs runs from inn to gn. o1 rises
    when inp is above inn. The MIM capacitor Cf across Rf lifts g as soon as out
    swings, so that supply bounce cannot undo a decision while Rf settles.
    """

    pair: InputPair
    tail_units: int
    load_length_um: float
    load_segments: int
    series_length_um: float
    feedback_length_um: float
    feedback_segments: int
    second_pair: Unit
    second_pair_units: int
    second_tail_units: int
    mirror: Unit
    mirror_units: int
    source_resistance_max_ohm: float
    speedup_side_um: float
    name: str = field(default="B", init=False)

    def items(self, bias: Unit, bias_p: Unit) -> list:
        pair, mirror = self.second_pair, self.mirror
        groups = [
            Group("MT", NFET, "tail", "nb", "vss", "vss", bias.width_um, bias.length_um, self.tail_units),
            Group("MT2", NFET, "t2", "nb", "vss", "vss", bias.width_um, bias.length_um, self.second_tail_units),
            # the side of M3 follows dn, so o1 rises when dp falls, that is when inp is above inn
            Group("M3", NFET, "m3", "dn", "t2", "vss", pair.width_um, pair.length_um, self.second_pair_units),
            Group("M4", NFET, "o1", "dp", "t2", "vss", pair.width_um, pair.length_um, self.second_pair_units),
            Group("M5", PFET, "m3", "m3", "vdd", "vdd", mirror.width_um, mirror.length_um, self.mirror_units),
            Group("M6", PFET, "o1", "m3", "vdd", "vdd", mirror.width_um, mirror.length_um, self.mirror_units),
        ]
        resistors = (
            [Resistor("RS", RES_XHIGH, "inp", "g", "vss", self.series_length_um),
             # the same resistor ahead of M2, so supply bounce reaches both gates through equal RC
             Resistor("RSN", RES_XHIGH, "inn", "gn", "vss", self.series_length_um)]
            + chain("RF", RES_XHIGH, "out", "g", "vss", self.feedback_length_um, self.feedback_segments)
            + chain("RL1", RES_XHIGH, "vdd", "dp", "vss", self.load_length_um, self.load_segments)
            + chain("RL2", RES_XHIGH, "vdd", "dn", "vss", self.load_length_um, self.load_segments)
            # the met3 plate on out, which drives it; the capm plate on g
            + [Capacitor("CF", MIM, "g", "out", self.speedup_side_um, self.speedup_side_um)]
        )
        return [Instance("PAIR", "input_pair", ("g", "gn", "dp", "dn", "tail", "vdd", "vss"))] \
            + _fingers(groups) + resistors

    @property
    def series_ohms(self) -> float:
        return Resistor("RS", RES_XHIGH, "a", "b", "c", self.series_length_um).ohms

    @property
    def feedback_ohms(self) -> float:
        return self.feedback_segments * Resistor("RF", RES_XHIGH, "a", "b", "c", self.feedback_length_um).ohms


@dataclass(frozen=True)
class Comparator:
    """Everything the netlist and layout writers need, with every size on the grid."""

    reference: Reference
    core: CoreA | CoreB
    driver: Driver

    @property
    def pair(self) -> InputPair:
        return self.core.pair

    def items(self) -> list:
        return self.core.items(self.reference.nmos, self.reference.pmos) + self.reference.items() + self.driver.items()

    def fingers(self) -> list[Finger]:
        """Every kit MOS of the comparator, the input pair's included."""
        pair = [f for f in self.pair.fingers()]
        return pair + [item for item in self.items() if isinstance(item, Finger)]


def _fingers(groups: list[Group]) -> list[Finger]:
    names = [group.name for group in groups]
    if len(set(names)) != len(names):
        raise SizeError(f"device groups share a name: {names}")
    return [finger for group in groups for finger in group.fingers()]
