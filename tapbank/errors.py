# ------------------------------------------------------------------
# errors.py   failures that stop a tapbank script
# ------------------------------------------------------------------


class TapbankError(Exception):
    """A failure with a message meant for the person running the build."""


class KitError(TapbankError):
    pass


class RuleError(TapbankError):
    pass


class SpecError(TapbankError):
    pass


class DrawError(TapbankError):
    pass
