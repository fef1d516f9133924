from . import UNIT_UM, GeneratorError


def to_units(value_um, what="value"):
    """Convert um to Magic internal units, refusing anything off the 5 nm grid."""
    units = round(value_um / UNIT_UM)
    if abs(units * UNIT_UM - value_um) > 1e-9:
        raise GeneratorError("%s %.6g um is off the 0.005 um grid" % (what, value_um))
    return units


def to_um(units):
    return round(units * UNIT_UM, 6)
