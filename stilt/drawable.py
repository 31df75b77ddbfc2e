from decimal import Decimal

# least drawn gate length of each model
LENGTH_ENTRIES = {
    "sg13_lv_nmos": "Gat_a",
    "sg13_lv_pmos": "Gat_a",
    "sg13_hv_nmos": "Gat_a3",
    "sg13_hv_pmos": "Gat_a4",
}


class DeviceError(Exception):
    pass


def nanometres(microns):
    # the CDL reader keeps um as floats, and repr gives back the digits it read
    return Decimal(repr(microns)) * 1000


def number(value):
    if value == value.to_integral_value():
        return f"{value.normalize():f}"
    return f"{value:.2f}"


def check_drawable(rules, subckt):
    """Each device is drawn as its CDL line gives it, or the build stops at that line."""
    grid = rules.grid_nm
    contact = rules.nm("Cnt_a") + 2 * rules.nm("Cnt_c")
    for device in subckt.devices:
        where = f"{subckt.path}:{device.line}: {device.name}"

        # gate length
        length = nanometres(device.l)
        if length % grid:
            raise DeviceError(f"{where}: l = {number(length)} nm is off the {grid} nm grid")
        entry = LENGTH_ENTRIES[device.model]
        if length < rules.nm(entry):
            raise DeviceError(f"{where}: l = {number(length)} nm is under {entry} "
                              f"({rules.nm(entry)} nm) for {device.model}")

        # finger width
        width = nanometres(device.w) / device.ng
        if width % grid:
            raise DeviceError(f"{where}: w / ng = {number(nanometres(device.w))} nm / {device.ng} "
                              f"= {number(width)} nm is off the {grid} nm grid")
        if width < contact:
            raise DeviceError(f"{where}: w / ng = {number(width)} nm holds no contact, which needs "
                              f"Cnt_a + 2 * Cnt_c ({contact} nm)")
