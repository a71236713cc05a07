"""inirow-cells: matched analog layout primitives and blocks on SKY130 (nfet_01v8, pfet_01v8)."""


class DesignError(ValueError):
    """A design that no drawer or template may draw: a size below its rule, an unknown layer,
    a ratio that is not a number, a pattern that cannot be drawn."""
