"""Specification of the hysteretic comparator of the resistance-to-period oscillator."""

from sizer.spec import (ComparatorSpec, CoreASpec, CoreBSpec, Corner, DeviceGroup, DriverSpec, Ratio, ReferenceSpec,
                        Row, Size)

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def _corners() -> tuple[Corner, ...]:
    return (
        Corner("tt", "tt", 1.80, 27),
        Corner("ss_cold", "ss", 1.62, -40, "high", "high"),
        Corner("ss_hot", "ss", 1.62, 125, "high", "high"),
        Corner("ff_cold", "ff", 1.98, -40, "low", "low"),
        Corner("ff_hot", "ff", 1.98, 125, "low", "low"),
    )


def _rows() -> tuple[Row, ...]:
    every = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
    return (
        Row("offset_sigma", "trip.offset_mv", "mV", "input offset, standard deviation of 40 mismatch samples",
            maximum=3, samples=40, statistic="sigma", corners=every),
        Row("offset_spread", "trip.offset_mv", "mV",
            "input offset, mean -3 sigma and mean +3 sigma of 40 mismatch samples",
            minimum=-9, maximum=9, samples=40, statistic="3sigma", corners=every),
        Row("hysteresis", "trip.hysteresis_mv", "mV", "upper trip point minus lower trip point",
            minimum=14, maximum=26),
        Row("delay_rise", "delay.rise_ns", "ns", "50% input to 50% output, 10 mV overdrive, 100 fF load",
            maximum=50),
        Row("delay_fall", "delay.fall_ns", "ns", "50% input to 50% output, 10 mV overdrive, 100 fF load",
            maximum=50),
        Row("supply_current", "supply.current_ua", "uA",
            "static supply current, reference included, worst of both output states", maximum=20),
        Row("bounce_shift", "bounce.shift_mv", "mV",
            "largest shift of either trip point while the counter bounces VDD and ground", maximum=5),
        Row("bounce_level", "bounce.ripple_mvpp", "mVpp",
            "peak-to-peak 20 MHz square wave on VDD and on ground, each printed", minimum=100),
        Row("area", "comparator.area_um2", "um2", "bounding box of the comparator layout",
            maximum=2500, cell=None),
        Row("hysteresis_mismatch", "trip.hysteresis_mv", "mV", "hysteresis of every one of 40 mismatch samples",
            minimum=14, maximum=26, samples=40, corners=every, stretch=True),
        Row("oscillator_period", "oscillator.period_error_pct", "%",
            "period against 2RC ln((1+b)/(1-b)), extracted comparator, schematic-level integrator OTA",
            minimum=-1, maximum=1, at=(("rsense", (10e3, 100e3, 1e6)),), stretch=True),
    )


def specification() -> ComparatorSpec:
    return ComparatorSpec(
        kit="sky130",
        supply_min_v=1.62,
        supply_nominal_v=1.80,
        supply_max_v=1.98,
        temp_min_c=-40,
        temp_max_c=125,
        load_ff=100,
        overdrive_mv=10,
        hysteresis_target_mv=18.6,
        vcm_v=0.95,
        vcm_min_v=0.87,
        vcm_max_v=1.03,
        pair_area_min_um2=10,
        corners=_corners(),
        rows=_rows(),
        groups=(
            DeviceGroup("input_pair", NFET, gm_id=22, length_um=2.0, current_ua=1.0),
            # unit devices of the reference, every tail and the inverter's current limit
            DeviceGroup("bias_n", NFET, gm_id=20, length_um=2.0, current_ua=0.5),
            DeviceGroup("bias_p", PFET, gm_id=14, length_um=2.0, current_ua=0.5),
            DeviceGroup("second_pair", NFET, gm_id=18, length_um=1.0, current_ua=0.5),
            DeviceGroup("mirror", PFET, gm_id=16, length_um=1.0, current_ua=0.5),
            # core A's preamplifier loads, long because their mismatch reaches the input almost undivided
            DeviceGroup("preamp_load", PFET, gm_id=14, length_um=4.0, current_ua=0.625),
            DeviceGroup("decision", NFET, gm_id=20, length_um=4.0, current_ua=0.05),
        ),
        core="B",
        reference=ReferenceSpec(
            unit_current_ua=0.5,
            ratio=8,
            resistor_segments=8,
            startup_pull_up=Size("startup_pull_up", 0.42, 20.0),
            startup_switch=Size("startup_switch", 0.42, 1.0),
            capacitor_unit=Size("filter_capacitor", 5.0, 5.0),
            filter_capacitance_ff=200,
        ),
        driver=DriverSpec(
            limit_current_ua=1.0,
            first=(Size("first_nfet", 0.42, 0.15), Size("first_pfet", 0.84, 0.3)),
            output=(Size("output_nfet", 1.0, 0.15), Size("output_pfet", 2.0, 0.15)),
            hold_side_um=1.0,
        ),
        core_a=CoreASpec(
            beta=Ratio(3, 1),
            bleed_current_ua=1.5,
            alpha=1.05,
            decision_units=12,
            decision_current_ua=1.25,
            output_sink_ua=0.5,
        ),
        core_b=CoreBSpec(
            load_drop_v=0.6,
            load_segments=4,
            second_stage_current_ua=1.0,
            series_resistance_ohm=20e3,
            source_resistance_max_ohm=2e3,
            feedback_segments=12,
            speedup_margin=2.0,
        ),
    )
