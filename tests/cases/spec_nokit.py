# A specification for a kit this tool does not know
import dataclasses

from designs.comparator import specification as clean


def specification():
    return dataclasses.replace(clean(), kit="nokit")
