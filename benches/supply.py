"""Supply and library power arithmetic for the power bench."""

import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def supply_current_na(average_amps):
    """Current drawn from a supply, from the average current of its ngspice source.

    ngspice counts a source's current from its positive node through the source, so a
    supply that delivers power shows a negative current.
    """
    if average_amps > 0:
        raise ValueError(f"a supply takes in {average_amps:.4g} A; a current has the wrong sign")
    return -average_amps * 1e9


def supply_power_uw(average_amps, volts):
    if volts <= 0:
        raise ValueError(f"supply of {volts:g} V")
    return supply_current_na(average_amps) * volts * 1e-3


def annotated_pins(report):
    match = re.search(r"(?m)^Annotated (\d+) pin activities\.", report)
    if not match:
        raise ValueError("OpenSTA did not report reading switching activity")
    return int(match[1])


def library_power_uw(report):
    """Total power of an OpenSTA report_power, in uW.

    The row must equal the sum of its internal, switching and leakage parts, so a row that
    lost a column or a digit is refused.
    """
    if re.search(r"(?mi)^(warning|error)", report):
        raise ValueError("OpenSTA reported a warning or an error")
    if not re.search(r"(?m)^Group\s+Internal\s+Switching\s+Leakage\s+Total", report):
        raise ValueError("no report_power table")
    rows = re.findall(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$", report)
    if len(rows) != 1:
        raise ValueError("the report_power table has no single Total row")
    internal, switching, leakage, total = (float(part) for part in rows[0])
    if min(internal, switching, leakage) < 0 or total <= 0:
        raise ValueError("report_power gives a negative or zero part")
    if abs(internal + switching + leakage - total) > 2e-3 * total:
        raise ValueError("report_power parts do not add up to its total")
    return total * 1e6
