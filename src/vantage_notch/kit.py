KITS = ("sky130",)

# WHAT THE KIT CAN BUILD
CORE_V = 1.8                      # nfet_01v8 and pfet_01v8
CORE_SUPPLY = (1.62, 1.98)        # their rated supply, 1.8 V and 10 %
MIM_FARAD = (10e-15, 1e-9)        # cap_mim_m3_1, from one small unit to a large array
XHIGH_PO_OHM = (1e3, 10e6)        # res_xhigh_po, from a short body to a long serpentine


class UsageError(Exception):
    pass


def check_kit(kit):
    if kit not in KITS:
        raise UsageError(f"kit '{kit}' is not supported; vantage-notch draws for {', '.join(KITS)}")
