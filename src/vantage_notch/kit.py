KITS = ("sky130",)


class UsageError(Exception):
    pass


def check_kit(kit):
    if kit not in KITS:
        raise UsageError(f"kit '{kit}' is not supported; vantage-notch draws for {', '.join(KITS)}")
