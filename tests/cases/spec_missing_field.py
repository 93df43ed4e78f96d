# A specification with the load left out
import dataclasses

from designs.comparator import specification as clean
from sizer.spec import ComparatorSpec


def specification():
    values = {item.name: getattr(clean(), item.name) for item in dataclasses.fields(ComparatorSpec)}
    del values["load_ff"]
    return ComparatorSpec(**values)
