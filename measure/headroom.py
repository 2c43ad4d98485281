# ==============================================================================
# headroom.py
# Drain-source margin of saturated devices
# ==============================================================================

from .common import MeasureError, worst

BOLTZMANN_OVER_Q = 8.617333e-5


def least_margin(point, devices, temp_c, thermal_voltages=4):
    """The device with the least drain-source voltage above a number of UT, and that margin in volts.

    point maps node names to volts, devices maps a device name to its (high,
    low) nodes, and node "0" is ground.
    """
    if not devices:
        raise MeasureError("no devices to check")
    ut = BOLTZMANN_OVER_Q * (float(temp_c) + 273.15)
    if not ut > 0:
        raise MeasureError(f"temperature {temp_c} C is below absolute zero")
    margins = {}
    for device, nodes in devices.items():
        volts = []
        for node in nodes:
            if node == "0":
                volts.append(0.0)
            elif node in point:
                volts.append(float(point[node]))
            else:
                raise MeasureError(f"node {node} of {device} is not in the operating point")
        margins[device] = volts[0] - volts[1] - thermal_voltages * ut
    return worst(margins, largest=False)
