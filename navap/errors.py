class NavapError(Exception):
    """Bad input to a generator, or a view that cannot be drawn."""


class KitError(NavapError):
    """Unknown kit, or kit data that cannot be read."""
