# ------------------------------------------------------------------------------
# __init__.py    Design code of each block, found by its name
# ------------------------------------------------------------------------------

import importlib

from ..kit import SizesError


def load(block):
    """The design module of a block folder's name."""
    try:
        return importlib.import_module(f"{__name__}.{block}")
    except ModuleNotFoundError as error:
        if error.name != f"{__name__}.{block}":
            raise
        raise SizesError(f"no design code for block {block!r} in jalstimsizer/designs") from None
