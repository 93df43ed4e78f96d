# A specification whose input pair length is off the 5 nm grid
import dataclasses

from designs.comparator import specification as clean
from sizer.spec import DeviceGroup


def specification():
    spec = clean()
    groups = tuple(DeviceGroup(g.name, g.model, g.gm_id, 1.502, g.current_ua) if g.name == "input_pair" else g
                   for g in spec.groups)
    return dataclasses.replace(spec, groups=groups)
